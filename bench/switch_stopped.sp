switch bench: handover to bypass with the PLL clocks at rest
* ==============================================================================
* switch_stopped.sp : bypass handover with stopped PLL clocks
* ==============================================================================
.options method=trap

.param tck=625p tedge=50p npulse=40

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
VDD   vdd   0  {vdd}

* ------------------------------------------------------------------------------
* PLL clocks that stop after 40 periods
* ------------------------------------------------------------------------------
* Case a comes to rest with IP and QP high, case b with them low.
VIPA sipa 0  pulse({vdd} 0 {1.0*tck-tedge}  {tedge} {tedge} {tck/2-tedge} {tck} {npulse})
VINA sina 0  pulse(0 {vdd} {1.0*tck-tedge}  {tedge} {tedge} {tck/2-tedge} {tck} {npulse})
VQPA sqpa 0  pulse({vdd} 0 {1.25*tck-tedge} {tedge} {tedge} {tck/2-tedge} {tck} {npulse})
VQNA sqna 0  pulse(0 {vdd} {1.25*tck-tedge} {tedge} {tedge} {tck/2-tedge} {tck} {npulse})
VIPB sipb 0  pulse(0 {vdd} {0.5*tck-tedge}  {tedge} {tedge} {tck/2-tedge} {tck} {npulse})
VINB sinb 0  pulse({vdd} 0 {0.5*tck-tedge}  {tedge} {tedge} {tck/2-tedge} {tck} {npulse})
VQPB sqpb 0  pulse(0 {vdd} {0.75*tck-tedge} {tedge} {tedge} {tck/2-tedge} {tck} {npulse})
VQNB sqnb 0  pulse({vdd} 0 {0.75*tck-tedge} {tedge} {tedge} {tck/2-tedge} {tck} {npulse})
RIPA sipa ipa 100
RINA sina ina 100
RQPA sqpa qpa 100
RQNA sqna qna 100
RIPB sipb ipb 100
RINB sinb inb 100
RQPB sqpb qpb 100
RQNB sqnb qnb 100

* bypass clock
VBYP sbyp 0  pulse(0 {vdd} 3.217n {tedge} {tedge} {5n-tedge} 10n)
RBYA sbyp bypa 100
RBYB sbyp bypb 100
RBYC sbyp bypc 100
RBYD sbyp bypd 100

* STOP and SEL at 30 ns, once the clocks are at rest
VSTOP sstop 0 pwl(0 0 30n 0 30.1n {vdd})
RSTA  sstop stopa 100
RSTB  sstop stopb 100
RSLA  sstop sela  100
RSLB  sstop selb  100

* ------------------------------------------------------------------------------
* switches, buffers and 200 fF lines
* ------------------------------------------------------------------------------
XSWA vdd 0 ipa ina qpa qna bypa sela stopa oipa oina oqpa oqna clksw
XSWB vdd 0 ipb inb qpb qnb bypb selb stopb oipb oinb oqpb oqnb clksw

* cases c and d: power-up with STOP and SEL high and no PLL clock, I high or low
XSWC vdd 0 vdd 0 vdd 0 bypc vdd vdd oipc oinc oqpc oqnc clksw
XSWD vdd 0 0 vdd 0 vdd bypd vdd vdd oipd oind oqpd oqnd clksw

XBIPA vdd 0 oipa yipa outbuf
XBINA vdd 0 oina yina outbuf
XBQPA vdd 0 oqpa yqpa outbuf
XBQNA vdd 0 oqna yqna outbuf
XBIPB vdd 0 oipb yipb outbuf
XBINB vdd 0 oinb yinb outbuf
XBQPB vdd 0 oqpb yqpb outbuf
XBQNB vdd 0 oqnb yqnb outbuf
XBIPC vdd 0 oipc yipc outbuf
XBINC vdd 0 oinc yinc outbuf
XBQPC vdd 0 oqpc yqpc outbuf
XBQNC vdd 0 oqnc yqnc outbuf
XBIPD vdd 0 oipd yipd outbuf
XBIND vdd 0 oind yind outbuf
XBQPD vdd 0 oqpd yqpd outbuf
XBQND vdd 0 oqnd yqnd outbuf

