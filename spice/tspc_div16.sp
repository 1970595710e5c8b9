* ==============================================================================
* tspc_div16.sp : TSPC ripple divide-by-16 with output buffer
* ==============================================================================

.subckt tspc_div16 VDD VSS CK FB

* ------------------------------------------------------------------------------
* stage 1 : CK -> Q1 (1.6 GHz in)
* ------------------------------------------------------------------------------
* Each stage is a 9-transistor TSPC flip-flop whose last (inverting) node Q is
* its own data input, so it toggles on every rising clock edge.

* input latch
XP1a  S1a   Q1   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
XP1b  S1x   CK   S1a  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
XN1a  S1x   Q1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* precharged stage
XP1c  S1y   CK   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.68 ps=3.68
XN1b  S1y   S1x  S1b  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
XN1c  S1b   CK   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52

* output latch
XP1d  Q1    S1y  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
XN1d  Q1    CK   S1c  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
XN1e  S1c   S1y  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52

Cw_S1x  S1x  VSS  0.5f
Cw_S1y  S1y  VSS  0.5f
Cw_Q1   Q1   VSS  2f

* ------------------------------------------------------------------------------
* stage 2 : Q1 -> Q2 (800 MHz in)
* ------------------------------------------------------------------------------

* input latch
XP2a  S2a   Q2   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XP2b  S2x   Q1   S2a  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XN2a  S2x   Q2   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00

* precharged stage
XP2c  S2y   Q1   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=2.42 ps=2.42
XN2b  S2y   S2x  S2b  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XN2c  S2b   Q1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* output latch
XP2d  Q2    S2y  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XN2d  Q2    Q1   S2c  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XN2e  S2c   S2y  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

Cw_S2x  S2x  VSS  0.5f
Cw_S2y  S2y  VSS  0.5f
Cw_Q2   Q2   VSS  2f

* ------------------------------------------------------------------------------
* stage 3 : Q2 -> Q3 (400 MHz in)
* ------------------------------------------------------------------------------

* input latch
XP3a  S3a   Q3   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XP3b  S3x   Q2   S3a  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XN3a  S3x   Q3   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00

* precharged stage
XP3c  S3y   Q2   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=2.42 ps=2.42
XN3b  S3y   S3x  S3b  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XN3c  S3b   Q2   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* output latch
XP3d  Q3    S3y  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XN3d  Q3    Q2   S3c  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XN3e  S3c   S3y  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

Cw_S3x  S3x  VSS  0.5f
Cw_S3y  S3y  VSS  0.5f
Cw_Q3   Q3   VSS  2f

* ------------------------------------------------------------------------------
* stage 4 : Q3 -> Q4 (200 MHz in)
* ------------------------------------------------------------------------------

* input latch
XP4a  S4a   Q4   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XP4b  S4x   Q3   S4a  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XN4a  S4x   Q4   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00

* precharged stage
XP4c  S4y   Q3   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=2.42 ps=2.42
XN4b  S4y   S4x  S4b  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XN4c  S4b   Q3   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* output latch
XP4d  Q4    S4y  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XN4d  Q4    Q3   S4c  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XN4e  S4c   S4y  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

Cw_S4x  S4x  VSS  0.5f
Cw_S4y  S4y  VSS  0.5f
Cw_Q4   Q4   VSS  2f

* ------------------------------------------------------------------------------
* FB buffer
* ------------------------------------------------------------------------------
* Q4 is dynamic while Q3 is low (2.5 ns), so it sees only this small inverter.

XPfb  FB    Q4   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=5.16 ps=5.16
XNfb  FB    Q4   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=3.16 ps=3.16

Cw_FB   FB   VSS  5f

.ends tspc_div16
