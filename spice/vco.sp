* ==============================================================================
* vco.sp : LC VCO with switched-capacitor bank
* ==============================================================================

.subckt vco VDD VSS VCTRL B3 B2 B1 B0 A2 A1 A0 EN IB OUTP OUTN

* IB carries the bias block's IB_VCO for a tail mirror that is not built yet; the
* tail DAC and the varactor reference below are the VCO's own.

* ------------------------------------------------------------------------------
* tank
* ------------------------------------------------------------------------------
Xcoil    OUTP   OUTN   VSS    coil

* fixed MIM, 0.47 pF differential, split so both plates see each side; trimmed
* for the extracted divider's clock load, which pulled the tank 1.2 % low
XCf1     OUTP   OUTN   sky130_fd_pr__cap_mim_m3_1   w=10.25 l=10.25
XCf2     OUTN   OUTP   sky130_fd_pr__cap_mim_m3_1   w=10.25 l=10.25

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
XRref    top    nref   VSS    sky130_fd_pr__res_xhigh_po   w=1.41  l=5.7
XMref    nref   nref   VSS    VSS    sky130_fd_pr__nfet_01v8      w=10   l=0.3   ad=2.9    as=2.9    pd=21.16  ps=21.16

* mirror gate filter, about 180 ns
* The diode's flicker noise is the VCO's largest source, so the tail gates see
* it through 40 kohm and 4 pF (corner near 1 MHz).
XRnf     nref   nbias  VSS    sky130_fd_pr__res_high_po    w=0.35  l=35
XCnf     nbias  VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45

Cw_nref  nref   VSS    5f
Cw_nbias nbias  VSS    5f

* disable
XMip     enb    EN     VDD    VDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=3.16   ps=3.16
XMin     enb    EN     VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=2.16   ps=2.16
XMoff    nref   enb    VSS    VSS    sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=3.16   ps=3.16
XMoffb   nbias  enb    VSS    VSS    sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=3.16   ps=3.16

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
* S/D/B on VCTRL, gates AC-coupled to the tank and biased from the reference
* below, so f rises with VCTRL from accumulation towards depletion. The upper
* group is biased higher and tunes the top of the window. The lower group tunes
* the bottom and sits near its C minimum at the top, where the swing would
* otherwise carry a DC-coupled gate into inversion.
XMvhp    VCTRL  ghp    VCTRL  VCTRL  sky130_fd_pr__pfet_01v8      w=160  l=0.5   nf=16  ad=46.4  as=46.4  pd=329.3  ps=329.3
XMvhn    VCTRL  ghn    VCTRL  VCTRL  sky130_fd_pr__pfet_01v8      w=160  l=0.5   nf=16  ad=46.4  as=46.4  pd=329.3  ps=329.3
XMvlp    VCTRL  glp    VCTRL  VCTRL  sky130_fd_pr__pfet_01v8      w=70   l=0.5   nf=7   ad=20.3  as=20.3  pd=144.1  ps=144.1
XMvln    VCTRL  gln    VCTRL  VCTRL  sky130_fd_pr__pfet_01v8      w=70   l=0.5   nf=7   ad=20.3  as=20.3  pd=144.1  ps=144.1

* coupling, 2.6 pF each
XCvhp    OUTP   ghp    sky130_fd_pr__cap_mim_m3_1   w=36    l=36
XCvhn    OUTN   ghn    sky130_fd_pr__cap_mim_m3_1   w=36    l=36
XCvlp    OUTP   glp    sky130_fd_pr__cap_mim_m3_1   w=36    l=36
XCvln    OUTN   gln    sky130_fd_pr__cap_mim_m3_1   w=36    l=36

* gate bias, 20 kohm
* Bias settles in about 60 ns, short against the BIAS state. Less resistance
* costs tank Q. The gate and filter resistors are res_high_po, which has no
* voltage coefficient: short res_xhigh_po pieces gave the solver a second
* operating point with these nodes near -100 V.
XRvhp    ghp    vhigh  VSS    sky130_fd_pr__res_high_po    w=0.35  l=17.5
XRvhn    ghn    vhigh  VSS    sky130_fd_pr__res_high_po    w=0.35  l=17.5
XRvlp    glp    vlow   VSS    sky130_fd_pr__res_high_po    w=0.35  l=17.5
XRvln    gln    vlow   VSS    sky130_fd_pr__res_high_po    w=0.35  l=17.5

Cw_vctrl VCTRL  VSS    5f
Cw_ghp   ghp    VSS    3f
Cw_ghn   ghn    VSS    3f
Cw_glp   glp    VSS    3f
Cw_gln   gln    VSS    3f

