* ==============================================================================
* pfd.sp : behavioural tri-state PFD with reset delay
* ==============================================================================

.subckt pfd VDD VSS REF FB UP UPB DN DNB
Ain    [REF FB] [ref_clock fb_clock] sense
.model sense adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01})
Ahigh  one high
.model high d_pullup

* flip-flops and reset
Aff_up one ref_clock null reset up_state up_state_n flop
Aff_dn one fb_clock  null reset dn_state dn_state_n flop
.model flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=20p fall_delay=20p)
Areset [up_state dn_state] reset reset_and
.model reset_and d_and(rise_delay=250p fall_delay=50p)

Aout   [up_state up_state_n dn_state dn_state_n] [up_level upb_level dn_level dnb_level] rails
.model rails dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
Rup    up_level  UP  100
Rupb   upb_level UPB 100
Rdn    dn_level  DN  100
Rdnb   dnb_level DNB 100
.ends pfd
