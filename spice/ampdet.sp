* ==============================================================================
* ampdet.sp : VCO tank peak detector with hysteretic comparator
* ==============================================================================

.subckt ampdet VDD VSS INP INN IB OK

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------
* input diode, 10 uA
XNB   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1 ad=0.58   as=0.58   pd=5.16  ps=5.16

* pmos reference, 10 uA
XNBP  PB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1 ad=0.58   as=0.58   pd=5.16  ps=5.16
XPB   PB    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4    l=1    nf=1 ad=1.16   as=1.16   pd=9.16  ps=9.16
Cw_PB PB    VSS   2f

* ------------------------------------------------------------------------------
* peak detector
* ------------------------------------------------------------------------------
* Small followers keep the tank load near 5 fF a side, and the 5 uA droop
* current lets the peak node fall about 40 mV/ns when the swing shrinks.
XNPP  VDD   INP   PK    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=5.16  ps=5.16
XNPN  VDD   INN   PK    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=5.16  ps=5.16
XNPS  PK    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XCPK  PK    VSS   sky130_fd_pr__cap_mim_m3_1 w=7  l=7
Cw_PK PK    VSS   3f

* ------------------------------------------------------------------------------
* reference: tank common mode, follower, level shift
* ------------------------------------------------------------------------------
* common mode
XRCP  INP   CM    VSS   sky130_fd_pr__res_high_po w=0.35 l=39
XRCN  INN   CM    VSS   sky130_fd_pr__res_high_po w=0.35 l=39
XCCM  CM    VSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw_CM CM    VSS   3f

* follower, 5 uA of its 10 uA sink come through the level shift
XNRF  VDD   CM    RS    VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=5.16  ps=5.16
XNRS  RS    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1 ad=0.58   as=0.58   pd=5.16  ps=5.16

* level shift for the 0.4 V per-side target
* The shift is a resistor ratio of VDD - RS rather than a bias current times a
* resistor, so it does not follow the resistor corner.
XRB1  VDD   RB1   VSS   sky130_fd_pr__res_high_po w=0.35 l=51.5
XRB2  RB1   RB2   VSS   sky130_fd_pr__res_high_po w=0.35 l=51.5
XRB3  RB2   RB3   VSS   sky130_fd_pr__res_high_po w=0.35 l=51.5
XRB4  RB3   RB4   VSS   sky130_fd_pr__res_high_po w=0.35 l=51.5
XRB5  RB4   REF   VSS   sky130_fd_pr__res_high_po w=0.35 l=51.5
XRL1  REF   RH    VSS   sky130_fd_pr__res_high_po w=0.35 l=52.5
XRL2  RH    RS    VSS   sky130_fd_pr__res_high_po w=0.35 l=1
Cw_REF REF  VSS   2f

* hysteresis: RL2 is shorted while OK is high
XNH   RH    OK    RS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16

* ------------------------------------------------------------------------------
* comparator
* ------------------------------------------------------------------------------
* tail, 10 uA
XPT   TL    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4    l=1    nf=1 ad=1.16   as=1.16   pd=9.16  ps=9.16

* input pair, X rises when PK is above REF
XPI1  D1    PK    TL    VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16
XPI2  X     REF   TL    VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16
XNL1  D1    D1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=2    nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
XNL2  X     D1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=2    nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
Cw_TL TL    VSS   2f

* second stage, sized like the mirror so it trips with the pair balanced
XPS   Y     PB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2    l=1    nf=1 ad=0.58   as=0.58   pd=5.16  ps=5.16
XNS   Y     X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=2    nf=1 ad=0.29   as=0.29   pd=3.16  ps=3.16
Cw_X  X     VSS   1f

* output inverter
XNO   OK    Y     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2     ps=2
XPO   OK    Y     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84  ps=2.84
Cw_OK OK    VSS   2f

.ends ampdet