* ------------------------------------------------------------------------------
* varactor gate reference
* ------------------------------------------------------------------------------
* A beta multiplier's current rises about 1.6 times from -40 to 125 C and is
* higher at ff than at ss, as the varactors' C(V) moves. vhigh is that current
* in xhigh_po (flat over temperature) on an lvt diode, whose falling Vgs trims
* the slope to about 1.25 times. vlow takes about 1.3 times from a divider of
* vhigh and a current of its own. Neither follows VDD as the tank common mode
* does. The ladder is wide, long xhigh_po for the reason given above.
XMbp1    bn     bp     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=80   l=8     nf=8   ad=23.2  as=23.2  pd=164.6  ps=164.6
XMbp2    bp     bp     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=80   l=8     nf=8   ad=23.2  as=23.2  pd=164.6  ps=164.6
XMbn1    bn     bn     VSS    VSS    sky130_fd_pr__nfet_01v8      w=16   l=8            ad=4.64  as=4.64  pd=33.16  ps=33.16
XMbn2    bp     bn     bs     VSS    sky130_fd_pr__nfet_01v8      w=64   l=8     nf=4   ad=18.56 as=18.56 pd=130.3  ps=130.3
XRbs     bs     VSS    VSS    sky130_fd_pr__res_high_po    w=1.41  l=36

Cw_bp    bp     VSS    3f
Cw_bn    bn     VSS    3f

* start-up
XMsup    sx     enb    VDD    VDD    sky130_fd_pr__pfet_01v8      w=0.42 l=8     ad=0.12  as=0.12  pd=2     ps=2
XMsen    sx     bn     VSS    VSS    sky130_fd_pr__nfet_01v8      w=2    l=0.5   ad=0.58  as=0.58  pd=5.16  ps=5.16
XMsof    sx     enb    VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.12  as=0.12  pd=2     ps=2
XMkick   bp     sx     VSS    VSS    sky130_fd_pr__nfet_01v8      w=1    l=0.5   ad=0.29  as=0.29  pd=3.16  ps=3.16

* power-down clamps
XMpdp    bp     EN     VDD    VDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=3.16  ps=3.16
XMpdn    bn     enb    VSS    VSS    sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=3.16  ps=3.16

* vhigh, 60 uA
XMbh     vhigh  bp     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=480  l=8     nf=48  ad=139.2 as=139.2 pd=987.8  ps=987.8
XRbh     vhigh  vdiode VSS    sky130_fd_pr__res_xhigh_po   w=2.85  l=22.4
XMbd     vdiode vdiode VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  w=40   l=1     nf=4   ad=11.6  as=11.6  pd=81.2   ps=81.2

* vlow, 15 uA, with a divider from vhigh
XMbl     vlow   bp     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=120  l=8     nf=12  ad=34.8  as=34.8  pd=247    ps=247
XRbt     vhigh  vlow   VSS    sky130_fd_pr__res_xhigh_po   w=2.85  l=44.6
XRbl     vlow   VSS    VSS    sky130_fd_pr__res_xhigh_po   w=2.85  l=35

* filters, 4 pF
XCfh     vhigh  VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCfl     vlow   VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45

Cw_vhigh vhigh  VSS    3f
Cw_vlow  vlow   VSS    3f
Cw_diode vdiode VSS    2f

* ------------------------------------------------------------------------------
* capacitor bank, binary
* ------------------------------------------------------------------------------
Xb0      OUTP   OUTN   B0     VDD    VSS    capbank

Xb1a     OUTP   OUTN   B1     VDD    VSS    capbank
Xb1b     OUTP   OUTN   B1     VDD    VSS    capbank

Xb2a     OUTP   OUTN   B2     VDD    VSS    capbank
Xb2b     OUTP   OUTN   B2     VDD    VSS    capbank
Xb2c     OUTP   OUTN   B2     VDD    VSS    capbank
Xb2d     OUTP   OUTN   B2     VDD    VSS    capbank

Xb3a     OUTP   OUTN   B3     VDD    VSS    capbank
Xb3b     OUTP   OUTN   B3     VDD    VSS    capbank
Xb3c     OUTP   OUTN   B3     VDD    VSS    capbank
Xb3d     OUTP   OUTN   B3     VDD    VSS    capbank
Xb3e     OUTP   OUTN   B3     VDD    VSS    capbank
Xb3f     OUTP   OUTN   B3     VDD    VSS    capbank
Xb3g     OUTP   OUTN   B3     VDD    VSS    capbank
Xb3h     OUTP   OUTN   B3     VDD    VSS    capbank

.ends vco
