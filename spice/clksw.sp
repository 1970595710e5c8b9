* ==============================================================================
* clksw.sp : glitch-free switch between PLL and bypass clocks
* ==============================================================================

.subckt clksw VDD VSS IP IN QP QN BYP SEL OIP OIN OQP OQN

* ------------------------------------------------------------------------------
* handshake
* ------------------------------------------------------------------------------
* A side is requested only once every line of the other side is gated off. The
* switch has no reset: after power-up with SEL low, a bypass side that wakes up
* enabled clears itself within three BYP periods.
XREQP      SEL   EN_BP EN_BN             VSS VSS VDD VDD REQP sky130_fd_sc_hd__nor3_1
XIDLE      EN_IP EN_IN EN_QP EN_QN       VSS VSS VDD VDD IDLE sky130_fd_sc_hd__nor4_1
XREQB      SEL   IDLE                    VSS VSS VDD VDD REQB sky130_fd_sc_hd__and2_1
Cw_REQP    REQP  VSS  5f
Cw_REQB    REQB  VSS  5f
Cw_IDLE    IDLE  VSS  3f

* bypass complement
XNBI       BYPN     BYP      VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XPBI       BYPN     BYP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.4872 as=0.4872 pd=4.52   ps=4.52
Cw_BYPN    BYPN  VSS  2f

* ------------------------------------------------------------------------------
* IP line gate
* ------------------------------------------------------------------------------
* synchroniser on IP rising
XS1_IP     IP       REQP     VSS VSS VDD VDD S1_IP    sky130_fd_sc_hd__dfxtp_1
XS2_IP     IP       S1_IP    VSS VSS VDD VDD S2_IP    sky130_fd_sc_hd__dfxtp_1

* latch, open while IP is low
* The enable reaches the gate only while its line is low, so a high phase is
* never cut. The flop output has one period less the latch delay to settle.
XNK_IP     CKB_IP   IP       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPK_IP     CKB_IP   IP       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNT_IP     S2_IP    CKB_IP   M_IP     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPT_IP     S2_IP    IP       M_IP     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XNM_IP     MB_IP    M_IP     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPM_IP     MB_IP    M_IP     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNE_IP     EN_IP    MB_IP    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPE_IP     EN_IP    MB_IP    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNF_IP     EN_IP    IP       M_IP     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPF_IP     EN_IP    CKB_IP   M_IP     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2

* gate
XNG1_IP    G_IP     IP       GS_IP    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNG2_IP    GS_IP    EN_IP    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XPG1_IP    G_IP     IP       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
XPG2_IP    G_IP     EN_IP    VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
Cw_EN_IP   EN_IP    VSS  1f
Cw_G_IP    G_IP     VSS  2f

* ------------------------------------------------------------------------------
* IN line gate
* ------------------------------------------------------------------------------
* synchroniser on IN rising
XS1_IN     IN       REQP     VSS VSS VDD VDD S1_IN    sky130_fd_sc_hd__dfxtp_1
XS2_IN     IN       S1_IN    VSS VSS VDD VDD S2_IN    sky130_fd_sc_hd__dfxtp_1

* latch, open while IN is low
XNK_IN     CKB_IN   IN       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPK_IN     CKB_IN   IN       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNT_IN     S2_IN    CKB_IN   M_IN     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPT_IN     S2_IN    IN       M_IN     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XNM_IN     MB_IN    M_IN     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPM_IN     MB_IN    M_IN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNE_IN     EN_IN    MB_IN    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPE_IN     EN_IN    MB_IN    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNF_IN     EN_IN    IN       M_IN     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPF_IN     EN_IN    CKB_IN   M_IN     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2

* gate
XNG1_IN    G_IN     IN       GS_IN    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNG2_IN    GS_IN    EN_IN    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XPG1_IN    G_IN     IN       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
XPG2_IN    G_IN     EN_IN    VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
Cw_EN_IN   EN_IN    VSS  1f
Cw_G_IN    G_IN     VSS  2f

* ------------------------------------------------------------------------------
* QP line gate
* ------------------------------------------------------------------------------
* synchroniser on QP rising
XS1_QP     QP       REQP     VSS VSS VDD VDD S1_QP    sky130_fd_sc_hd__dfxtp_1
XS2_QP     QP       S1_QP    VSS VSS VDD VDD S2_QP    sky130_fd_sc_hd__dfxtp_1

* latch, open while QP is low
XNK_QP     CKB_QP   QP       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPK_QP     CKB_QP   QP       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNT_QP     S2_QP    CKB_QP   M_QP     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPT_QP     S2_QP    QP       M_QP     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XNM_QP     MB_QP    M_QP     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPM_QP     MB_QP    M_QP     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNE_QP     EN_QP    MB_QP    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPE_QP     EN_QP    MB_QP    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNF_QP     EN_QP    QP       M_QP     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPF_QP     EN_QP    CKB_QP   M_QP     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2

* gate
XNG1_QP    G_QP     QP       GS_QP    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNG2_QP    GS_QP    EN_QP    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XPG1_QP    G_QP     QP       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
XPG2_QP    G_QP     EN_QP    VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
Cw_EN_QP   EN_QP    VSS  1f
Cw_G_QP    G_QP     VSS  2f

