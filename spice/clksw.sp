* ==============================================================================
* clksw.sp : glitch-free switch between PLL and bypass clocks
* ==============================================================================

.subckt clksw VDD VSS IP IN QP QN BYP SEL STOP OIP OIN OQP OQN

* ------------------------------------------------------------------------------
* handshake
* ------------------------------------------------------------------------------
* A side is requested (HALT low) only once every line of the other side is
* gated off. STOP also raises HALT_P, so the cleared PLL flops see data that
* agrees with their clear devices.
XHALTP     SEL   STOP  EN_BP EN_BN       VSS VSS VDD VDD HALT_P sky130_fd_sc_hd__or4_1
XIDLE      EN_IP EN_IN EN_QP EN_QN       VSS VSS VDD VDD IDLE   sky130_fd_sc_hd__nor4_1
XHALTB     SEL   IDLE                    VSS VSS VDD VDD HALT_B sky130_fd_sc_hd__nand2_1
Cw_HALT_P  HALT_P  VSS  5f
Cw_HALT_B  HALT_B  VSS  5f
Cw_IDLE    IDLE    VSS  3f

* stop complement
XNI_STOP   STOPB    STOP     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XPI_STOP   STOPB    STOP     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
Cw_STOPB   STOPB   VSS  2f

* bypass complement
XNI_BYP    BYPN     BYP      VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XPI_BYP    BYPN     BYP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.4872 as=0.4872 pd=4.52  ps=4.52
Cw_BYPN    BYPN    VSS  3f

* ------------------------------------------------------------------------------
* synchronisers
* ------------------------------------------------------------------------------
* Each flop is a 9-transistor TSPC on the falling edge of its line, with an
* inverted output. The first stage of a pair shares its clock with the second
* stage of the complement line, a zero-skew shift register, and the true
* line's second stage samples half a period later. Every enable therefore
* changes only while its own line is low, which replaces the enable latch.
* With the clocks running, any power-up state is flushed after two periods.

* The output stage has its clock device at the supply, so the charge of its
* middle node reaches the output at the rising clock edge, where the next flop
* is transparent, and not at the sampling edge. A second-stage output drives
* only its enable inverter, which keeps that node fast and its glitches short.
* The first stages have a weaker output pull-up, which still settles within
* half a period at ss and keeps the glitch at the shared clock edge small.

* STOP clears the PLL side at either resting level of the lines: REQ is held
* low by the A and output devices of the first stage, ENB high by the B and
* output devices of the second. None of them fights its flop once HALT_P is
* high.

* I pair
* first stage on IN
XP1_S1_I   A_S1_I   HALT_P   VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN1_S1_I   A_S1_I   IN       AX_S1_I  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN2_S1_I   AX_S1_I  HALT_P   VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP3_S1_I   BX_S1_I  IN       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XP2_S1_I   B_S1_I   A_S1_I   BX_S1_I  VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XN3_S1_I   B_S1_I   IN       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP4_S1_I   QX_S1_I  IN       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 nf=1 ad=0.1856 as=0.1856 pd=2.44  ps=2.44
XP5_S1_I   REQ_I    B_S1_I   QX_S1_I  VDD  sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 nf=1 ad=0.1856 as=0.1856 pd=2.44  ps=2.44
XN4_S1_I   REQ_I    B_S1_I   VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XCA_S1_I   A_S1_I   STOP     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XCQ_S1_I   REQ_I    STOP     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
Cw_REQ_I   REQ_I   VSS  2f

* second stage on IP
XP1_S2_IP  A_S2_IP  REQ_I    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN1_S2_IP  A_S2_IP  IP       AX_S2_IP VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN2_S2_IP  AX_S2_IP REQ_I    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP3_S2_IP  BX_S2_IP IP       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XP2_S2_IP  B_S2_IP  A_S2_IP  BX_S2_IP VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XN3_S2_IP  B_S2_IP  IP       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP4_S2_IP  QX_S2_IP IP       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XP5_S2_IP  ENB_IP   B_S2_IP  QX_S2_IP VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XN4_S2_IP  ENB_IP   B_S2_IP  VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XCB_S2_IP  B_S2_IP  STOP     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XCQ_S2_IP  ENB_IP   STOPB    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XNI_EN_IP  EN_IP    ENB_IP   VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XPI_EN_IP  EN_IP    ENB_IP   VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
Cw_ENB_IP  ENB_IP  VSS  1f

