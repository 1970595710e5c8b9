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

* select: bypass from 30 ns to 70 ns
VSEL ssel 0  pulse(0 {vdd} 30n 100p 100p 40n 200n)
RSEL ssel sel 100

* stop: clears the PLL side for the first 2 ns in place of a reset
VSTOP sstop 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
RSTOP sstop stop 100

* ------------------------------------------------------------------------------
* switch, buffers, 200 fF lines
* ------------------------------------------------------------------------------
XSW  vdd_sw 0 ip in qp qn byp sel stop oip oin oqp oqn clksw

XBIP vdd_buf 0 oip yip outbuf
XBIN vdd_buf 0 oin yin outbuf
XBQP vdd_buf 0 oqp yqp outbuf
XBQN vdd_buf 0 oqn yqn outbuf
XCIP yip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN yin 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCQP yqp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCQN yqn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.tran 5p 105n
.options maxstep=10p

* ------------------------------------------------------------------------------
* PLL mode figures, after 20 ns
* ------------------------------------------------------------------------------
* The sources cross mid-rail rising at 20.2875 ns (IP), 20.4438 ns (QP),
* 20.6 ns (IN) and 20.7563 ns (QN). Delays are from source to buffered line.
.meas tran tpd_i   trig at=20.2875n  targ v(yip) val={vdd/2} rise=1 td=20.2875n
.meas tran tpd_q   trig at=20.4438n  targ v(yqp) val={vdd/2} rise=1 td=20.4438n
.meas tran tpd_in  trig at=20.6n     targ v(yin) val={vdd/2} rise=1 td=20.6n
.meas tran tpd_qn  trig at=20.7563n  targ v(yqn) val={vdd/2} rise=1 td=20.7563n
.meas tran tiq_out trig v(yip) val={vdd/2} rise=1 td=21n targ v(yqp) val={vdd/2} rise=1 td=21n

* PLL side up after power-up, first buffered QP edge (QP never carries BYP)
.meas tran t_pll_up when v(yqp)={vdd/2} rise=1

* bypass: Q lines held low
.meas tran yqp_byp_max max v(yqp) from=45n to=68n
.meas tran yqn_byp_max max v(yqn) from=45n to=68n

.control
run
let psw  = -i(VSW)  * v(vdd_sw)  * 1e3
let pbuf = -i(VBUF) * v(vdd_buf) * 1e3
meas tran p_sw_pll_mw  avg psw  from=20n to=28n
meas tran p_buf_pll_mw avg pbuf from=20n to=28n
meas tran p_sw_byp_mw  avg psw  from=55n to=65n
meas tran p_buf_byp_mw avg pbuf from=55n to=65n
let p_pll_mw = p_sw_pll_mw + p_buf_pll_mw
print p_pll_mw
* shortest phases: bench/blocks/clksw_phases.py RUNDIR reads this file
wrdata clksw_wave.txt v(yip) v(yin) v(yqp) v(yqn) v(sel)
.endc
.end
