* ==============================================================================
* cml2cmos.sp : behavioural CML to CMOS converter
* ==============================================================================

.subckt cml2cmos VDD VSS INP INN IB OUTP OUTN
Rib    IB VSS 10k

Bdiff  in_diff VSS V = v(INP) - v(INN)
Ain    [in_diff] [sense] sense
.model sense adc_bridge(in_low=-1m in_high=1m)
Aout   [sense ~sense] [outp_level outn_level] rails
.model rails dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
Rp     outp_level OUTP 100
Rn     outn_level OUTN 100
.ends cml2cmos
