* ==============================================================================
* vco.sp : LC VCO with switched-capacitor bank
* ==============================================================================

.subckt vco VDD VSS VCTRL B3 B2 B1 B0 A2 A1 A0 EN OUTP OUTN

* ------------------------------------------------------------------------------
* tank
* ------------------------------------------------------------------------------
Xcoil    OUTP   OUTN   VSS    coil

* fixed MIM, 0.55 pF differential, split so both plates see each side
XCf1     OUTP   OUTN   sky130_fd_pr__cap_mim_m3_1   w=11.1  l=11.1
XCf2     OUTN   OUTP   sky130_fd_pr__cap_mim_m3_1   w=11.1  l=11.1

Cw_outp  OUTP   VSS    10f
Cw_outn  OUTN   VSS    10f

* ------------------------------------------------------------------------------
* cross-coupled pairs
* ------------------------------------------------------------------------------
* The pfets are wide so that the tank common mode stays near 0.95 V and leaves
* 0.2 V for the tail. The nfets are lvt for the same headroom.
XMp1     OUTP   OUTN   VDD    VDD    sky130_fd_pr__pfet_01v8      w=140  l=0.15  ad=40.6   as=40.6   pd=281.2  ps=281.2
XMp2     OUTN   OUTP   VDD    VDD    sky130_fd_pr__pfet_01v8      w=140  l=0.15  ad=40.6   as=40.6   pd=281.2  ps=281.2
XMn1     OUTP   OUTN   tail   VSS    sky130_fd_pr__nfet_01v8_lvt  w=48   l=0.15  ad=13.92  as=13.92  pd=97.16  ps=97.16
XMn2     OUTN   OUTP   tail   VSS    sky130_fd_pr__nfet_01v8_lvt  w=48   l=0.15  ad=13.92  as=13.92  pd=97.16  ps=97.16

Cw_tail  tail   VSS    5f

* ------------------------------------------------------------------------------
* tail current DAC
* ------------------------------------------------------------------------------
* reference, 117 uA at tt
* The enable switch is a pfet at the supply end. As an nfet above the diode its
* source sat at Vgs, and at ss, -40 C it cut the reference to less than half.
* The xhigh_po resistor has almost no temperature slope, so the reference rises
* about 9 % from -40 to 125 C with VDD - Vgs and offsets part of the coil's
* lower Q when hot (high_po rises 9 % itself and cancelled that).
XMen     top    enb    VDD    VDD    sky130_fd_pr__pfet_01v8      w=10   l=0.15  ad=2.9    as=2.9    pd=21.16  ps=21.16
XRref    top    nbias  VSS    sky130_fd_pr__res_xhigh_po   w=1.41  l=5.7
XMref    nbias  nbias  VSS    VSS    sky130_fd_pr__nfet_01v8      w=10   l=0.3   ad=2.9    as=2.9    pd=21.16  ps=21.16

Cw_nbias nbias  VSS    5f

* disable
XMip     enb    EN     VDD    VDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=3.16   ps=3.16
XMin     enb    EN     VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=2.16   ps=2.16
XMoff    nbias  enb    VSS    VSS    sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=3.16   ps=3.16

* base leg, 0.77 mA at tt
XMt      tail   nbias  VSS    VSS    sky130_fd_pr__nfet_01v8      w=75   l=0.3   ad=21.75  as=21.75  pd=151.2  ps=151.2

* A0 leg, 0.28 mA at tt
XMs0     tail   A0     d0     VSS    sky130_fd_pr__nfet_01v8      w=7    l=0.15  ad=2.03   as=2.03   pd=15.16  ps=15.16
XMt0     d0     nbias  VSS    VSS    sky130_fd_pr__nfet_01v8      w=30   l=0.3   ad=8.7    as=8.7    pd=61.16  ps=61.16

* A1 leg, 0.56 mA at tt
XMs1     tail   A1     d1     VSS    sky130_fd_pr__nfet_01v8      w=14   l=0.15  ad=4.06   as=4.06   pd=29.16  ps=29.16
XMt1     d1     nbias  VSS    VSS    sky130_fd_pr__nfet_01v8      w=60   l=0.3   ad=17.4   as=17.4   pd=121.2  ps=121.2

* A2 leg, 1.07 mA at tt
XMs2     tail   A2     d2     VSS    sky130_fd_pr__nfet_01v8      w=28   l=0.15  ad=8.12   as=8.12   pd=57.16  ps=57.16
XMt2     d2     nbias  VSS    VSS    sky130_fd_pr__nfet_01v8      w=120  l=0.3   ad=34.8   as=34.8   pd=241.2  ps=241.2

* ------------------------------------------------------------------------------
* varactors
* ------------------------------------------------------------------------------
* The gates sit on the tank, so over the window of 0.45 to 1.35 V the varactors
* move from accumulation towards depletion and f rises with VCTRL. That edge is
* set by the flatband voltage, which drifts far less with temperature than the
* pfet threshold does, and no gate bias network or coupling MIM is needed.
XMvp     VCTRL  OUTP   VCTRL  VCTRL  sky130_fd_pr__pfet_01v8      w=140  l=0.5   nf=14  ad=40.6  as=40.6  pd=281.2  ps=281.2
XMvn     VCTRL  OUTN   VCTRL  VCTRL  sky130_fd_pr__pfet_01v8      w=140  l=0.5   nf=14  ad=40.6  as=40.6  pd=281.2  ps=281.2

Cw_vctrl VCTRL  VSS    5f

* ------------------------------------------------------------------------------
* capacitor bank, binary
* ------------------------------------------------------------------------------
Xb0      OUTP   OUTN   B0     VSS    capbank

Xb1a     OUTP   OUTN   B1     VSS    capbank
Xb1b     OUTP   OUTN   B1     VSS    capbank

Xb2a     OUTP   OUTN   B2     VSS    capbank
Xb2b     OUTP   OUTN   B2     VSS    capbank
Xb2c     OUTP   OUTN   B2     VSS    capbank
Xb2d     OUTP   OUTN   B2     VSS    capbank

Xb3a     OUTP   OUTN   B3     VSS    capbank
Xb3b     OUTP   OUTN   B3     VSS    capbank
Xb3c     OUTP   OUTN   B3     VSS    capbank
Xb3d     OUTP   OUTN   B3     VSS    capbank
Xb3e     OUTP   OUTN   B3     VSS    capbank
Xb3f     OUTP   OUTN   B3     VSS    capbank
Xb3g     OUTP   OUTN   B3     VSS    capbank
Xb3h     OUTP   OUTN   B3     VSS    capbank

.ends vco