* ------------------------------------------------------------------------------
* QN line gate
* ------------------------------------------------------------------------------
* synchroniser on QN rising
XS1_QN     QN       REQP     VSS VSS VDD VDD S1_QN    sky130_fd_sc_hd__dfxtp_1
XS2_QN     QN       S1_QN    VSS VSS VDD VDD S2_QN    sky130_fd_sc_hd__dfxtp_1

* latch, open while QN is low
XNK_QN     CKB_QN   QN       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPK_QN     CKB_QN   QN       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNT_QN     S2_QN    CKB_QN   M_QN     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPT_QN     S2_QN    QN       M_QN     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XNM_QN     MB_QN    M_QN     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPM_QN     MB_QN    M_QN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNE_QN     EN_QN    MB_QN    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPE_QN     EN_QN    MB_QN    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNF_QN     EN_QN    QN       M_QN     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPF_QN     EN_QN    CKB_QN   M_QN     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2

* gate
XNG1_QN    G_QN     QN       GS_QN    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNG2_QN    GS_QN    EN_QN    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XPG1_QN    G_QN     QN       VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
XPG2_QN    G_QN     EN_QN    VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
Cw_EN_QN   EN_QN    VSS  1f
Cw_G_QN    G_QN     VSS  2f

* ------------------------------------------------------------------------------
* BYP line gate
* ------------------------------------------------------------------------------
* synchroniser on BYP rising
XS1_BP     BYP      REQB     VSS VSS VDD VDD S1_BP    sky130_fd_sc_hd__dfxtp_1
XS2_BP     BYP      S1_BP    VSS VSS VDD VDD S2_BP    sky130_fd_sc_hd__dfxtp_1

* latch, open while BYP is low
XNK_BP     CKB_BP   BYP      VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPK_BP     CKB_BP   BYP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNT_BP     S2_BP    CKB_BP   M_BP     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPT_BP     S2_BP    BYP      M_BP     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XNM_BP     MB_BP    M_BP     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPM_BP     MB_BP    M_BP     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNE_BP     EN_BP    MB_BP    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPE_BP     EN_BP    MB_BP    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNF_BP     EN_BP    BYP      M_BP     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPF_BP     EN_BP    CKB_BP   M_BP     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2

* gate
XNG1_BP    G_BP     BYP      GS_BP    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNG2_BP    GS_BP    EN_BP    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XPG1_BP    G_BP     BYP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
XPG2_BP    G_BP     EN_BP    VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
Cw_EN_BP   EN_BP    VSS  1f
Cw_G_BP    G_BP     VSS  2f

* ------------------------------------------------------------------------------
* BYPN line gate
* ------------------------------------------------------------------------------
* synchroniser on BYPN rising
XS1_BN     BYPN     REQB     VSS VSS VDD VDD S1_BN    sky130_fd_sc_hd__dfxtp_1
XS2_BN     BYPN     S1_BN    VSS VSS VDD VDD S2_BN    sky130_fd_sc_hd__dfxtp_1

* latch, open while BYPN is low
XNK_BN     CKB_BN   BYPN     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPK_BN     CKB_BN   BYPN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNT_BN     S2_BN    CKB_BN   M_BN     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPT_BN     S2_BN    BYPN     M_BN     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XNM_BN     MB_BN    M_BN     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPM_BN     MB_BN    M_BN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNE_BN     EN_BN    MB_BN    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPE_BN     EN_BN    MB_BN    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNF_BN     EN_BN    BYPN     M_BN     VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2
XPF_BN     EN_BN    CKB_BN   M_BN     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2      ps=2

* gate
XNG1_BN    G_BN     BYPN     GS_BN    VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XNG2_BN    GS_BN    EN_BN    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84   ps=2.84
XPG1_BN    G_BN     BYPN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
XPG2_BN    G_BN     EN_BN    VDD      VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
Cw_EN_BN   EN_BN    VSS  1f
Cw_G_BN    G_BN     VSS  2f

* ------------------------------------------------------------------------------
* output merge
* ------------------------------------------------------------------------------
* OQP and OQN pass the same NAND with the spare input tied high, so the four
* paths have equal delay. Every output is low while its line is gated off.
XNO1_OIP   OIP      G_IP     OS_OIP   VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
XNO2_OIP   OS_OIP   G_BP     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
XPO1_OIP   OIP      G_IP     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56   ps=3.56
XPO2_OIP   OIP      G_BP     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56   ps=3.56
XNO1_OIN   OIN      G_IN     OS_OIN   VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
XNO2_OIN   OS_OIN   G_BN     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
XPO1_OIN   OIN      G_IN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56   ps=3.56
XPO2_OIN   OIN      G_BN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56   ps=3.56
XNO1_OQP   OQP      G_QP     OS_OQP   VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
XNO2_OQP   OS_OQP   VDD      VSS      VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
XPO1_OQP   OQP      G_QP     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56   ps=3.56
XPO2_OQP   OQP      VDD      VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56   ps=3.56
XNO1_OQN   OQN      G_QN     OS_OQN   VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
XNO2_OQN   OS_OQN   VDD      VSS      VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16   ps=3.16
XPO1_OQN   OQN      G_QN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56   ps=3.56
XPO2_OQN   OQN      VDD      VDD      VDD  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=3.56   ps=3.56

.ends clksw