* second stage on IN
XP1_S2_IN  A_S2_IN  REQ_I    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN1_S2_IN  A_S2_IN  IN       AX_S2_IN VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN2_S2_IN  AX_S2_IN REQ_I    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP3_S2_IN  BX_S2_IN IN       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XP2_S2_IN  B_S2_IN  A_S2_IN  BX_S2_IN VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XN3_S2_IN  B_S2_IN  IN       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP4_S2_IN  QX_S2_IN IN       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XP5_S2_IN  ENB_IN   B_S2_IN  QX_S2_IN VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XN4_S2_IN  ENB_IN   B_S2_IN  VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XCB_S2_IN  B_S2_IN  STOP     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XCQ_S2_IN  ENB_IN   STOPB    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XNI_EN_IN  EN_IN    ENB_IN   VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XPI_EN_IN  EN_IN    ENB_IN   VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
Cw_ENB_IN  ENB_IN  VSS  1f

* Q pair
* first stage on QN
XP1_S1_Q   A_S1_Q   HALT_P   VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN1_S1_Q   A_S1_Q   QN       AX_S1_Q  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN2_S1_Q   AX_S1_Q  HALT_P   VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP3_S1_Q   BX_S1_Q  QN       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XP2_S1_Q   B_S1_Q   A_S1_Q   BX_S1_Q  VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XN3_S1_Q   B_S1_Q   QN       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP4_S1_Q   QX_S1_Q  QN       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 nf=1 ad=0.1856 as=0.1856 pd=2.44  ps=2.44
XP5_S1_Q   REQ_Q    B_S1_Q   QX_S1_Q  VDD  sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 nf=1 ad=0.1856 as=0.1856 pd=2.44  ps=2.44
XN4_S1_Q   REQ_Q    B_S1_Q   VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XCA_S1_Q   A_S1_Q   STOP     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XCQ_S1_Q   REQ_Q    STOP     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
Cw_REQ_Q   REQ_Q   VSS  2f

* second stage on QP
XP1_S2_QP  A_S2_QP  REQ_Q    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN1_S2_QP  A_S2_QP  QP       AX_S2_QP VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN2_S2_QP  AX_S2_QP REQ_Q    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP3_S2_QP  BX_S2_QP QP       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XP2_S2_QP  B_S2_QP  A_S2_QP  BX_S2_QP VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XN3_S2_QP  B_S2_QP  QP       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP4_S2_QP  QX_S2_QP QP       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XP5_S2_QP  ENB_QP   B_S2_QP  QX_S2_QP VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XN4_S2_QP  ENB_QP   B_S2_QP  VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XCB_S2_QP  B_S2_QP  STOP     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XCQ_S2_QP  ENB_QP   STOPB    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XNI_EN_QP  EN_QP    ENB_QP   VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XPI_EN_QP  EN_QP    ENB_QP   VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
Cw_ENB_QP  ENB_QP  VSS  1f

* second stage on QN
XP1_S2_QN  A_S2_QN  REQ_Q    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN1_S2_QN  A_S2_QN  QN       AX_S2_QN VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN2_S2_QN  AX_S2_QN REQ_Q    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP3_S2_QN  BX_S2_QN QN       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XP2_S2_QN  B_S2_QN  A_S2_QN  BX_S2_QN VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XN3_S2_QN  B_S2_QN  QN       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP4_S2_QN  QX_S2_QN QN       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XP5_S2_QN  ENB_QN   B_S2_QN  QX_S2_QN VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XN4_S2_QN  ENB_QN   B_S2_QN  VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XCB_S2_QN  B_S2_QN  STOP     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XCQ_S2_QN  ENB_QN   STOPB    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XNI_EN_QN  EN_QN    ENB_QN   VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XPI_EN_QN  EN_QN    ENB_QN   VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
Cw_ENB_QN  ENB_QN  VSS  1f

* bypass pair, no clear
* first stage on BYPN
XP1_S1_B   A_S1_B   HALT_B   VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN1_S1_B   A_S1_B   BYPN     AX_S1_B  VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN2_S1_B   AX_S1_B  HALT_B   VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP3_S1_B   BX_S1_B  BYPN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XP2_S1_B   B_S1_B   A_S1_B   BX_S1_B  VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XN3_S1_B   B_S1_B   BYPN     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP4_S1_B   QX_S1_B  BYPN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 nf=1 ad=0.1856 as=0.1856 pd=2.44  ps=2.44
XP5_S1_B   REQ_B    B_S1_B   QX_S1_B  VDD  sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 nf=1 ad=0.1856 as=0.1856 pd=2.44  ps=2.44
XN4_S1_B   REQ_B    B_S1_B   VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
Cw_REQ_B   REQ_B   VSS  2f

