* ==============================================================================
* outbuf.sp : tapered CMOS clock buffer into 200 fF
* ==============================================================================

.subckt outbuf VDD VSS A Y

* ------------------------------------------------------------------------------
* inverter chain
* ------------------------------------------------------------------------------
* Stages taper by about 2.3, the last one by 4.5 into the 200 fF line. A P/N
* ratio of 2.3 balances rise and fall at tt and keeps the duty cycle.

* stage 1, about 5 fF input
XN1  N1 A  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=2.46  ps=2.46
XP1  N1 A  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=4.16  ps=4.16

* stage 2
XN2  N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=4.16  ps=4.16
XP2  N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 nf=1 ad=1.015  as=1.015  pd=8.16  ps=8.16

* stage 3
XN3  N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 nf=1 ad=1.015  as=1.015  pd=8.16  ps=8.16
XP3  N3 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16

* stage 4, drives the line
XN4  Y  N3 VSS VSS sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16
XP4  Y  N3 VDD VDD sky130_fd_pr__pfet_01v8 w=18   l=0.15 nf=4 ad=2.61   as=3.915  pd=19.16 ps=28.74

* wire loads
Cw_N1  N1  VSS  1f
Cw_N2  N2  VSS  2f
Cw_N3  N3  VSS  3f

.ends outbuf
