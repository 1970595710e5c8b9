* ==============================================================================
* tspc_dummy.sp : clock-input dummy of the TSPC divide-by-16
* ==============================================================================

.subckt tspc_dummy VDD VSS CK

* ------------------------------------------------------------------------------
* replica of the divider's first stage
* ------------------------------------------------------------------------------
* The stage toggles as the divider's own does, so the four CK gates see the
* same drain and source waveforms and the same Miller charge. Sizes are those
* of the divider's stage 1.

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
* stage 2 gates on Q1
* ------------------------------------------------------------------------------
* Gates of the sizes that Q1 drives in the divider, channels tied off, so Q1
* moves at the divider's own rate.
XP2b  VDD   Q1   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XP2c  VDD   Q1   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=2.42 ps=2.42
XN2c  VSS   Q1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XN2d  VSS   Q1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

.ends tspc_dummy
