VCO design deck
* ==============================================================================
* vco.sp : VCO bands, swing, supply current and VCTRL load
* ==============================================================================

.include $ROOT/spice/coil.sp
.include $ROOT/spice/capbank.sp
.include $ROOT/spice/vco.sp
.include $ROOT/spice/bias.sp

.options method=trap noinit

* ------------------------------------------------------------------------------
* supplies and controls
* ------------------------------------------------------------------------------
VDD     vdd     0       {vdd}
VC      vctrl   0       pwl(0 0.9 20n 0.9)
VEN     en      0       {vdd}
VB3     b3      0       0
VB2     b2      0       0
VB1     b1      0       0
VB0     b0      0       0
VA2     a2      0       {vdd}
VA1     a1      0       0
VA0     a0      0       0

* ------------------------------------------------------------------------------
* VCO and loads
* ------------------------------------------------------------------------------
Xbias   vdd 0 en ib_cp ib_ugb ib_div ib_c2c ib_amp ib_vco vpin  bias
Xvco    vdd 0 vctrl b3 b2 b1 b0 a2 a1 a0 en ib_vco outp outn  vco

* divider clock inputs and amplitude detector
XCLp    outp    0       sky130_fd_pr__cap_mim_m3_1   w=6.3  l=6.3
XCLn    outn    0       sky130_fd_pr__cap_mim_m3_1   w=6.3  l=6.3

.ic v(outp)=1.1 v(outn)=0.7

.control
op
let vsup = v(vdd)
set supply = "$&vsup"
destroy all

* ------------------------------------------------------------------------------
* disabled
* ------------------------------------------------------------------------------
alter VEN dc = 0
op
let ioff = -i(VDD)
echo ivdd_off = $&ioff
destroy all
alter VEN dc = $supply

save v(outp) v(outn) i(VDD) i(VC)

* ------------------------------------------------------------------------------
* bands at A = 100
* ------------------------------------------------------------------------------
* f at the window ends and centre, swing and current at the centre
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vb3 = floor($code/8)*$supply
  let vb2 = (floor($code/4) - 2*floor($code/8))*$supply
  let vb1 = (floor($code/2) - 2*floor($code/4))*$supply
  let vb0 = ($code - 2*floor($code/2))*$supply
  alter VB3 dc = $&vb3
  alter VB2 dc = $&vb2
  alter VB1 dc = $&vb1
  alter VB0 dc = $&vb0

  alter @VC[pwl] = [ 0 0.45 20n 0.45 ]
  tran 1p 14n 0 5p
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 rise=1 td=9n
  meas tran tb when vd=0 rise=11 td=9n
  let freq = 10/(tb - ta)
  echo f_code{$code}_v0p45 = $&freq
  destroy all

  alter @VC[pwl] = [ 0 1.35 20n 1.35 ]
  tran 1p 14n 0 5p
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 rise=1 td=9n
  meas tran tb when vd=0 rise=11 td=9n
  let freq = 10/(tb - ta)
  echo f_code{$code}_v1p35 = $&freq
  destroy all

  alter @VC[pwl] = [ 0 0.9 20n 0.9 ]
  tran 1p 14n 0 5p
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 rise=1 td=9n
  meas tran tb when vd=0 rise=11 td=9n
  meas tran vmax max vd from=10n to=14n
  meas tran vmin min vd from=10n to=14n
  meas tran idd avg i(VDD) from=10n to=14n
  let freq = 10/(tb - ta)
  let swing = (vmax - vmin)/2
  let ivdd = -idd
  echo f_code{$code}_v0p9 = $&freq
  echo swing_code{$code} = $&swing
  echo ivdd_code{$code} = $&ivdd
  destroy all
end

* ------------------------------------------------------------------------------
* band 0111
* ------------------------------------------------------------------------------
alter VB3 dc = 0
alter VB2 dc = $supply
alter VB1 dc = $supply
alter VB0 dc = $supply

* KVCO at the window centre
alter @VC[pwl] = [ 0 0.8 20n 0.8 ]
tran 1p 14n 0 5p
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=1 td=9n
meas tran tb when vd=0 rise=11 td=9n
let freq = 10/(tb - ta)
set flow = "$&freq"
destroy all

alter @VC[pwl] = [ 0 1.0 20n 1.0 ]
tran 1p 14n 0 5p
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=1 td=9n
meas tran tb when vd=0 rise=11 td=9n
let kvco = (10/(tb - ta) - $flow)/0.2
echo kvco_code7_v0p9 = $&kvco
destroy all

* swing and current at A = 111
alter VA1 dc = $supply
alter VA0 dc = $supply
alter @VC[pwl] = [ 0 0.9 20n 0.9 ]
tran 1p 14n 0 5p
let vd = v(outp) - v(outn)
meas tran vmax max vd from=10n to=14n
meas tran vmin min vd from=10n to=14n
meas tran idd avg i(VDD) from=10n to=14n
let swing = (vmax - vmin)/2
let ivdd = -idd
echo swing_code7_a111 = $&swing
echo ivdd_code7_a111 = $&ivdd
destroy all
alter VA1 dc = 0
alter VA0 dc = 0

* varactor load on VCTRL
* Taken from a 10 mV/ns ramp, once up and once down, averaged over whole
* periods, so the current at twice the tank frequency and any offset cancel.
alter @VC[pwl] = [ 0 0.41 6n 0.41 14n 0.49 ]
tran 1p 14n 0 5p
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=1 td=9n
meas tran tb when vd=0 rise=13 td=9n
meas tran iup avg i(VC) from=$&ta to=$&tb
set iup = "$&iup"
destroy all

alter @VC[pwl] = [ 0 0.49 6n 0.49 14n 0.41 ]
tran 1p 14n 0 5p
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=1 td=9n
meas tran tb when vd=0 rise=13 td=9n
meas tran idn avg i(VC) from=$&ta to=$&tb
let cvar = (idn - $iup)/2e7
echo cvctrl_v0p45 = $&cvar
destroy all

alter @VC[pwl] = [ 0 1.31 6n 1.31 14n 1.39 ]
tran 1p 14n 0 5p
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=1 td=9n
meas tran tb when vd=0 rise=13 td=9n
meas tran iup avg i(VC) from=$&ta to=$&tb
set iup = "$&iup"
destroy all

alter @VC[pwl] = [ 0 1.39 6n 1.39 14n 1.31 ]
tran 1p 14n 0 5p
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=1 td=9n
meas tran tb when vd=0 rise=13 td=9n
meas tran idn avg i(VC) from=$&ta to=$&tb
let cvar = (idn - $iup)/2e7
echo cvctrl_v1p35 = $&cvar
destroy all
.endc

.end
