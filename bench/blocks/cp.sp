cp: pump currents, mismatch, leakage, pulse charge and pre-charge
* ==============================================================================
* cp.sp : charge pump design deck
* ==============================================================================
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cp.sp
.include $ROOT/spice/lpf.sp
.options method=trap

.param vc=0.9 en_static=1

* supplies
Vdd     VDD    0 {vdd}
Vdd_cp  VDD_CP 0 {vdd}
Vdd_t   VDD_T  0 {vdd}
Ven     EN_S   0 {en_static*vdd}

* ------------------------------------------------------------------------------
* static copies: VCTRL held at vc, UP held (S1) or DN held (S2)
* ------------------------------------------------------------------------------
Xb_s1  VDD 0 VDD CP_S1 UGB_S1 DIV_S1 C2C_S1 AMP_S1 VCO_S1 VPIN_S1 bias
Xcp_s1 VDD_CP 0 VDD 0 0 VDD EN_S 0 VPIN_S1 CP_S1 UGB_S1 VC_S1 cp
Vc_s1  VC_S1 0 {vc}

Xb_s2  VDD 0 VDD CP_S2 UGB_S2 DIV_S2 C2C_S2 AMP_S2 VCO_S2 VPIN_S2 bias
Xcp_s2 VDD 0 0 VDD VDD 0 EN_S 0 VPIN_S2 CP_S2 UGB_S2 VC_S2 cp
Vc_s2  VC_S2 0 {vc}

* ------------------------------------------------------------------------------
* pulse copy: 300 ps pulses at 100 MHz into the filter
* ------------------------------------------------------------------------------
* UP alone from 300 to 400 ns, DN alone from 500 to 600 ns, both from 700 to 800 ns.
Vtrain TRAIN 0 pulse(0 1 1n 50p 50p 250p 10n)
Vw_up  W_UP  0 pwl(0 0 299n 0 299.1n 1 399n 1 399.1n 0 699n 0 699.1n 1 799n 1 799.1n 0)
Vw_dn  W_DN  0 pwl(0 0 499n 0 499.1n 1 599n 1 599.1n 0 699n 0 699.1n 1 799n 1 799.1n 0)
Bup    UP_I  0 v = {vdd}*v(TRAIN)*v(W_UP)
Bupb   UPB_I 0 v = {vdd}*(1 - v(TRAIN)*v(W_UP))
Bdn    DN_I  0 v = {vdd}*v(TRAIN)*v(W_DN)
Bdnb   DNB_I 0 v = {vdd}*(1 - v(TRAIN)*v(W_DN))
Rup    UP_I  UP_T  100
Rupb   UPB_I UPB_T 100
Rdn    DN_I  DN_T  100
Rdnb   DNB_I DNB_T 100

Xb_t   VDD 0 VDD CP_T UGB_T DIV_T C2C_T AMP_T VCO_T VPIN_T bias
Xcp_t  VDD_T 0 UP_T UPB_T DN_T DNB_T VDD 0 VPIN_T CP_T UGB_T VC_T cp
Vm_t   VC_T VF_T 0
Xlpf_t VF_T 0 lpf

* ------------------------------------------------------------------------------
* pre-charge copy: PIN rises at 100 ns with the filter at 0 V
* ------------------------------------------------------------------------------
Vpin   PIN_P 0 pwl(0 0 100n 0 100.1n {vdd})
Xb_p   VDD 0 VDD CP_P UGB_P DIV_P C2C_P AMP_P VCO_P VPIN_P bias
Xcp_p  VDD 0 0 VDD 0 VDD VDD PIN_P VPIN_P CP_P UGB_P VC_P cp
Xlpf_p VC_P 0 lpf

.ic v(VF_T)=0.9 v(Xlpf_t.NZ)=0.9 v(VC_P)=0 v(Xlpf_p.NZ)=0

.control
set wr_singlescale

* static currents at the three control voltages
foreach vcv 0.45 0.9 1.35
  alterparam vc=$vcv
  alterparam en_static=1
  reset
  op
  let iup  = 1e6*i(Vc_s1)
  let idn  = -1e6*i(Vc_s2)
  let mism = 200*(iup - idn)/(iup + idn)
  let icp_dd = -1e6*i(Vdd_cp)
  echo "vctrl_v = $vcv"
  echo "icp_up_ua = $&iup"
  echo "icp_dn_ua = $&idn"
  echo "mismatch_pct = $&mism"
  echo "cp_idd_up_held_ua = $&icp_dd"
  alterparam en_static=0
  reset
  op
  let lk_up = 1e9*i(Vc_s1)
  let lk_dn = -1e9*i(Vc_s2)
  echo "leak_en0_up_na = $&lk_up"
  echo "leak_en0_dn_na = $&lk_dn"
end

* pulse train and pre-charge
alterparam vc=0.9
alterparam en_static=1
reset
tran 10p 1.2u 0 25p
meas tran q_up   integ i(Vm_t) from=350.5n to=360.5n
meas tran q_dn   integ i(Vm_t) from=550.5n to=560.5n
meas tran q_both integ i(Vm_t) from=750.5n to=760.5n
meas tran v_start avg v(VC_T) from=295n to=299n
meas tran v_up    avg v(VC_T) from=495n to=499n
meas tran v_dn    avg v(VC_T) from=695n to=699n
meas tran v_both  avg v(VC_T) from=895n to=899n
meas tran vpin_p  avg v(VPIN_P) from=1100n to=1200n
meas tran vcp_end avg v(VC_P)   from=1100n to=1200n
meas tran dum_t   avg v(Xcp_t.DUM) from=895n to=899n
meas tran idd_t   avg i(Vdd_t) from=700n to=800n
let vp_th = 0.95*vpin_p
meas tran t_pin when v(VC_P)=$&vp_th cross=1
let qu = 1e15*q_up
let qd = -1e15*q_dn
let qb = 1e15*q_both
let dv_up = 1e3*(v_up - v_start)
let dv_dn = 1e3*(v_dn - v_up)
let dv_both = 1e3*(v_both - v_dn)
let tpin = 1e9*(t_pin - 100e-9)
let pin_err = 1e3*(vcp_end - vpin_p)
echo "q_up_per_pulse_fc = $&qu"
echo "q_dn_per_pulse_fc = $&qd"
echo "q_net_both_fc = $&qb"
echo "dv_10_up_pulses_mv = $&dv_up"
echo "dv_10_dn_pulses_mv = $&dv_dn"
echo "dv_10_both_pulses_mv = $&dv_both"
echo "pin_settle_95pct_ns = $&tpin"
echo "pin_final_error_mv = $&pin_err"
let dum_err = 1e3*(dum_t - v_both)
echo "dummy_tracking_mv = $&dum_err"
let cp_idd = -1e6*idd_t
echo "cp_idd_lock_ua = $&cp_idd"
.endc
.end
