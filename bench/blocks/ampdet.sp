ampdet design deck: threshold, hysteresis and response of the amplitude detector
* ==============================================================================
* ampdet.sp : amplitude detector testbench, steps and slow ramps
* ==============================================================================
.options method=trap
.include $ROOT/spice/ampdet.sp

.param fvco=3.2g vcm=0.9

* ------------------------------------------------------------------------------
* supply and bias
* ------------------------------------------------------------------------------
VDD  vdd  0  {vdd}
IB   vdd  ib 10u

* ------------------------------------------------------------------------------
* tank: differential sine with programmed amplitude per side
* ------------------------------------------------------------------------------
* 0.30 V, step to 0.45 V at 10 ns, back to 0.30 V at 40 ns, then a slow ramp
* from 0.25 V up to 0.55 V (70 to 670 ns) and back down (670 to 1270 ns) at
* 0.5 mV/ns, wide enough for the threshold at every corner.
VAMP amp  0  pwl(0 0.30 10n 0.30 10.1n 0.45 40n 0.45 40.1n 0.30 60n 0.30 70n 0.25 670n 0.55 1270n 0.25)
BTP  tp   0  v = {vcm} + v(amp)*sin(2*pi*{fvco}*time)
BTN  tn   0  v = {vcm} - v(amp)*sin(2*pi*{fvco}*time)
VACP tp   tpa dc 0 ac 1
RTP  tpa  inp 50
RTN  tn   inn 50

XAD  vdd 0 inp inn ib ok ampdet
CLOK ok  0  5f

.tran 5p 1270n
.options maxstep=5p

.control
run
wrdata ampdet_wave.txt v(amp) v(xad.pk) v(xad.ref) v(ok)
let half = v(vdd)[0] / 2
meas tran t_up   when v(ok)=$&half rise=1 td=10n
meas tran t_down when v(ok)=$&half fall=1 td=40n
let resp_up_ns   = (t_up - 10.1e-9) * 1e9
let resp_down_ns = (t_down - 40.1e-9) * 1e9
print resp_up_ns resp_down_ns
meas tran t_on   when v(ok)=$&half rise=1 td=70n
meas tran t_off  when v(ok)=$&half fall=1 td=670n
meas tran a_on   find v(amp) at=t_on
meas tran a_off  find v(amp) at=t_off
let on_diff_pk  = 2 * a_on
let off_diff_pk = 2 * a_off
let hyst_mv     = (on_diff_pk - off_diff_pk) * 1e3
print on_diff_pk off_diff_pk hyst_mv
* VDD also feeds the 10 uA bias source, so its power is counted here.
let pdd = -i(VDD) * v(vdd) * 1e6
meas tran power_low_uw  avg pdd from=50n to=60n
meas tran power_high_uw avg pdd from=30n to=40n
meas tran pk_min min v(xad.pk) from=50n to=60n
meas tran pk_ripple pp v(xad.pk) from=50n to=60n
meas tran ref_mean avg v(xad.ref) from=50n to=60n
meas tran cm_mean avg v(xad.cm) from=50n to=60n
ac lin 1 3.2e9 3.2e9
let cin_ff = imag(-i(VACP)) / (2*pi*3.2e9) * 1e15
let rin_k = 1e-3 / real(-i(VACP))
print cin_ff rin_k
.endc
.end
