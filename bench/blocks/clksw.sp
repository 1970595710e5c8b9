clksw design deck: handover PLL -> bypass -> PLL through four output buffers
* ==============================================================================
* clksw.sp : bypass switch and output buffers, handover testbench
* ==============================================================================
.options method=trap
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/clksw.sp
.include $ROOT/spice/outbuf.sp

.param tck=625p tedge=50p tbyp=3.217n

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
VSW   vdd_sw   0  {vdd}
VBUF  vdd_buf  0  {vdd}

* ------------------------------------------------------------------------------
* quadrature clocks, Q 156 ps after I, through 100 ohm
* ------------------------------------------------------------------------------
VIP  sip  0  pulse(0 {vdd} {0.5*tck-tedge} {tedge} {tedge} {tck/2-tedge} {tck})
VIN  sin  0  pulse(0 {vdd} {1.0*tck-tedge} {tedge} {tedge} {tck/2-tedge} {tck})
VQP  sqp  0  pulse(0 {vdd} {0.75*tck-tedge} {tedge} {tedge} {tck/2-tedge} {tck})
VQN  sqn  0  pulse(0 {vdd} {1.25*tck-tedge} {tedge} {tedge} {tck/2-tedge} {tck})
RIP  sip  ip  100
RIN  sin  in  100
RQP  sqp  qp  100
RQN  sqn  qn  100

* bypass clock, 100 MHz, phase unrelated to the PLL clocks
VBYP sbyp 0  pulse(0 {vdd} {tbyp} {tedge} {tedge} {5n-tedge} 10n)
RBYP sbyp byp 100

* select: bypass from 20 ns to 60 ns
VSEL ssel 0  pulse(0 {vdd} 20n 100p 100p 40n 200n)
RSEL ssel sel 100

* ------------------------------------------------------------------------------
* switch, buffers, 200 fF lines
* ------------------------------------------------------------------------------
XSW  vdd_sw 0 ip in qp qn byp sel oip oin oqp oqn clksw

