VCO amplitude calibration and swing over temperature
* ==============================================================================
* vco_temp.sp : VCO swing over temperature with the tail code held
* ==============================================================================

.include $ROOT/spice/coil.sp
.include $ROOT/spice/capbank.sp
.include $ROOT/spice/vco.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/ampdet.sp

.options method=trap noinit
.csparam supply = {vdd}

* ------------------------------------------------------------------------------
* supplies and controls
* ------------------------------------------------------------------------------
* The detector has its own supply so that i(VDD) is the VCO alone.
VDD     vdd     0       {vdd}
VDDA    vdda    0       {vdd}
VC      vctrl   0       {vdd/2}
VEN     en      0       {vdd}
VB3     b3      0       {vdd}
VB2     b2      0       0
VB1     b1      0       0
VB0     b0      0       0
IB      vdda    ib      10u

* tail code counting up from 000, 80 ns a step
VA0     a0      0       pwl(0 0  80n 0  80.1n {vdd}  160n {vdd}  160.1n 0  240n 0  240.1n {vdd}
+                           320n {vdd}  320.1n 0  400n 0  400.1n {vdd}  480n {vdd}  480.1n 0
+                           560n 0  560.1n {vdd})
VA1     a1      0       pwl(0 0  160n 0  160.1n {vdd}  320n {vdd}  320.1n 0  480n 0  480.1n {vdd})
VA2     a2      0       pwl(0 0  320n 0  320.1n {vdd})

* ------------------------------------------------------------------------------
* VCO and loads
* ------------------------------------------------------------------------------
Xbias   vdd 0 en ib_cp ib_ugb ib_div ib_c2c ib_amp ib_vco vpin  bias
Xvco    vdd 0 vctrl b3 b2 b1 b0 a2 a1 a0 en ib_vco outp outn  vco

* divider clock inputs
XCLp    outp    0       sky130_fd_pr__cap_mim_m3_1   w=6.3  l=6.3
XCLn    outn    0       sky130_fd_pr__cap_mim_m3_1   w=6.3  l=6.3

* amplitude detector
Xamp    vdda 0 outp outn ib ok  ampdet
Cl_ok   ok      0       5f

* A small kick lets the swing grow from near zero, as from noise. A large one
* overshoots and latches OK through the detector's hysteresis.
.ic v(outp)=0.95 v(outn)=0.85

.control
set vsup = "$&supply"
let half = $vsup/2
set thalf = "$&half"

* AMP holds the tail code this many steps above the first one with OK
* asserted, to cover the swing lost when the temperature moves afterwards.
set rule = 1
save v(outp) v(outn) v(ok) i(VDD)

* ------------------------------------------------------------------------------
* bands at the corner's own temperature, A = 100
* ------------------------------------------------------------------------------
alter @VA0[pwl] = [ 0 0 1n 0 ]
alter @VA1[pwl] = [ 0 0 1n 0 ]
alter @VA2[pwl] = [ 0 $vsup 1n $vsup ]
foreach code 4 7 8 10
  let vb3 = floor($code/8)*$vsup
  let vb2 = (floor($code/4) - 2*floor($code/8))*$vsup
  let vb1 = (floor($code/2) - 2*floor($code/4))*$vsup
  let vb0 = ($code - 2*floor($code/2))*$vsup
  alter VB3 dc = $&vb3
  alter VB2 dc = $&vb2
  alter VB1 dc = $&vb1
  alter VB0 dc = $&vb0
  tran 5p 30n 0 5p
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 rise=1 td=25n
  meas tran tb when vd=0 rise=11 td=25n
  meas tran vmax max vd from=25n to=30n
  meas tran vmin min vd from=25n to=30n
  meas tran idd avg i(VDD) from=25n to=30n
  let freq = 10/(tb - ta)/1e9
  let swing = (vmax - vmin)/2
  let ivdd = -idd*1e3
  echo own_band{$code}_f_ghz = $&freq
  echo own_band{$code}_swing = $&swing
  echo own_band{$code}_ivdd_ma = $&ivdd
  destroy all
end

