* ==============================================================================
* vco.sp : behavioural LC VCO, band and control voltage to frequency
* ==============================================================================

.subckt vco VDD VSS VCTRL B3 B2 B1 B0 A2 A1 A0 EN IB OUTP OUTN
.param f_top=3.45 f_step=0.0333 kvco=0.2 v_mid=0.9 swing=0.5 v_cm=1.0

* band code and frequency in GHz
Bfreq  fghz VSS V = {f_top} - {f_step}*(8*u(v(B3)-{vdd/2}) + 4*u(v(B2)-{vdd/2}) + 2*u(v(B1)-{vdd/2}) + u(v(B0)-{vdd/2})) + {kvco}*(v(VCTRL)-{v_mid})
Rload  fghz VSS 1meg

* oscillator
Aosc   fghz phase oscillator
.model oscillator d_osc(cntl_array=[0.5 10] freq_array=[0.5e9 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
Aen    [EN] [enable] enable_in
.model enable_in adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01})
Agate  [phase enable] run and_gate
.model and_gate d_and(rise_delay=1e-12 fall_delay=1e-12)

* tank-like differential output
Aout   [run ~run] [outp_square outn_square] tank_levels
.model tank_levels dac_bridge(out_low={v_cm-swing} out_high={v_cm+swing} t_rise=40p t_fall=40p)
Rp     outp_square OUTP 50
Rn     outn_square OUTN 50

* load on the tail reference input, near the transistor input's level
Rib    IB VSS 12k

* varactor share of C2
Cvar   VCTRL VSS 0.7p
.ends vco
