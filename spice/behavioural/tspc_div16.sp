* ==============================================================================
* tspc_div16.sp : behavioural divide-by-16
* ==============================================================================

.subckt tspc_div16 VDD VSS CK FB
Ack    [CK] [clock] sense
.model sense adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01})
Adiv   clock divided by16
.model by16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=100p fall_delay=100p)
Aout   [divided] [fb_level] rails
.model rails dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
Rfb    fb_level FB 100
.ends tspc_div16
