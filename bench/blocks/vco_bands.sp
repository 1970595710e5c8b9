VCO bands at the window ends and both temperature ends
* ==============================================================================
* vco_bands.sp : every band at 0.45 and 1.35 V, 125 and -40 C
* ==============================================================================

.include $ROOT/spice/coil.sp
.include $ROOT/spice/capbank.sp
.include $ROOT/spice/vco.sp
.include $ROOT/spice/bias.sp

.options method=trap noinit
.csparam supply = {vdd}

* ------------------------------------------------------------------------------
* supplies and controls
* ------------------------------------------------------------------------------
* VCTRL sits at 0.45 V while the codes count 0 to 15 (20 ns each from 150 ns),
* moves to 1.35 V and counts again from 680 ns, then rests at VPIN with the
* bank at 1000. The varactor reference settles in about 150 ns after start-up
* and after the step, so no code is read before it.
VDD     vdd     0       {vdd}
VC      vctrl   0       pwl(0 0.45  470n 0.45  480n 1.35  1000n 1.35  1010n {vdd/2})
VEN     en      0       {vdd}
VA2     a2      0       0
VA1     a1      0       0
VA0     a0      0       0
VB3     b3      0       pwl(0n 0  310n 0  310.1n {vdd}  470n {vdd}  470.1n 0  840n 0
+                       840.1n {vdd}  1000n {vdd}  1000.1n 0  1010n 0  1010.1n {vdd})
VB2     b2      0       pwl(0n 0  230n 0  230.1n {vdd}  310n {vdd}  310.1n 0  390n 0
+                       390.1n {vdd}  470n {vdd}  470.1n 0  760n 0  760.1n {vdd}  840n {vdd}
+                       840.1n 0  920n 0  920.1n {vdd}  1000n {vdd}  1000.1n 0)
VB1     b1      0       pwl(0n 0  190n 0  190.1n {vdd}  230n {vdd}  230.1n 0  270n 0
+                       270.1n {vdd}  310n {vdd}  310.1n 0  350n 0  350.1n {vdd}  390n {vdd}
+                       390.1n 0  430n 0  430.1n {vdd}  470n {vdd}  470.1n 0  720n 0
+                       720.1n {vdd}  760n {vdd}  760.1n 0  800n 0  800.1n {vdd}  840n {vdd}
+                       840.1n 0  880n 0  880.1n {vdd}  920n {vdd}  920.1n 0  960n 0
+                       960.1n {vdd}  1000n {vdd}  1000.1n 0)
VB0     b0      0       pwl(0n 0  170n 0  170.1n {vdd}  190n {vdd}  190.1n 0  210n 0
+                       210.1n {vdd}  230n {vdd}  230.1n 0  250n 0  250.1n {vdd}  270n {vdd}
+                       270.1n 0  290n 0  290.1n {vdd}  310n {vdd}  310.1n 0  330n 0
+                       330.1n {vdd}  350n {vdd}  350.1n 0  370n 0  370.1n {vdd}  390n {vdd}
+                       390.1n 0  410n 0  410.1n {vdd}  430n {vdd}  430.1n 0  450n 0
+                       450.1n {vdd}  470n {vdd}  470.1n 0  700n 0  700.1n {vdd}  720n {vdd}
+                       720.1n 0  740n 0  740.1n {vdd}  760n {vdd}  760.1n 0  780n 0
+                       780.1n {vdd}  800n {vdd}  800.1n 0  820n 0  820.1n {vdd}  840n {vdd}
+                       840.1n 0  860n 0  860.1n {vdd}  880n {vdd}  880.1n 0  900n 0
+                       900.1n {vdd}  920n {vdd}  920.1n 0  940n 0  940.1n {vdd}  960n {vdd}
+                       960.1n 0  980n 0  980.1n {vdd}  1000n {vdd}  1000.1n 0)

