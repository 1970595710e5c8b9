VCO end bands: codes 0 and 15 at both window ends, swing at full tail
* ==============================================================================
* vco_ends.sp : end bands and full-tail swing at one temperature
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
* Code 0 and then code 15 at 0.45 V, code 15 and then code 0 at 1.35 V, then
* bank 1000 at VPIN with the tail at 111. Every VCTRL step is followed by
* 150 ns for the varactor reference to settle.
VDD     vdd     0       {vdd}
VC      vctrl   0       pwl(0 0.45  200n 0.45  210n 1.35  410n 1.35  420n {vdd/2})
VEN     en      0       {vdd}
VB3     b3      0       pwl(0 0  170n 0  170.1n {vdd}  380n {vdd}  380.1n 0  410n 0  410.1n {vdd})
VB2     b2      0       pwl(0 0  170n 0  170.1n {vdd}  380n {vdd}  380.1n 0)
VB1     b1      0       pwl(0 0  170n 0  170.1n {vdd}  380n {vdd}  380.1n 0)
VB0     b0      0       pwl(0 0  170n 0  170.1n {vdd}  380n {vdd}  380.1n 0)
VA2     a2      0       pwl(0 0  410n 0  410.1n {vdd})
VA1     a1      0       pwl(0 0  410n 0  410.1n {vdd})
VA0     a0      0       pwl(0 0  410n 0  410.1n {vdd})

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
save v(outp) v(outn) i(VDD)

* ------------------------------------------------------------------------------
* tail code for the bands
* ------------------------------------------------------------------------------
* The code that vco_bands.sp holds at the cold end for this supply, the larger
* of its two ends.
let acode = 4
if $vsup lt 1.75
  let acode = 7
end
if $vsup gt 1.85
  let acode = 3
end
let va2 = floor(acode/4)*$vsup
let va1 = (floor(acode/2) - 2*floor(acode/4))*$vsup
let va0 = (acode - 2*floor(acode/2))*$vsup
alter @VA2[pwl] = [ 0 $&va2 410n $&va2 410.1n $vsup ]
alter @VA1[pwl] = [ 0 $&va1 410n $&va1 410.1n $vsup ]
alter @VA0[pwl] = [ 0 $&va0 410n $&va0 410.1n $vsup ]
echo acode = $&acode

tran 6p 590n 0 6p
let vd = v(outp) - v(outn)

* ------------------------------------------------------------------------------
* end bands, 16 periods each
* ------------------------------------------------------------------------------
meas tran ta when vd=0 rise=1 td=150n
meas tran tb when vd=0 rise=17 td=150n
let freq = 16/(tb - ta)/1e9
echo f_code0_v0p45_ghz = $&freq
meas tran ta when vd=0 rise=1 td=185n
meas tran tb when vd=0 rise=17 td=185n
let freq = 16/(tb - ta)/1e9
echo f_code15_v0p45_ghz = $&freq
meas tran ta when vd=0 rise=1 td=360n
meas tran tb when vd=0 rise=17 td=360n
let freq = 16/(tb - ta)/1e9
echo f_code15_v1p35_ghz = $&freq
meas tran ta when vd=0 rise=1 td=395n
meas tran tb when vd=0 rise=17 td=395n
let freq = 16/(tb - ta)/1e9
echo f_code0_v1p35_ghz = $&freq

* ------------------------------------------------------------------------------
* bank 1000 at VPIN, tail 111
* ------------------------------------------------------------------------------
meas tran ta when vd=0 rise=1 td=570n
meas tran tb when vd=0 rise=31 td=570n
meas tran vmax max vd from=575n to=590n
meas tran vmin min vd from=575n to=590n
meas tran idd avg i(VDD) from=575n to=590n
let freq = 30/(tb - ta)/1e9
let swing = (vmax - vmin)/2
let ivdd = -idd*1e3
echo bank8_a7_f_ghz = $&freq
echo bank8_a7_swing_v = $&swing
echo bank8_a7_ivdd_ma = $&ivdd
.endc

.end