XBIP vdd_buf 0 oip yip outbuf
XBIN vdd_buf 0 oin yin outbuf
XBQP vdd_buf 0 oqp yqp outbuf
XBQN vdd_buf 0 oqn yqn outbuf
XCIP yip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN yin 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCQP yqp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCQN yqn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* The switch has no reset, so the bench starts from the settled PLL state that
* a long time at SEL = 0 leaves behind.
.ic v(xsw.xs1_ip.a_466_413#)=0 v(xsw.xs1_ip.a_634_159#)=vdd v(xsw.xs1_ip.a_891_413#)=vdd v(xsw.xs1_ip.a_1059_315#)=0
.ic v(xsw.xs2_ip.a_466_413#)=0 v(xsw.xs2_ip.a_634_159#)=vdd v(xsw.xs2_ip.a_891_413#)=vdd v(xsw.xs2_ip.a_1059_315#)=0
.ic v(xsw.s1_ip)=vdd v(xsw.s2_ip)=vdd v(xsw.m_ip)=vdd v(xsw.mb_ip)=0 v(xsw.en_ip)=vdd
.ic v(xsw.xs1_in.a_466_413#)=0 v(xsw.xs1_in.a_634_159#)=vdd v(xsw.xs1_in.a_891_413#)=vdd v(xsw.xs1_in.a_1059_315#)=0
.ic v(xsw.xs2_in.a_466_413#)=0 v(xsw.xs2_in.a_634_159#)=vdd v(xsw.xs2_in.a_891_413#)=vdd v(xsw.xs2_in.a_1059_315#)=0
.ic v(xsw.s1_in)=vdd v(xsw.s2_in)=vdd v(xsw.m_in)=vdd v(xsw.mb_in)=0 v(xsw.en_in)=vdd
.ic v(xsw.xs1_qp.a_466_413#)=0 v(xsw.xs1_qp.a_634_159#)=vdd v(xsw.xs1_qp.a_891_413#)=vdd v(xsw.xs1_qp.a_1059_315#)=0
.ic v(xsw.xs2_qp.a_466_413#)=0 v(xsw.xs2_qp.a_634_159#)=vdd v(xsw.xs2_qp.a_891_413#)=vdd v(xsw.xs2_qp.a_1059_315#)=0
.ic v(xsw.s1_qp)=vdd v(xsw.s2_qp)=vdd v(xsw.m_qp)=vdd v(xsw.mb_qp)=0 v(xsw.en_qp)=vdd
.ic v(xsw.xs1_qn.a_466_413#)=0 v(xsw.xs1_qn.a_634_159#)=vdd v(xsw.xs1_qn.a_891_413#)=vdd v(xsw.xs1_qn.a_1059_315#)=0
.ic v(xsw.xs2_qn.a_466_413#)=0 v(xsw.xs2_qn.a_634_159#)=vdd v(xsw.xs2_qn.a_891_413#)=vdd v(xsw.xs2_qn.a_1059_315#)=0
.ic v(xsw.s1_qn)=vdd v(xsw.s2_qn)=vdd v(xsw.m_qn)=vdd v(xsw.mb_qn)=0 v(xsw.en_qn)=vdd
.ic v(xsw.xs1_bp.a_466_413#)=vdd v(xsw.xs1_bp.a_634_159#)=0 v(xsw.xs1_bp.a_891_413#)=0 v(xsw.xs1_bp.a_1059_315#)=vdd
.ic v(xsw.xs2_bp.a_466_413#)=vdd v(xsw.xs2_bp.a_634_159#)=0 v(xsw.xs2_bp.a_891_413#)=0 v(xsw.xs2_bp.a_1059_315#)=vdd
.ic v(xsw.s1_bp)=0 v(xsw.s2_bp)=0 v(xsw.m_bp)=0 v(xsw.mb_bp)=vdd v(xsw.en_bp)=0
.ic v(xsw.xs1_bn.a_466_413#)=vdd v(xsw.xs1_bn.a_634_159#)=0 v(xsw.xs1_bn.a_891_413#)=0 v(xsw.xs1_bn.a_1059_315#)=vdd
.ic v(xsw.xs2_bn.a_466_413#)=vdd v(xsw.xs2_bn.a_634_159#)=0 v(xsw.xs2_bn.a_891_413#)=0 v(xsw.xs2_bn.a_1059_315#)=vdd
.ic v(xsw.s1_bn)=0 v(xsw.s2_bn)=0 v(xsw.m_bn)=0 v(xsw.mb_bn)=vdd v(xsw.en_bn)=0

.tran 5p 95n
.options maxstep=10p

* ------------------------------------------------------------------------------
* PLL mode figures, after 10 ns
* ------------------------------------------------------------------------------
* The sources cross mid-rail rising at 10.2875 ns (IP), 10.4438 ns (QP),
* 10.6 ns (IN) and 10.7563 ns (QN). Delays are from source to buffered line.
.meas tran tpd_i   trig at=10.2875n  targ v(yip) val={vdd/2} rise=1 td=10.2875n
.meas tran tpd_q   trig at=10.4438n  targ v(yqp) val={vdd/2} rise=1 td=10.4438n
.meas tran tpd_in  trig at=10.6n     targ v(yin) val={vdd/2} rise=1 td=10.6n
.meas tran tpd_qn  trig at=10.7563n  targ v(yqn) val={vdd/2} rise=1 td=10.7563n
.meas tran tiq_out trig v(yip) val={vdd/2} rise=1 td=11n targ v(yqp) val={vdd/2} rise=1 td=11n

* bypass: Q lines held low
.meas tran yqp_byp_max max v(yqp) from=35n to=58n
.meas tran yqn_byp_max max v(yqn) from=35n to=58n

.control
run
let psw  = -i(VSW)  * v(vdd_sw)  * 1e3
let pbuf = -i(VBUF) * v(vdd_buf) * 1e3
meas tran p_sw_pll_mw  avg psw  from=10n to=18n
meas tran p_buf_pll_mw avg pbuf from=10n to=18n
meas tran p_sw_byp_mw  avg psw  from=45n to=55n
meas tran p_buf_byp_mw avg pbuf from=45n to=55n
let p_pll_mw = p_sw_pll_mw + p_buf_pll_mw
print p_pll_mw
* shortest phases: bench/blocks/clksw_phases.py RUNDIR reads this file
wrdata clksw_wave.txt v(yip) v(yin) v(yqp) v(yqn) v(sel)
.endc
.end
