VCO supply pushing at the band and control voltage of lock
* ==============================================================================
* vco_push.sp : frequency at VDD +-50 mV, band and VCTRL of lock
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
VDD     vdd     0       {vdd}
VC      vctrl   0       {vdd/2}
VEN     en      0       {vdd}
VB3     b3      0       0
VB2     b2      0       0
VB1     b1      0       0
VB0     b0      0       0
VA2     a2      0       0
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

.ic v(outp)=0.95 v(outn)=0.85

.control
set vsup = "$&supply"
save v(outp) v(outn) i(VDD) v(xvco.vhigh) v(xvco.vlow)

* ------------------------------------------------------------------------------
* band, VCTRL and tail code of lock at 3.2 GHz
* ------------------------------------------------------------------------------
* From vco_bands.sp and vco_temp.sp at the corner's own temperature.
let code = 6
let vlock = 0.98
let acode = 4
if $vsup lt 1.75
  let code = 2
  let vlock = 0.92
  let acode = 6
end
if $vsup gt 1.85
  let code = 10
  let vlock = 0.94
  let acode = 3
end
let vb3 = floor(code/8)*$vsup
let vb2 = (floor(code/4) - 2*floor(code/8))*$vsup
let vb1 = (floor(code/2) - 2*floor(code/4))*$vsup
let vb0 = (code - 2*floor(code/2))*$vsup
alter VB3 dc = $&vb3
alter VB2 dc = $&vb2
alter VB1 dc = $&vb1
alter VB0 dc = $&vb0
let va2 = floor(acode/4)*$vsup
let va1 = (floor(acode/2) - 2*floor(acode/4))*$vsup
let va0 = (acode - 2*floor(acode/2))*$vsup
alter VA2 dc = $&va2
alter VA1 dc = $&va1
alter VA0 dc = $&va0
alter VC dc = $&vlock
echo lock_band = $&code
echo lock_vctrl = $&vlock

* ------------------------------------------------------------------------------
* VDD 50 mV low and high
* ------------------------------------------------------------------------------
* Each run lasts 600 ns, because the varactor reference takes about 150 ns to
* lose the charge that the gates pump into it while the swing grows.
let vlow = $vsup - 0.05
let vhigh = $vsup + 0.05
alter VDD dc = $&vlow
tran 6p 600n 0 6p
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=1 td=585n
meas tran tb when vd=0 rise=31 td=585n
meas tran idd avg i(VDD) from=585n to=600n
let freq = 30/(tb - ta)
let ivdd = -idd*1e3
set flow = "$&freq"
echo f_vdd_low_hz = $&freq
echo ivdd_vdd_low_ma = $&ivdd
destroy all

alter VDD dc = $&vhigh
tran 6p 600n 0 6p
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=1 td=585n
meas tran tb when vd=0 rise=31 td=585n
meas tran idd avg i(VDD) from=585n to=600n
let freq = 30/(tb - ta)
let ivdd = -idd*1e3
echo f_vdd_high_hz = $&freq
echo ivdd_vdd_high_ma = $&ivdd
let push = (freq - $flow)/0.1/1e6
echo pushing_mhz_v = $&push
destroy all
.endc

.end
