div2 design deck
* ==============================================================================
* div2.sp : SCL divide-by-2 with its two CML-to-CMOS converters
* ==============================================================================

.include $ROOT/spice/scl_latch.sp
.include $ROOT/spice/div2.sp
.include $ROOT/spice/cml2cmos.sp
.include $ROOT/spice/tspc_div16.sp
.include $ROOT/spice/tspc_dummy.sp
.include $ROOT/spice/clksw.sp
.include $ROOT/spice/outbuf.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options method=trap

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------

Vdiv     VDDDIV  0  {vdd}
Vconvi   VDDCI   0  {vdd}
Vconvq   VDDCQ   0  {vdd}
Vbias    VDDB    0  {vdd}
Vload    VDDL    0  {vdd}

Ibdiv    VDDB    IBDIV  100u
Ibconvi  VDDB    IBCI   20u
Ibconvq  VDDB    IBCQ   20u

* ------------------------------------------------------------------------------
* tank stand-in
* ------------------------------------------------------------------------------
* The run list below alters frequency and amplitude of these sources.

Vtankp   TANKP   0  sin(0.9 0.4 3.2e9 0 0 0)
Vtankn   TANKN   0  sin(0.9 0.4 3.2e9 0 0 180)
Rtankp   TANKP   CKP  50
Rtankn   TANKN   CKN  50

* start kick on I: either sign sets one start state, zero leaves it to the clock
Ikick    IP      IN   pulse(0 50u 0.1n 50p 50p 0.3n 1)

* ------------------------------------------------------------------------------
* divider, converters and loads
* ------------------------------------------------------------------------------

Xdiv     VDDDIV 0 CKP CKN IBDIV IP IN QP QN     div2
Xconvi   VDDCI  0 IP IN IBCI OIP OIN            cml2cmos
Xconvq   VDDCQ  0 QP QN IBCQ OQP OQN            cml2cmos

* loads of the top level: divide-by-16 on I, its dummies on the other three
* converter outputs, the switch with the PLL selected, buffers and phase lines
Xdiv16   VDDL 0 OIP FB                          tspc_div16
Xdum_in  VDDL 0 OIN                             tspc_dummy
Xdum_qp  VDDL 0 OQP                             tspc_dummy
Xdum_qn  VDDL 0 OQN                             tspc_dummy
Xsw      VDDL 0 OIP OIN OQP OQN 0 0 0 SIP SIN SQP SQN  clksw
Xbuf_ip  VDDL 0 SIP LIP                         outbuf
Xbuf_in  VDDL 0 SIN LIN                         outbuf
Xbuf_qp  VDDL 0 SQP LQP                         outbuf
Xbuf_qn  VDDL 0 SQN LQN                         outbuf
Xl_ip    LIP 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_in    LIN 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_qp    LQP 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xl_qn    LQN 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

Cw_ip    IP   0  5f
Cw_in    IN   0  5f
Cw_qp    QP   0  5f
Cw_qn    QN   0  5f
Cw_oip   OIP  0  8f
Cw_oin   OIN  0  8f
Cw_oqp   OQP  0  8f
Cw_oqn   OQN  0  8f
Cw_sip   SIP  0  5f
Cw_sin   SIN  0  5f
Cw_sqp   SQP  0  5f
Cw_sqn   SQN  0  5f
Cw_fb    FB   0  10f

* ------------------------------------------------------------------------------
* runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
let tstop = 24n
let tfrom = 14n
let tto   = 24n

* run list: clock frequency, amplitude per side, kick polarity
* The last run has no clock and gives the ring's free-running frequency.
compose freq  values 3.2e9 3.2e9 3.2e9 2.8e9 3.6e9 3.2e9 2.8e9 3.6e9 3.2e9
compose amp   values 0.4   0.4   0.4   0.4   0.4   0.3   0.3   0.3   0
compose kick  values 50u (-50u) 0 50u 50u 50u 50u 50u 50u
let runs = 9

