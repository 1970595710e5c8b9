* ==============================================================================
* clksw.sp : behavioural clock switch, not glitch-free
* ==============================================================================

.subckt clksw VDD VSS IP IN QP QN BYP SEL STOP OIP OIN OQP OQN
Boip   oip_level VSS V = v(IP)*0.5*(1-tanh(20*(v(SEL)-{vdd/2}))) + v(BYP)*0.5*(1+tanh(20*(v(SEL)-{vdd/2})))
Boin   oin_level VSS V = v(IN)*0.5*(1-tanh(20*(v(SEL)-{vdd/2}))) + ({vdd}-v(BYP))*0.5*(1+tanh(20*(v(SEL)-{vdd/2})))
Boqp   oqp_level VSS V = v(QP)*0.5*(1-tanh(20*(v(SEL)-{vdd/2})))
Boqn   oqn_level VSS V = v(QN)*0.5*(1-tanh(20*(v(SEL)-{vdd/2})))
Roip   oip_level OIP 100
Roin   oin_level OIN 100
Roqp   oqp_level OQP 100
Roqn   oqn_level OQN 100
.ends clksw
