* ==============================================================================
* div2.sp : behavioural quadrature divide-by-2
* ==============================================================================

.subckt div2 VDD VSS CKP CKN IB IP IN QP QN
.param v_high=1.65 v_low=1.15

Rib    IB VSS 10k

* clock sense
Bdiff  ck_diff VSS V = v(CKP) - v(CKN)
Ack    [ck_diff] [ck] sense
.model sense adc_bridge(in_low=-1m in_high=1m)

* I on rising, Q on falling
Aff_i  q_state_n ck null null i_state i_state_n toggle
Aff_q  i_state ~ck null null q_state q_state_n toggle
.model toggle d_dff(clk_delay=20p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)

* CML outputs
Aout   [i_state i_state_n q_state q_state_n] [ip_level in_level qp_level qn_level] cml_levels
.model cml_levels dac_bridge(out_low={v_low} out_high={v_high} t_rise=50p t_fall=50p)
Rip    ip_level IP 100
Rin    in_level IN 100
Rqp    qp_level QP 100
Rqn    qn_level QN 100
.ends div2
