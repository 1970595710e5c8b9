VCO local gain over the control window at both temperature ends
* ==============================================================================
* vco_tuning.sp : local KVCO of bands 0, 8 and 15, -40 and 125 C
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
* VCTRL holds 150 ns while the varactor reference settles from start-up, then
* ramps 0.40 to 1.40 V in 300 ns. The gates lag the ramp by about 20 mV
* (20 kohm bias, 2.6 pF coupling), which shifts a curve but not its slope.
VDD     vdd     0       {vdd}
VC      vctrl   0       pwl(0 0.40  150n 0.40  450n 1.40  460n 1.40)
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
save v(outp) v(outn)

* ------------------------------------------------------------------------------
* tail code held by the amplitude step at each corner and temperature
* ------------------------------------------------------------------------------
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

  foreach code 0 8 15
    let vb3 = floor($code/8)*$vsup
    let vb2 = (floor($code/4) - 2*floor($code/8))*$vsup
    let vb1 = (floor($code/2) - 2*floor($code/4))*$vsup
    let vb0 = ($code - 2*floor($code/2))*$vsup
    alter VB3 dc = $&vb3
    alter VB2 dc = $&vb2
    alter VB1 dc = $&vb1
    alter VB0 dc = $&vb0
    tran 6p 460n 0 6p
    let vd = v(outp) - v(outn)

* f every 50 mV from eight periods, KVCO from the points either side
    let kmin = 1e12
    let kmax = -1e12
    let fold = 0
    let fmid = 0
    let step = 0
    while step le 20
      let volts = 0.40 + step*0.05
      let t1 = 150e-9 + step*15e-9 - 1.3e-9
      if step eq 0
        let t1 = 150e-9
      end
      meas tran ta when vd=0 rise=1 td=$&t1
      meas tran tb when vd=0 rise=9 td=$&t1
      let freq = 8/(tb - ta)
      echo t{$tend}_b{$code}_f_at_$&volts = $&freq
      if step ge 2
        let kvco = (freq - fold)/0.1/1e6
        if kvco lt kmin
          let kmin = kvco
        end
        if kvco gt kmax
          let kmax = kvco
        end
      end
      let fold = fmid
      let fmid = freq
      let step = step + 1
    end
    echo t{$tend}_b{$code}_kvco_least_mhz_v = $&kmin
    echo t{$tend}_b{$code}_kvco_most_mhz_v = $&kmax
    destroy all
  end
end
.endc

.end
