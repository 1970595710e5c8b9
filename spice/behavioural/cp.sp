* ==============================================================================
* cp.sp : behavioural charge pump
* ==============================================================================

.subckt cp VDD VSS UP UPB DN DNB EN PIN VPIN IB IB_UGB VCTRL
.param icp=200u g_pin=1m
Rib    IB     VSS 10k
Rugb   IB_UGB VSS 10k

* pump and pin
Bpump  VSS VCTRL I = {icp}*0.5*(1+tanh(20*(v(EN)-{vdd/2})))*0.5*(1-tanh(20*(v(PIN)-{vdd/2})))
+                    *0.5*(tanh(20*(v(UP)-{vdd/2})) - tanh(20*(v(DN)-{vdd/2})))
Bpin   VSS VCTRL I = {g_pin}*0.5*(1+tanh(20*(v(PIN)-{vdd/2})))*(v(VPIN)-v(VCTRL))
.ends cp