XCIPA yipa 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCINA yina 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCQPA yqpa 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCQNA yqna 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIPB yipb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCINB yinb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCQPB yqpb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCQNB yqnb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIPC yipc 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCINC yinc 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCQPC yqpc 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCQNC yqnc 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIPD yipd 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIND yind 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCQPD yqpd 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCQND yqnd 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.tran 5p 70n 0 10p

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------
.control
run
let half = v(vdd)[0] / 2

* The run counts only once the PLL side was up and the lines came to rest at
* the level of their case. STOP crosses mid-rail at 30.05 ns.
meas tran pll_up_a when v(yqpa)=$&half rise=1
meas tran pll_up_b when v(yqpb)=$&half rise=1
meas tran rest_ip_a find v(ipa) at=29.9n
meas tran rest_ip_b find v(ipb) at=29.9n
meas tran byp_a when v(yipa)=$&half rise=1 td=30.05n
meas tran byp_b when v(yipb)=$&half rise=1 td=30.05n
meas tran fall_a when v(yipa)=$&half fall=1 td=$&byp_a
meas tran fall_b when v(yipb)=$&half fall=1 td=$&byp_b
meas tran next_a when v(yipa)=$&half rise=1 td=$&fall_a
meas tran next_b when v(yipb)=$&half rise=1 td=$&fall_b
meas tran q_high_a max v(yqpa) from=31n to=70n
meas tran q_high_b max v(yqpb) from=31n to=70n
meas tran qn_high_a max v(yqna) from=31n to=70n
meas tran qn_high_b max v(yqnb) from=31n to=70n
meas tran byp_c when v(yipc)=$&half rise=1
meas tran byp_d when v(yipd)=$&half rise=1
meas tran fall_c when v(yipc)=$&half fall=1 td=$&byp_c
meas tran fall_d when v(yipd)=$&half fall=1 td=$&byp_d
meas tran q_high_c max v(yqpc) from=1n to=70n
meas tran q_high_d max v(yqpd) from=1n to=70n
meas tran qn_high_c max v(yqnc) from=1n to=70n
meas tran qn_high_d max v(yqnd) from=1n to=70n

if rest_ip_a < half or rest_ip_b > half or pll_up_a > 25e-9 or pll_up_b > 25e-9
  echo switch bench: the PLL side was not up before its clocks stopped, or they did not rest at the levels of their cases
  quit 1
end
let delay_a = (byp_a - 30.05e-9) * 1e9
let delay_b = (byp_b - 30.05e-9) * 1e9
let high_a = (fall_a - byp_a) * 1e9
let high_b = (fall_b - byp_b) * 1e9
let low_a = (next_a - fall_a) * 1e9
let low_b = (next_b - fall_b) * 1e9
let delay_c = byp_c * 1e9
let delay_d = byp_d * 1e9
let high_c = (fall_c - byp_c) * 1e9
let high_d = (fall_d - byp_d) * 1e9
echo stop_to_bypass_ns = $&delay_a
echo stop_to_bypass_ns = $&delay_b
echo stop_to_bypass_ns = $&delay_c
echo stop_to_bypass_ns = $&delay_d
echo bypass_high_ns = $&high_a
echo bypass_high_ns = $&high_b
echo bypass_high_ns = $&high_c
echo bypass_high_ns = $&high_d
echo bypass_low_ns = $&low_a
echo bypass_low_ns = $&low_b
echo q_line_max_v = $&q_high_a
echo q_line_max_v = $&q_high_b
echo q_line_max_v = $&qn_high_a
echo q_line_max_v = $&qn_high_b
echo q_line_max_v = $&q_high_c
echo q_line_max_v = $&q_high_d
echo q_line_max_v = $&qn_high_c
echo q_line_max_v = $&qn_high_d
.endc
.end