* ------------------------------------------------------------------------------
* VCO and loads
* ------------------------------------------------------------------------------
Xbias   vdd 0 en ib_cp ib_ugb ib_div ib_c2c ib_amp ib_vco vpin  bias
Xvco    vdd 0 vctrl b3 b2 b1 b0 a2 a1 a0 en ib_vco outp outn  vco

* divider clock inputs and amplitude detector
XCLp    outp    0       sky130_fd_pr__cap_mim_m3_1   w=6.3  l=6.3
XCLn    outn    0       sky130_fd_pr__cap_mim_m3_1   w=6.3  l=6.3

.ic v(outp)=0.95 v(outn)=0.85

.control
set vsup = "$&supply"
save v(outp) v(outn) i(VDD) v(xvco.xb0.sp) v(xvco.xb0.sn) v(xvco.xb2a.sp) v(xvco.xb3a.sp) v(xvco.xb3a.sn)

* ------------------------------------------------------------------------------
* tail code held by the amplitude step at each corner and temperature
* ------------------------------------------------------------------------------
* From vco_temp.sp with this VCO: one step above the first code with OK.
let hot = 4
let cold = 4
if $vsup lt 1.75
  let hot = 6
  let cold = 7
end
if $vsup gt 1.85
  let hot = 3
  let cold = 3
end

foreach tend 125 -40
  if $tend gt 0
    alterparam coil_q = 10
    let acode = hot
  else
    alterparam coil_q = 12
    let acode = cold
  end
  reset
  option temp = $tend
  let va2 = floor(acode/4)*$vsup
  let va1 = (floor(acode/2) - 2*floor(acode/4))*$vsup
  let va0 = (acode - 2*floor(acode/2))*$vsup
  alter VA2 dc = $&va2
  alter VA1 dc = $&va1
  alter VA0 dc = $&va0
  echo t{$tend}_acode = $&acode

  tran 6p 1160n 0 6p
  let vd = v(outp) - v(outn)

* frequency of each code at both window ends
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let t1 = 162e-9 + $code*20e-9
    meas tran ta when vd=0 rise=1 td=$&t1
    meas tran tb when vd=0 rise=17 td=$&t1
    let freq = 16/(tb - ta)/1e9
    echo t{$tend}_f{$code}_v0p45_ghz = $&freq
    let t1 = 692e-9 + $code*20e-9
    meas tran ta when vd=0 rise=1 td=$&t1
    meas tran tb when vd=0 rise=17 td=$&t1
    let freq = 16/(tb - ta)/1e9
    echo t{$tend}_f{$code}_v1p35_ghz = $&freq
  end

* off switch nodes, settled: every cell off at code 0, the low three at 8
* Right after a code change a cell's nodes still sit where the last code left
* them, for about 10 ns, so those windows are not read here.
  meas tran off0a min v(xvco.xb0.sp) from=100n to=170n
  meas tran off0b min v(xvco.xb3a.sp) from=100n to=170n
  meas tran off0c min v(xvco.xb3a.sn) from=630n to=700n
  meas tran off8a min v(xvco.xb0.sn) from=1100n to=1160n
  meas tran off8b min v(xvco.xb2a.sp) from=1100n to=1160n
  echo t{$tend}_off_node_min_v = $&off0a $&off0b $&off0c $&off8a $&off8b

* bank 1000 at VPIN
  meas tran ta when vd=0 rise=1 td=1140n
  meas tran tb when vd=0 rise=31 td=1140n
  meas tran vmax max vd from=1145n to=1160n
  meas tran vmin min vd from=1145n to=1160n
  meas tran idd avg i(VDD) from=1145n to=1160n
  let freq = 30/(tb - ta)/1e9
  let swing = (vmax - vmin)/2
  let ivdd = -idd*1e3
  echo t{$tend}_bank8_vpin_f_ghz = $&freq
  echo t{$tend}_bank8_vpin_swing = $&swing
  echo t{$tend}_bank8_vpin_ivdd_ma = $&ivdd
  destroy all
end
.endc

.end
