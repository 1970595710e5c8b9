* ==============================================================================
* pitquad.sp : quadrature clock PLL, top level
* ==============================================================================

.subckt pitquad VDD VSS REF BYP EN PUMP_EN PIN SEL STOP B3 B2 B1 B0 A2 A1 A0 FB OK OIP OIN OQP OQN UP DN

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xbias   VDD VSS EN ib_cp ib_ugb ib_div ib_c2c ib_amp ib_vco vpin  bias

* ------------------------------------------------------------------------------
* Phase detector, pump and filter
* ------------------------------------------------------------------------------
Xpfd    VDD VSS REF FB UP upb DN dnb                                pfd
Xcp     VDD VSS UP upb DN dnb PUMP_EN PIN vpin ib_cp ib_ugb vctrl   cp
Xlpf    vctrl VSS                                                   lpf

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
Xvco    VDD VSS vctrl B3 B2 B1 B0 A2 A1 A0 EN ib_vco ckp ckn        vco
Xamp    VDD VSS ckp ckn ib_amp OK                                   ampdet

* ------------------------------------------------------------------------------
* Dividers
* ------------------------------------------------------------------------------
Xdiv2   VDD VSS ckp ckn ib_div ip in qp qn                          div2
Xc2c_i  VDD VSS ip in ib_c2c clk_ip clk_in                          cml2cmos
Xc2c_q  VDD VSS qp qn ib_c2c clk_qp clk_qn                          cml2cmos
Xdiv16  VDD VSS clk_ip FB                                           tspc_div16
* dummies, so every converter output carries the divider's clock input
Xdum_in VDD VSS clk_in                                              tspc_dummy
Xdum_qp VDD VSS clk_qp                                              tspc_dummy
Xdum_qn VDD VSS clk_qn                                              tspc_dummy

* ------------------------------------------------------------------------------
* Bypass switch and output buffers
* ------------------------------------------------------------------------------
Xsw     VDD VSS clk_ip clk_in clk_qp clk_qn BYP SEL STOP sw_ip sw_in sw_qp sw_qn  clksw
Xbuf_ip VDD VSS sw_ip OIP                                           outbuf
Xbuf_in VDD VSS sw_in OIN                                           outbuf
Xbuf_qp VDD VSS sw_qp OQP                                           outbuf
Xbuf_qn VDD VSS sw_qn OQN                                           outbuf

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_ckp     ckp    VSS  15f
Cw_ckn     ckn    VSS  15f
Cw_vctrl   vctrl  VSS  20f
Cw_ip      ip     VSS  5f
Cw_in      in     VSS  5f
Cw_qp      qp     VSS  5f
Cw_qn      qn     VSS  5f
Cw_clk_ip  clk_ip VSS  8f
Cw_clk_in  clk_in VSS  8f
Cw_clk_qp  clk_qp VSS  8f
Cw_clk_qn  clk_qn VSS  8f
Cw_fb      FB     VSS  10f
Cw_up      UP     VSS  5f
Cw_upb     upb    VSS  5f
Cw_dn      DN     VSS  5f
Cw_dnb     dnb    VSS  5f
Cw_sw_ip   sw_ip  VSS  5f
Cw_sw_in   sw_in  VSS  5f
Cw_sw_qp   sw_qp  VSS  5f
Cw_sw_qn   sw_qn  VSS  5f
.ends pitquad
