pfd design deck
* ==============================================================================
* pfd.sp : UP/DN widths, reset pulse and current of the PFD
* ==============================================================================

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/pfd.sp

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
* detector and pump switch loads
* ------------------------------------------------------------------------------

X1  VDD 0 REF FB UP UPB DN DNB pfd

Cup   UP   0 10f
Cupb  UPB  0 10f
Cdn   DN   0 10f
Cdnb  DNB  0 10f

.options method=trap

.control
foreach offset 0 50e-12 500e-12 -500e-12
  alterparam lag = $offset
  reset
  tran 2p 32n
  let vh  = v(vdd)[0]/2
  let ta  = 21n-1.5n
  let tb  = ta+10n

  * widths on the third cycle
  meas tran tur when v(up)=$&vh  rise=1 td=$&ta
  meas tran tuf when v(up)=$&vh  fall=1 td=$&tur
  meas tran tdr when v(dn)=$&vh  rise=1 td=$&ta
  meas tran tdf when v(dn)=$&vh  fall=1 td=$&tdr
  let wup_ps  = (tuf-tur)*1e12
  let wdn_ps  = (tdf-tdr)*1e12
  let diff_ps = wup_ps-wdn_ps
  let lag_ps  = $offset*1e12

  * reset pulse, later output to reset, input to output, complement crossing
  meas tran trf when v(x1.rstb)=$&vh fall=1 td=$&ta
  meas tran trr when v(x1.rstb)=$&vh rise=1 td=$&trf
  meas tran tin when v(ref)=$&vh rise=1 td=$&ta
  meas tran tbf when v(upb)=$&vh fall=1 td=$&ta
  meas tran tbr when v(upb)=$&vh rise=1 td=$&tbf
  meas tran tnf when v(dnb)=$&vh fall=1 td=$&ta
  meas tran tnr when v(dnb)=$&vh rise=1 td=$&tnf
  let rst_ps    = (trr-trf)*1e12
  let tlate     = tur
  if tdr > tur
    let tlate = tdr
  end
  let late_rst_ps = (trf-tlate)*1e12
  let ref_up_ps = (tur-tin)*1e12
  let skew_upr  = (tbf-tur)*1e12
  let skew_upf  = (tbr-tuf)*1e12
  let skew_dnr  = (tnf-tdr)*1e12
  let skew_dnf  = (tnr-tdf)*1e12

  * supply current over one reference period
  meas tran iavg avg i(vdd) from=$&ta to=$&tb
  let idd_ua = -iavg*1e6

  echo "lag_ps = $&lag_ps"
  echo "up_width_ps = $&wup_ps"
  echo "dn_width_ps = $&wdn_ps"
  echo "up_minus_dn_ps = $&diff_ps"
  echo "reset_pulse_ps = $&rst_ps"
  echo "late_to_reset_ps = $&late_rst_ps"
  echo "ref_to_up_ps = $&ref_up_ps"
  echo "upb_skew_rise_ps = $&skew_upr"
  echo "upb_skew_fall_ps = $&skew_upf"
  echo "dnb_skew_rise_ps = $&skew_dnr"
  echo "dnb_skew_fall_ps = $&skew_dnf"
  echo "idd_ua = $&idd_ua"
end
.endc

.end
