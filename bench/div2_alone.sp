div2 alone: divide ratio and I-to-Q phase at 3.2 GHz
* ==============================================================================
* div2_alone.sp : divide-by-2 alone at 3.2 GHz
* ==============================================================================
.options method=trap

.param fclk=3.2e9

* ------------------------------------------------------------------------------
* supplies, bias and clocks
* ------------------------------------------------------------------------------
VDD      vdd     0  {vdd}
Ibias    vdd     ib  100u

* tank stand-in: 0.8 V differential peak around 0.9 V, 15 ohm per side
Vckp     tankp   0  sin(0.9 0.4 {fclk} 0 0 0)
Vckn     tankn   0  sin(0.9 0.4 {fclk} 0 0 180)
Rckp     tankp   ckp  15
Rckn     tankn   ckn  15

* start kick on I, so every corner starts from the same state
Ikick    ip      in   pulse(0 50u 0.1n 50p 50p 0.3n 1)

* ------------------------------------------------------------------------------
* divider and its loads
* ------------------------------------------------------------------------------
Xdut     vdd 0 ckp ckn ib ip in qp qn  div2
Cip      ip      0  20f
Cin      in      0  20f
Cqp      qp      0  20f
Cqn      qn      0  20f

.tran 5p 12n 0 5p

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------
* Eight output periods are timed after 6 ns of settling. Q is taken at its
* first rising crossing after the one of I that starts the count.
.control
run
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
meas tran i_first when vi=0 rise=1 td=6n
meas tran i_last when vi=0 rise=9 td=6n
meas tran q_next when vq=0 rise=1 td=$&i_first
meas tran i_swing max vi from=6n to=12n
let period = (i_last - i_first) / 8
let div_ratio = period * 3.2e9
let iq_phase_deg = (q_next - i_first) / period * 360
echo "div_ratio = $&div_ratio"
echo "iq_phase_deg = $&iq_phase_deg"
echo "out_swing_v = $&i_swing"
.endc

.end
