bias: start-up, output currents and VPIN
* ==============================================================================
* bias.sp : bias block design deck
* ==============================================================================
.include $ROOT/spice/bias.sp
.options method=trap

* supply ramp and enable
* EN follows VDD at power-up, then drops at 1.5 us and returns at 2.5 us.
Vdd   VDD 0 pwl(0 0 100n {vdd})
Ven   EN  0 pwl(0 0 100n {vdd} 1.5u {vdd} 1.51u 0 2.5u 0 2.51u {vdd})

Xbias VDD 0 EN CP UGB DIV C2C AMP VCO VPIN bias

* consumer diodes
Vm_cp  CP  L_CP  0
Vm_ugb UGB L_UGB 0
Vm_div DIV L_DIV 0
Vm_c2c C2C L_C2C 0
Vm_amp AMP L_AMP 0
Vm_vco VCO L_VCO 0
Xl_cp  L_CP  L_CP  0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=33.2 ps=33.2
Xl_ugb L_UGB L_UGB 0 0 sky130_fd_pr__nfet_01v8 w=4  l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xl_div L_DIV L_DIV 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=21.2 ps=21.2
Xl_c2c L_C2C L_C2C 0 0 sky130_fd_pr__nfet_01v8 w=4  l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xl_amp L_AMP L_AMP 0 0 sky130_fd_pr__nfet_01v8 w=2  l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xl_vco L_VCO L_VCO 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=21.2 ps=21.2

.tran 1n 3.5u

.control
run

* settled values, 1.3 to 1.5 us
meas tran ib_cp_ua   avg i(Vm_cp)  from=1.3u to=1.5u
meas tran ib_ugb_ua  avg i(Vm_ugb) from=1.3u to=1.5u
meas tran ib_div_ua  avg i(Vm_div) from=1.3u to=1.5u
meas tran ib_c2c_ua  avg i(Vm_c2c) from=1.3u to=1.5u
meas tran ib_amp_ua  avg i(Vm_amp) from=1.3u to=1.5u
meas tran ib_vco_ua  avg i(Vm_vco) from=1.3u to=1.5u
meas tran vpin_v     avg v(VPIN)   from=1.3u to=1.5u
meas tran idd_ua     avg i(Vdd)    from=1.3u to=1.5u

* disabled, 2.3 to 2.5 us
meas tran off_cp_na  avg i(Vm_cp)  from=2.3u to=2.5u
meas tran off_div_na avg i(Vm_div) from=2.3u to=2.5u
meas tran off_idd_na avg i(Vdd)    from=2.3u to=2.5u

* start-up: time for IB_CP, IB_DIV and VPIN to reach 98 % of the settled value
let cp_th  = 0.98*ib_cp_ua
let div_th = 0.98*ib_div_ua
let vp_th  = 0.98*vpin_v
meas tran t_cp_pu   when i(Vm_cp)=$&cp_th   cross=1
meas tran t_div_pu  when i(Vm_div)=$&div_th cross=1
meas tran t_vpin_pu when v(VPIN)=$&vp_th    cross=1
meas tran t_cp_en   when i(Vm_cp)=$&cp_th   td=2.5u cross=1
meas tran t_div_en  when i(Vm_div)=$&div_th td=2.5u cross=1

meas tran v_rf       avg v(Xbias.RF)    from=1.3u to=1.5u

let ib_cp  = 1e6*ib_cp_ua
let ib_ugb = 1e6*ib_ugb_ua
let ib_div = 1e6*ib_div_ua
let ib_c2c = 1e6*ib_c2c_ua
let ib_amp = 1e6*ib_amp_ua
let ib_vco = 1e6*ib_vco_ua
let idd    = -1e6*idd_ua
let off_cp  = 1e9*off_cp_na
let off_div = 1e9*off_div_na
let off_idd = -1e9*off_idd_na
let startup_pu = 1e9*max(max(t_cp_pu, t_div_pu), t_vpin_pu)
let startup_en = 1e9*(max(t_cp_en, t_div_en) - 2.5e-6)
echo "ib_cp_ua = $&ib_cp"
echo "ib_ugb_ua = $&ib_ugb"
echo "ib_div_ua = $&ib_div"
echo "ib_c2c_ua = $&ib_c2c"
echo "ib_amp_ua = $&ib_amp"
echo "ib_vco_ua = $&ib_vco"
echo "vpin_v = $&vpin_v"
echo "v_rref_v = $&v_rf"
echo "idd_ua = $&idd"
echo "off_ib_cp_na = $&off_cp"
echo "off_ib_div_na = $&off_div"
echo "off_idd_na = $&off_idd"
echo "startup_powerup_ns = $&startup_pu"
echo "startup_enable_ns = $&startup_en"
.endc
.end
