clksw stopped deck: handover to bypass with the PLL clocks at rest
* ==============================================================================
* clksw_stopped.sp : bypass handover with stopped PLL clocks
* ==============================================================================
.options method=trap
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/clksw.sp
.include $ROOT/spice/outbuf.sp

.param tck=625p tedge=50p tbyp=3.217n npulse=40

* ------------------------------------------------------------------------------
* supplies and static levels
* ------------------------------------------------------------------------------
VSW   vdd_sw   0  {vdd}
VBUF  vdd_buf  0  {vdd}
VHI   shigh    0  {vdd}

* ------------------------------------------------------------------------------
* PLL clocks that stop after 40 periods, about 25.3 ns
* ------------------------------------------------------------------------------
* Case a rests with IP and QP high, case b with IP and QP low. A source that
* must rest high is written as low pulses from a high initial value. The clocks
* run long enough for the bypass side to flush its power-up state (two BYP
* periods) and the PLL side to come up.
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

* bypass clock, 100 MHz
VBYP sbyp 0  pulse(0 {vdd} {tbyp} {tedge} {tedge} {5n-tedge} 10n)
RBYA sbyp bypa 100
RBYB sbyp bypb 100
RBYC sbyp bypc 100
RBYD sbyp bypd 100

* STOP and SEL rise together at 30 ns, after the clocks have stopped
VSTOP sstop 0 pwl(0 0 30n 0 30.1n {vdd})
RSTA  sstop stopa 100
RSTB  sstop stopb 100
RSLA  sstop sela  100
RSLB  sstop selb  100

* ------------------------------------------------------------------------------
* cases a and b: PLL side running, then clocks at rest
* ------------------------------------------------------------------------------
XSWA vdd_sw 0 ipa ina qpa qna bypa sela stopa oipa oina oqpa oqna clksw
XSWB vdd_sw 0 ipb inb qpb qnb bypb selb stopb oipb oinb oqpb oqnb clksw

* ------------------------------------------------------------------------------
* cases c and d: power-up with STOP and SEL high and no PLL clock
* ------------------------------------------------------------------------------
XSWC vdd_sw 0 shigh 0 shigh 0 bypc shigh shigh oipc oinc oqpc oqnc clksw
XSWD vdd_sw 0 0 shigh 0 shigh bypd shigh shigh oipd oind oqpd oqnd clksw

* ------------------------------------------------------------------------------
* buffers and 200 fF lines
* ------------------------------------------------------------------------------
XBIPA vdd_buf 0 oipa yipa outbuf
XBINA vdd_buf 0 oina yina outbuf
XBQPA vdd_buf 0 oqpa yqpa outbuf
XBQNA vdd_buf 0 oqna yqna outbuf
XBIPB vdd_buf 0 oipb yipb outbuf
XBINB vdd_buf 0 oinb yinb outbuf
XBQPB vdd_buf 0 oqpb yqpb outbuf
XBQNB vdd_buf 0 oqnb yqnb outbuf
XBIPC vdd_buf 0 oipc yipc outbuf
XBINC vdd_buf 0 oinc yinc outbuf
XBQPC vdd_buf 0 oqpc yqpc outbuf
XBQNC vdd_buf 0 oqnc yqnc outbuf
XBIPD vdd_buf 0 oipd yipd outbuf
XBIND vdd_buf 0 oind yind outbuf
XBQPD vdd_buf 0 oqpd yqpd outbuf
XBQND vdd_buf 0 oqnd yqnd outbuf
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

.tran 5p 80n
.options maxstep=10p

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------
* PLL side up before the clocks stop, and the level each case rests at
.meas tran t_pll_up_a when v(yqpa)={vdd/2} rise=1
.meas tran t_pll_up_b when v(yqpb)={vdd/2} rise=1
.meas tran yip_rest_a find v(yipa) at=29.9n
.meas tran yqp_rest_a find v(yqpa) at=29.9n
.meas tran yip_rest_b find v(yipb) at=29.9n
.meas tran yqn_rest_b find v(yqnb) at=29.9n

* power-up cases, first bypass edge from time 0
.meas tran t_powerup_byp_c when v(yipc)={vdd/2} rise=1
.meas tran t_powerup_byp_d when v(yipd)={vdd/2} rise=1

* Q lines stay low once STOP has cleared them
.meas tran yq_max_a max par('max(v(yqpa),v(yqna))') from=31n to=80n
.meas tran yq_max_b max par('max(v(yqpb),v(yqnb))') from=31n to=80n
.meas tran yq_max_c max par('max(v(yqpc),v(yqnc))') from=1n  to=80n
.meas tran yq_max_d max par('max(v(yqpd),v(yqnd))') from=1n  to=80n

.control
run
let half = mean(v(vdd_sw)) / 2

* STOP crosses mid-rail at 30.05 ns
meas tran t_byp_a when v(yipa)=$&half rise=1 td=30.05n
meas tran t_byp_b when v(yipb)=$&half rise=1 td=30.05n
let stop_to_byp_a_ns = (t_byp_a - 30.05e-9) * 1e9
let stop_to_byp_b_ns = (t_byp_b - 30.05e-9) * 1e9
print stop_to_byp_a_ns stop_to_byp_b_ns

* shortest phases from the first rising edge after STOP (cases a, b) or
* after 1 ns (cases c, d) to the end
compose t_begin values 30.1e-9 30.1e-9 30.1e-9 30.1e-9 1e-9 1e-9 1e-9 1e-9
let n = 0
foreach line yipa yina yipb yinb yipc yinc yipd yind
  let t_look = t_begin[n]
  let n = n + 1
  meas tran t_first when v($line)=$&half rise=1 td=$&t_look
  let t_from = t_first - 100e-12
  let high_min = 1
  let low_min = 1
  let k = 1
  while k <= 3
    meas tran t_rise when v($line)=$&half rise=$&k td=$&t_from
    meas tran t_fall when v($line)=$&half fall=$&k td=$&t_from
    let kn = k + 1
    meas tran t_next when v($line)=$&half rise=$&kn td=$&t_from
    let high = t_fall - t_rise
    let low = t_next - t_fall
    if high < high_min
      let high_min = high
    end
    if low < low_min
      let low_min = low
    end
    let k = k + 1
  end
  let {$line}_byp_min_high_ns = high_min * 1e9
  let {$line}_byp_min_low_ns = low_min * 1e9
  print {$line}_byp_min_high_ns {$line}_byp_min_low_ns
end
.endc
.end