* second stage on BYP
XP1_S2_BP  A_S2_BP  REQ_B    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN1_S2_BP  A_S2_BP  BYP      AX_S2_BP VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN2_S2_BP  AX_S2_BP REQ_B    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP3_S2_BP  BX_S2_BP BYP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XP2_S2_BP  B_S2_BP  A_S2_BP  BX_S2_BP VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XN3_S2_BP  B_S2_BP  BYP      VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP4_S2_BP  QX_S2_BP BYP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XP5_S2_BP  ENB_BP   B_S2_BP  QX_S2_BP VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XN4_S2_BP  ENB_BP   B_S2_BP  VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XNI_EN_BP  EN_BP    ENB_BP   VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XPI_EN_BP  EN_BP    ENB_BP   VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
Cw_ENB_BP  ENB_BP  VSS  1f

* second stage on BYPN
XP1_S2_BN  A_S2_BN  REQ_B    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN1_S2_BN  A_S2_BN  BYPN     AX_S2_BN VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XN2_S2_BN  AX_S2_BN REQ_B    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP3_S2_BN  BX_S2_BN BYPN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XP2_S2_BN  B_S2_BN  A_S2_BN  BX_S2_BN VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XN3_S2_BN  B_S2_BN  BYPN     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XP4_S2_BN  QX_S2_BN BYPN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XP5_S2_BN  ENB_BN   B_S2_BN  QX_S2_BN VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XN4_S2_BN  ENB_BN   B_S2_BN  VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XNI_EN_BN  EN_BN    ENB_BN   VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XPI_EN_BN  EN_BN    ENB_BN   VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
Cw_ENB_BN  ENB_BN  VSS  1f

* ------------------------------------------------------------------------------
* line gates
* ------------------------------------------------------------------------------
* IP
XNG1_IP    G_IP     IP       GS_IP    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XNG2_IP    GS_IP    EN_IP    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XPG1_IP    G_IP     IP       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XPG2_IP    G_IP     EN_IP    VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
Cw_EN_IP   EN_IP   VSS  2f
Cw_G_IP    G_IP    VSS  2f

* IN
XNG1_IN    G_IN     IN       GS_IN    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XNG2_IN    GS_IN    EN_IN    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XPG1_IN    G_IN     IN       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XPG2_IN    G_IN     EN_IN    VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
Cw_EN_IN   EN_IN   VSS  2f
Cw_G_IN    G_IN    VSS  2f

* QP
XNG1_QP    G_QP     QP       GS_QP    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XNG2_QP    GS_QP    EN_QP    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XPG1_QP    G_QP     QP       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XPG2_QP    G_QP     EN_QP    VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
Cw_EN_QP   EN_QP   VSS  2f
Cw_G_QP    G_QP    VSS  2f

* QN
XNG1_QN    G_QN     QN       GS_QN    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XNG2_QN    GS_QN    EN_QN    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XPG1_QN    G_QN     QN       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XPG2_QN    G_QN     EN_QN    VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
Cw_EN_QN   EN_QN   VSS  2f
Cw_G_QN    G_QN    VSS  2f

* BYP
XNG1_BP    G_BP     BYP      GS_BP    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XNG2_BP    GS_BP    EN_BP    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XPG1_BP    G_BP     BYP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XPG2_BP    G_BP     EN_BP    VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
Cw_EN_BP   EN_BP   VSS  2f
Cw_G_BP    G_BP    VSS  2f

* BYPN
XNG1_BN    G_BN     BYPN     GS_BN    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XNG2_BN    GS_BN    EN_BN    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
XPG1_BN    G_BN     BYPN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XPG2_BN    G_BN     EN_BN    VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
Cw_EN_BN   EN_BN   VSS  2f
Cw_G_BN    G_BN    VSS  2f

* ------------------------------------------------------------------------------
* output merge
* ------------------------------------------------------------------------------
* OQP and OQN pass the same NAND with the spare input tied high, so the four
* paths have equal delay. Every output is low while its line is gated off.
XNM1_OIP   OIP      G_IP     OS_OIP   VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XNM2_OIP   OS_OIP   G_BP     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XPM1_OIP   OIP      G_IP     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56  ps=3.56
XPM2_OIP   OIP      G_BP     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56  ps=3.56
XNM1_OIN   OIN      G_IN     OS_OIN   VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XNM2_OIN   OS_OIN   G_BN     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XPM1_OIN   OIN      G_IN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56  ps=3.56
XPM2_OIN   OIN      G_BN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56  ps=3.56
XNM1_OQP   OQP      G_QP     OS_OQP   VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XNM2_OQP   OS_OQP   VDD      VSS      VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XPM1_OQP   OQP      G_QP     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56  ps=3.56
XPM2_OQP   OQP      VDD      VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56  ps=3.56
XNM1_OQN   OQN      G_QN     OS_OQN   VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XNM2_OQN   OS_OQN   VDD      VSS      VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XPM1_OQN   OQN      G_QN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56  ps=3.56
XPM2_OQN   OQN      VDD      VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56  ps=3.56

.ends clksw