let n = 0
while n < runs
  let f  = freq[n]
  let a  = amp[n]
  let k  = kick[n]
  alter @vtankp[sin] = [ 0.9 $&a $&f 0 0 0 ]
  alter @vtankn[sin] = [ 0.9 $&a $&f 0 0 180 ]
  alter @ikick[pulse] = [ 0 $&k 0.1n 50p 50p 0.3n 1 ]
  tran 4p $&tstop 0 4p

  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  meas tran vsup avg v(vdddiv) from=$&tfrom to=$&tto
  let half = vsup/2

  * output period over ten cycles
  * A failed measure leaves no result, so every time starts at zero and a run
  * that does not toggle reports fout = 0.
  let ta = 0
  let tb = 0
  let tq = 0
  let tci = 0
  let tcq = 0
  meas tran ta when vi=0 rise=1 td=$&tfrom
  meas tran tb when vi=0 rise=11 td=$&tfrom
  let fout = 0
  let ratio = 0
  let phase_iq = 0
  let phase_conv = 0
  if tb > ta
    let fout = 10/(tb - ta)
    let ratio = f/fout

    * I to Q delay after one I rising crossing
    meas tran tq when vq=0 rise=1 td=$&ta
    let phase_iq = 360*(tq - ta)*fout

    * the same at the converter outputs
    meas tran tci when v(oip)=$&half rise=1 td=$&tfrom
    meas tran tcq when v(oqp)=$&half rise=1 td=$&tci
    let phase_conv = 360*(tcq - tci)*fout
  end
  let phase_err = phase_iq - 90

  echo "run = $&n"
  echo "fin_ghz = $&f"
  echo "amp_v = $&a"
  echo "kick_a = $&k"
  print fout ratio phase_iq phase_err phase_conv

  if n eq 0
    * CML levels
    meas tran ipmax max v(ip) from=$&tfrom to=$&tto
    meas tran ipmin min v(ip) from=$&tfrom to=$&tto
    meas tran qpmax max v(qp) from=$&tfrom to=$&tto
    meas tran qpmin min v(qp) from=$&tfrom to=$&tto
    meas tran vidmax max vi from=$&tfrom to=$&tto
    let cml_cm = (ipmax + ipmin)/2
    let cml_swing_se = ipmax - ipmin
    print cml_cm cml_swing_se vidmax

    * duty of each converter output
    meas tran r1 when v(oip)=$&half rise=1 td=$&tfrom
    meas tran f1 when v(oip)=$&half fall=1 td=$&r1
    meas tran r2 when v(oip)=$&half rise=2 td=$&tfrom
    let duty_ip = 100*(f1 - r1)/(r2 - r1)
    meas tran r3 when v(oin)=$&half rise=1 td=$&tfrom
    meas tran f3 when v(oin)=$&half fall=1 td=$&r3
    meas tran r4 when v(oin)=$&half rise=2 td=$&tfrom
    let duty_in = 100*(f3 - r3)/(r4 - r3)
    meas tran r5 when v(oqp)=$&half rise=1 td=$&tfrom
    meas tran f5 when v(oqp)=$&half fall=1 td=$&r5
    meas tran r6 when v(oqp)=$&half rise=2 td=$&tfrom
    let duty_qp = 100*(f5 - r5)/(r6 - r5)
    meas tran r7 when v(oqn)=$&half rise=1 td=$&tfrom
    meas tran f7 when v(oqn)=$&half fall=1 td=$&r7
    meas tran r8 when v(oqn)=$&half rise=2 td=$&tfrom
    let duty_qn = 100*(f7 - r7)/(r8 - r7)
    print duty_ip duty_in duty_qp duty_qn

    * converter delay, I rising to OUTP rising (under half a period, so in phase)
    meas tran tcd when v(oip)=$&half rise=1 td=$&ta
    let conv_delay_ps = 1e12*(tcd - ta)
    print conv_delay_ps

    * complement skew, OUTP rise to OUTN fall
    let tsk0 = r1 - 100p
    meas tran tsk when v(oin)=$&half fall=1 td=$&tsk0
    let skew_ps = 1e12*(tsk - r1)
    print skew_ps

    * supply currents
    meas tran idiv avg i(vdiv) from=$&tfrom to=$&tto
    meas tran iconvi avg i(vconvi) from=$&tfrom to=$&tto
    meas tran iconvq avg i(vconvq) from=$&tfrom to=$&tto
    let i_div_ma = -1e3*idiv
    let i_convi_ma = -1e3*iconvi
    let i_convq_ma = -1e3*iconvq
    let p_div_mw = vsup*(i_div_ma + 0.1)
    let p_convi_mw = vsup*(i_convi_ma + 0.02)
    print i_div_ma i_convi_ma i_convq_ma p_div_mw p_convi_mw
    print v(xdiv.vbp)[0] v(xdiv.vbn)[0] v(ibdiv)[0]
  end
  let n = n + 1
end
.endc

.end