* ------------------------------------------------------------------------------
* calibration at the corner's own temperature and at both ends
* ------------------------------------------------------------------------------
* Calibration 0 stands for the corner's own temperature and coil_q. After each
* end the swing is checked at the other end.
foreach cal 0 125 -40
  if $cal eq 0
    set calname = own
  end
  if $cal gt 0
    set calname = hot
    set othername = cold
    set other = -40
    alterparam coil_q = 10
  end
  if $cal lt 0
    set calname = cold
    set othername = hot
    set other = 125
    alterparam coil_q = 12
  end
  reset
  if $cal ne 0
    option temp = $cal
  end

* AMP: bank 1000, A counts up until OK is asserted at the end of a step
  tran 5p 640n 0 5p
  let vd = v(outp) - v(outn)
  set found = 0
  set first = 7
  foreach a 0 1 2 3 4 5 6 7
    let t2 = ($a + 1)*80e-9
    let t1 = t2 - 10e-9
    meas tran vmax max vd from=$&t1 to=$&t2
    meas tran vmin min vd from=$&t1 to=$&t2
    meas tran okmin min v(ok) from=$&t1 to=$&t2
    meas tran idd avg i(VDD) from=$&t1 to=$&t2
    let ivdd = -idd*1e3
    let swing = (vmax - vmin)/2
    let okflag = okmin gt $thalf
    echo cal_{$calname}_a{$a}_swing = $&swing
    echo cal_{$calname}_a{$a}_ok = $&okflag
    echo cal_{$calname}_a{$a}_ivdd_ma = $&ivdd
    if $found = 0
      if okflag gt 0
        set found = 1
        set first = $a
      end
    end
  end
  let code = $first + $rule
  if code gt 7
    let code = 7
  end
  set held = "$&code"
  echo cal_{$calname}_a_first = $first
  echo cal_{$calname}_a_held = $held
  destroy all
  if $cal eq 0
    continue
  end

* other end: OK latched at A = 111, then A held, each band near 3.2 GHz
  if $cal gt 0
    alterparam coil_q = 12
  else
    alterparam coil_q = 10
  end
  reset
  option temp = $other
  let va2 = floor($held/4)*$vsup
  let va1 = (floor($held/2) - 2*floor($held/4))*$vsup
  let va0 = ($held - 2*floor($held/2))*$vsup
  alter @VA2[pwl] = [ 0 $vsup 30n $vsup 30.1n $&va2 ]
  alter @VA1[pwl] = [ 0 $vsup 30n $vsup 30.1n $&va1 ]
  alter @VA0[pwl] = [ 0 $vsup 30n $vsup 30.1n $&va0 ]
  set best = 8
  set besterr = 1e9
  foreach code 4 5 6 7 8 9 10
    let vb3 = floor($code/8)*$vsup
    let vb2 = (floor($code/4) - 2*floor($code/8))*$vsup
    let vb1 = (floor($code/2) - 2*floor($code/4))*$vsup
    let vb0 = ($code - 2*floor($code/2))*$vsup
    alter VB3 dc = $&vb3
    alter VB2 dc = $&vb2
    alter VB1 dc = $&vb1
    alter VB0 dc = $&vb0
    tran 5p 80n 0 5p
    let vd = v(outp) - v(outn)
    meas tran ta when vd=0 rise=1 td=70n
    meas tran tb when vd=0 rise=11 td=70n
    meas tran vmax max vd from=70n to=80n
    meas tran vmin min vd from=70n to=80n
    meas tran okmin min v(ok) from=70n to=80n
    let freq = 10/(tb - ta)/1e9
    let swing = (vmax - vmin)/2
    let okflag = okmin gt $thalf
    let err = abs(freq - 3.2)
    echo at_{$othername}_band{$code}_f_ghz = $&freq
    echo at_{$othername}_band{$code}_swing = $&swing
    echo at_{$othername}_band{$code}_ok = $&okflag
    if err lt $besterr
      set besterr = "$&err"
      set best = $code
      set bestswing = "$&swing"
      set bestok = "$&okflag"
    end
    destroy all
  end
  echo at_{$othername}_band_chosen = $best
  echo at_{$othername}_swing_chosen = $bestswing
  echo at_{$othername}_ok_chosen = $bestok
end
.endc

.end
