* ==============================================================================
* cml2cmos.sp : CML to CMOS converter with trip-point self bias
* ==============================================================================

.subckt cml2cmos VDD VSS INP INN IB OUTP OUTN

* A comparator stage per side switches on the crossing of INP and INN, whatever
* the shape of each CML phase. Its output slews at plus and minus the tail current,
* so an inverter biased at its own trip point through a feedback resistor (the
* mean of that trapezoid) recovers 50 % duty. Weak cross-coupled inverters after
* the second stage pull the two sides' edges together. Each side inverts three
* times after its comparator, so OUTP's comparator follows INN.

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------

XMdio    IB     IB      VSS   VSS  sky130_fd_pr__nfet_01v8  w=2 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16        $ 20 uA
XMtlp    TP     IB      VSS   VSS  sky130_fd_pr__nfet_01v8  w=20 l=0.5 nf=5 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 200 uA
XMtln    TN     IB      VSS   VSS  sky130_fd_pr__nfet_01v8  w=20 l=0.5 nf=5 ad=5.8 as=5.8 pd=41.16 ps=41.16
XCib     IB     VSS     sky130_fd_pr__cap_mim_m3_1  w=10 l=10

* ------------------------------------------------------------------------------
* OUTP side
* ------------------------------------------------------------------------------

* comparator, XP follows INN
XMinp    MP     INN     TP    VSS  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMoutp   XP     INP     TP    VSS  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMdp     MP     MP      VDD   VDD  sky130_fd_pr__pfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMmp     XP     MP      VDD   VDD  sky130_fd_pr__pfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

* coupling and self bias
XCcp     XP     AP      sky130_fd_pr__cap_mim_m3_1  w=5 l=5                                                $ 50 fF
XRfbp    AP     BP      VSS   sky130_fd_pr__res_high_po  w=0.35 l=30                                     $ 30 kohm
XMn1p    BP     AP      VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMp1p    BP     AP      VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16

* second stage
XMn2p    CP     BP      VSS   VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMp2p    CP     BP      VDD   VDD  sky130_fd_pr__pfet_01v8  w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16

* output driver
XMn3p    OUTP   CP      VSS   VSS  sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMp3p    OUTP   CP      VDD   VDD  sky130_fd_pr__pfet_01v8  w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16

* ------------------------------------------------------------------------------
* OUTN side
* ------------------------------------------------------------------------------

XMinn    MN     INP     TN    VSS  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMoutn   XN     INN     TN    VSS  sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMdn     MN     MN      VDD   VDD  sky130_fd_pr__pfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMmn     XN     MN      VDD   VDD  sky130_fd_pr__pfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

XCcn     XN     AN      sky130_fd_pr__cap_mim_m3_1  w=5 l=5
XRfbn    AN     BN      VSS   sky130_fd_pr__res_high_po  w=0.35 l=30
XMn1n    BN     AN      VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMp1n    BN     AN      VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16

XMn2n    CN     BN      VSS   VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMp2n    CN     BN      VDD   VDD  sky130_fd_pr__pfet_01v8  w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16

XMn3n    OUTN   CN      VSS   VSS  sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMp3n    OUTN   CN      VDD   VDD  sky130_fd_pr__pfet_01v8  w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16

* ------------------------------------------------------------------------------
* cross-coupling
* ------------------------------------------------------------------------------

* keepers, half the second stage
XMknp    CP     CN      VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMkpp    CP     CN      VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16
XMknn    CN     CP      VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMkpn    CN     CP      VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16

Cw_XP    XP     VSS  2f
Cw_XN    XN     VSS  2f
Cw_AP    AP     VSS  1f
Cw_AN    AN     VSS  1f
Cw_BP    BP     VSS  1f
Cw_BN    BN     VSS  1f
Cw_CP    CP     VSS  2f
Cw_CN    CN     VSS  2f

.ends cml2cmos
