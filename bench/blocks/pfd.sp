pfd design deck
* ==============================================================================
* pfd.sp : PFD into the charge pump, reset width, gain and dead zone
* ==============================================================================

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cp.sp
.include $ROOT/spice/lpf.sp

.param fref  = 100e6
.param tref  = {1/fref}
.param tedge = 100p
.param tdref = 1n
.param lag   = 0

* ------------------------------------------------------------------------------
* inputs and supply
* ------------------------------------------------------------------------------
* FB lags REF by lag (negative: FB leads).

Vref   REFS 0  pulse(0 {vdd} {tdref}     {tedge} {tedge} {tref/2-tedge} {tref})
Vfb    FBS  0  pulse(0 {vdd} {tdref+lag} {tedge} {tedge} {tref/2-tedge} {tref})
Rref   REFS REF 100
Rfb    FBS  FB  100

Vdd    VDD  0  {vdd}

* ------------------------------------------------------------------------------
* detector, pump, bias and filter as at the top level
* ------------------------------------------------------------------------------

X1     VDD 0 REF FB UP UPB DN DNB                               pfd
Xbias  VDD 0 VDD IB_CP IB_UGB IB_DIV IB_C2C IB_AMP IB_VCO VPIN  bias
Xcp    VDD 0 UP UPB DN DNB VDD 0 VPIN IB_CP IB_UGB VCP           cp
Vm     VCP VCTRL 0
Xlpf   VCTRL 0                                                  lpf

Cw_up    UP    0  5f
Cw_upb   UPB   0  5f
Cw_dn    DN    0  5f
Cw_dnb   DNB   0  5f
Cw_vctrl VCTRL 0  20f

* filter starts near VPIN, as in lock
.ic v(VCTRL)=0.9 v(Xlpf.NZ)=0.9

.options method=trap

.control
* Lags run from the most negative up, so each run's local slope uses the run before.
* A lag of 5 ps stopped ngspice on its time step at tt, so the fine steps are 2 and 4 ps.
set lag_before = -1e9
set least_slope = 1e9
foreach offset -500e-12 -100e-12 -50e-12 -20e-12 -10e-12 -4e-12 -2e-12 0 2e-12 4e-12 10e-12 20e-12 50e-12 100e-12 500e-12
  alterparam lag = $offset
  reset
  tran 2p 32n
  let vh  = v(vdd)[0]/2
  let ta  = 21n-1.5n
  let tb  = ta+10n

  * widths at the pump's inputs on the third cycle
  meas tran tur when v(up)=$&vh  rise=1 td=$&ta
  meas tran tuf when v(up)=$&vh  fall=1 td=$&tur
  meas tran tdr when v(dn)=$&vh  rise=1 td=$&ta
  meas tran tdf when v(dn)=$&vh  fall=1 td=$&tdr
  let wup_ps  = (tuf-tur)*1e12
  let wdn_ps  = (tdf-tdr)*1e12
  let diff_ps = wup_ps-wdn_ps
  let lag_ps  = $offset*1e12

  * overlap of UP and DN, the reset width the pump sees
  let tfirst = tuf
  if tdf < tuf
    let tfirst = tdf
  end
  let tlate = tur
  if tdr > tur
    let tlate = tdr
  end
  let overlap_ps = (tfirst-tlate)*1e12

  * widths at the output switches' gates
  meas tran tgpf when v(xcp.swp_out)=$&vh fall=1 td=$&ta
  meas tran tgpr when v(xcp.swp_out)=$&vh rise=1 td=$&tgpf
  meas tran tgnr when v(xcp.swn_out)=$&vh rise=1 td=$&ta
  meas tran tgnf when v(xcp.swn_out)=$&vh fall=1 td=$&tgnr
  let gate_up_ps = (tgpr-tgpf)*1e12
  let gate_dn_ps = (tgnf-tgnr)*1e12
  let gate_delay_up_ps = (tgpf-tur)*1e12
  let gate_delay_dn_ps = (tgnr-tdr)*1e12

  * low time of the flip-flops' reset
  meas tran trf when v(x1.rstb)=$&vh fall=1 td=$&ta
  meas tran trr when v(x1.rstb)=$&vh rise=1 td=$&trf
  let reset_pulse_ps = (trr-trf)*1e12

  * complement edges at the pump
  meas tran tbf when v(upb)=$&vh fall=1 td=$&ta
  meas tran tnf when v(dnb)=$&vh fall=1 td=$&ta
  let upb_fall_ps = (tbf-tur)*1e12
  let dnb_fall_ps = (tnf-tdr)*1e12

  * charge into the filter over one reference period
  meas tran qnet integ i(vm) from=$&ta to=$&tb
  let charge_fc = qnet*1e15

  meas tran iavg avg i(vdd) from=$&ta to=$&tb
  let idd_ua = -iavg*1e6

  echo "lag_ps = $&lag_ps"
  echo "up_width_ps = $&wup_ps"
  echo "dn_width_ps = $&wdn_ps"
  echo "up_minus_dn_ps = $&diff_ps"
  echo "overlap_ps = $&overlap_ps"
  echo "gate_up_width_ps = $&gate_up_ps"
  echo "gate_dn_width_ps = $&gate_dn_ps"
  echo "gate_up_delay_ps = $&gate_delay_up_ps"
  echo "gate_dn_delay_ps = $&gate_delay_dn_ps"
  echo "reset_pulse_ps = $&reset_pulse_ps"
  echo "upb_fall_skew_ps = $&upb_fall_ps"
  echo "dnb_fall_skew_ps = $&dnb_fall_ps"
  echo "charge_fc = $&charge_fc"
  echo "idd_ua = $&idd_ua"

  * local slope of the charge against the lag; each run is a new plot, so the run
  * before is kept in variables
  if $lag_before > -1e8
    let slope = (charge_fc - $charge_before)/(lag_ps - $lag_before)
    echo "local_slope_fc_per_ps = $&slope"
    if lag_ps < 25
      if lag_ps > -25
        if slope < $least_slope
          set least_slope = "$&slope"
        end
      end
    end
  end
  set lag_before = "$&lag_ps"
  set charge_before = "$&charge_fc"

  * gains from the +-50 and +-100 ps pairs
  if $offset eq -100e-12
    set charge_early_far = "$&charge_fc"
  end
  if $offset eq -50e-12
    set charge_early = "$&charge_fc"
    set diff_early = "$&diff_ps"
  end
  if $offset eq 50e-12
    let gain_width = (diff_ps - $diff_early)/100
    let gain_fc_per_ps = (charge_fc - $charge_early)/100
    set gain_near = "$&gain_fc_per_ps"
    echo "gain_near_lock = $&gain_width"
    echo "charge_gain_fc_per_ps = $&gain_fc_per_ps"
  end
  if $offset eq 100e-12
    let gain_far = (charge_fc - $charge_early_far)/200
    let gain_ratio = $gain_near/gain_far
    echo "charge_gain_100_fc_per_ps = $&gain_far"
    echo "gain_near_over_100 = $&gain_ratio"
  end
end
let least_ratio = $least_slope/$gain_near
echo "least_slope_fc_per_ps = $least_slope"
echo "least_slope_over_gain = $&least_ratio"
.endc
.endc

.end
