* ==============================================================================
* vco.sp : LC VCO with switched-capacitor bank
* ==============================================================================

.subckt vco VDD VSS VCTRL B3 B2 B1 B0 A2 A1 A0 EN IB OUTP OUTN

* ------------------------------------------------------------------------------
* tank
* ------------------------------------------------------------------------------
Xcoil    OUTP   OUTN   VSS    coil

* fixed MIM, split so both plates see each side
* Trimmed for the extracted divider's clock load and the lvt pfets.
XCf1     OUTP   OUTN   sky130_fd_pr__cap_mim_m3_1   w=9.06  l=9.06
XCf2     OUTN   OUTP   sky130_fd_pr__cap_mim_m3_1   w=9.06  l=9.06

Cw_outp  OUTP   VSS    10f
Cw_outn  OUTN   VSS    10f

* ------------------------------------------------------------------------------
* cross-coupled pairs
* ------------------------------------------------------------------------------
* The pfet_01v8 pair is wide so that the tail keeps about 0.2 V, and the
* nfets are lvt for the same headroom. The lvt pfets start the tank at ss,
* -40 C, 1.62 V, where the nfet and pfet_01v8 thresholds (0.66 and 0.92 V)
* left the pair 0.13 mA a side before the swing builds, a net 3.0 mS of loss
* at band 3, A = 111. With them it is 5.2 mS of gain (AC at the operating
* point). An lvt pair alone needs more Vsg at full current and cost 0.2 V of
* swing at slow, 125 C.
XMp1     OUTP   OUTN   VDD    VDD    sky130_fd_pr__pfet_01v8      w=140  l=0.15  ad=40.6   as=40.6   pd=281.2  ps=281.2
XMp2     OUTN   OUTP   VDD    VDD    sky130_fd_pr__pfet_01v8      w=140  l=0.15  ad=40.6   as=40.6   pd=281.2  ps=281.2
XMp3     OUTP   OUTN   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=60   l=0.35  ad=17.4   as=17.4   pd=120.58 ps=120.58
XMp4     OUTN   OUTP   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=60   l=0.35  ad=17.4   as=17.4   pd=120.58 ps=120.58
XMn1     OUTP   OUTN   tail   VSS    sky130_fd_pr__nfet_01v8_lvt  w=48   l=0.15  ad=13.92  as=13.92  pd=97.16  ps=97.16
XMn2     OUTN   OUTP   tail   VSS    sky130_fd_pr__nfet_01v8_lvt  w=48   l=0.15  ad=13.92  as=13.92  pd=97.16  ps=97.16

Cw_tail  tail   VSS    5f

* ------------------------------------------------------------------------------
* tail current DAC
* ------------------------------------------------------------------------------
* reference
* IB_VCO alone rises 1.5 times from -40 to 125 C. XMi1 carries IB and XMi2
* holds its falling Vgs across XRc (res_xhigh_po, nearly flat), so the
* reference is that Vgs/R plus half of IB and rises 7 to 10 % over the range,
* which offsets part of the coil's lower Q when hot. It is 98 to 104 uA at
* slow, 114 to 123 uA at tt and 137 to 151 uA at fast from -40 to 125 C, and
* moves 3.4 to 4.4 % for VDD +-5 % (operating points, schematic).
XMi1     IB     ia     VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  w=40   l=1     nf=4   ad=11.6   as=11.6   pd=82.32  ps=82.32
XMi2     ie     IB     ia     VSS    sky130_fd_pr__nfet_01v8_lvt  w=80   l=1     nf=8   ad=23.2   as=23.2   pd=164.6  ps=164.6
XRc      ia     VSS    VSS    sky130_fd_pr__res_xhigh_po   w=2.85  l=11
XMi3     ie     ia     VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  w=20   l=1     nf=2   ad=5.8    as=5.8    pd=41.16  ps=41.16
XMi4     ie     ie     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=32   l=1     nf=4   ad=9.28   as=9.28   pd=66.32  ps=66.32
XMi5     nref   ie     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=40   l=1     nf=5   ad=11.6   as=11.6   pd=82.9   ps=82.9
XMen     ie     EN     VDD    VDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=3.16   ps=3.16
XMref    nref   nref   VSS    VSS    sky130_fd_pr__nfet_01v8      w=10   l=0.3   ad=2.9    as=2.9    pd=21.16  ps=21.16

Cw_ib    IB     VSS    5f
Cw_ia    ia     VSS    3f
Cw_ie    ie     VSS    3f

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

* gate bias, 5 kohm
* 5 kohm on 2.6 pF and the varactor settles a gate in about 15 ns. res_high_po,
* because res_xhigh_po's voltage coefficient gave a second operating point.
XRvhp    ghp    vhigh  VSS    sky130_fd_pr__res_high_po    w=0.35  l=4.1
XRvhn    ghn    vhigh  VSS    sky130_fd_pr__res_high_po    w=0.35  l=4.1
XRvlp    glp    vlow   VSS    sky130_fd_pr__res_high_po    w=0.35  l=4.1
XRvln    gln    vlow   VSS    sky130_fd_pr__res_high_po    w=0.35  l=4.1

Cw_vctrl VCTRL  VSS    5f
Cw_ghp   ghp    VSS    3f
Cw_ghn   ghn    VSS    3f
Cw_glp   glp    VSS    3f
Cw_gln   gln    VSS    3f

* ------------------------------------------------------------------------------
* varactor gate reference
* ------------------------------------------------------------------------------
* The local beta multiplier's current rises about 1.7 times from -40 to
* 125 C. Two regulated buffers turn it into the gate levels, so the levels
* follow neither VDD nor the swing. vhigh is held nearly flat over
* temperature, because the tank drifts little on its own. Every resistor
* inside their loops is res_high_po, because res_xhigh_po's voltage
* coefficient let the operating point run off to kilovolts.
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

* vhigh
* The buffer drives 38 to 79 uA into a string and two stacked lvt diodes,
* whose falling Vgs offsets the string's rising share over temperature. The
* diodes are wide so that they sit near weak inversion. vhigh must stay near
* 1.3 V or above when hot, or the upper group's gates reach inversion on the
* swing and the bands fold at fast, 125 C. The loop holds the string's tap at
* a replica of its lower part at a quarter of the current.
XRh1     vhigh  th     VSS    sky130_fd_pr__res_high_po    w=1.41  l=14.4
XRh2     th     vdiode VSS    sky130_fd_pr__res_high_po    w=1.41  l=19.35
XMbd1    vdiode vdiode vd2    VSS    sky130_fd_pr__nfet_01v8_lvt  w=400  l=1     nf=8   ad=116   as=116   pd=801.2  ps=801.2
XMbd2    vd2    vd2    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  w=400  l=1     nf=8   ad=116   as=116   pd=801.2  ps=801.2

* Carries th to vhigh above about 1 MHz, so the amplifier's noise reaches
* vhigh at unity there instead of through the string's ratio.
XCh1     vhigh  th     sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCh2     vhigh  th     sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCh3     vhigh  th     sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCh4     vhigh  th     sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCh5     vhigh  th     sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCh6     vhigh  th     sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCh7     vhigh  th     sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCh8     vhigh  th     sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCh9     vhigh  th     sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCh10    vhigh  th     sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCh11    vhigh  th     sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCh12    vhigh  th     sky130_fd_pr__cap_mim_m3_1   w=45    l=45

* replica
XMbr     thr    bp     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=88   l=8     nf=11  ad=25.5  as=25.5  pd=181.4  ps=181.4
XRhr     thr    vdr    VSS    sky130_fd_pr__res_high_po    w=1.41  l=79.25
XMbdr1   vdr    vdr    vdr2   VSS    sky130_fd_pr__nfet_01v8_lvt  w=100  l=1     nf=2   ad=29    as=29    pd=201.2  ps=201.2
XMbdr2   vdr2   vdr2   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  w=100  l=1     nf=2   ad=29    as=29    pd=201.2  ps=201.2
XCfh     thr    VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45

* target filter, near 10 kHz
* No gate charge reaches the target, so a slow filter here costs no settling.
XRth     thr    thf    VSS    sky130_fd_pr__res_high_po    w=0.35  l=450
XCth1    thf    VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCth2    thf    VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCth3    thf    VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCth4    thf    VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCth5    thf    VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCth6    thf    VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCth7    thf    VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCth8    thf    VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45

* amplifier, 160 uA tail
* The wide pair and large tail are for thermal noise, and the loads are wide
* so that the pair keeps about 0.2 V at slow, -40 C.
XMht     hs     bn     VSS    VSS    sky130_fd_pr__nfet_01v8      w=256  l=8     nf=16  ad=74.24 as=74.24 pd=521.3  ps=521.3
XMh1     hd     th     hs     VSS    sky130_fd_pr__nfet_01v8_lvt  w=160  l=2     nf=16  ad=46.4  as=46.4  pd=329.3  ps=329.3
XMh2     hx     thf    hs     VSS    sky130_fd_pr__nfet_01v8_lvt  w=160  l=2     nf=16  ad=46.4  as=46.4  pd=329.3  ps=329.3
XMh3     hd     hd     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=128  l=4     nf=16  ad=37.12 as=37.12 pd=260.6  ps=260.6
XMh4     hx     hd     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=128  l=4     nf=16  ad=37.12 as=37.12 pd=260.6  ps=260.6
XCch     hx     VDD    sky130_fd_pr__cap_mim_m3_1   w=10    l=10
XMhoff   hx     EN     VDD    VDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=3.16  ps=3.16

* output, wide enough for 80 uA with 0.15 V across it at 1.62 V
XMho     vhigh  hx     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt   w=40   l=0.5   nf=4   ad=11.6  as=11.6  pd=81.2   ps=81.2

* vlow
* The target is a fifth of vhigh plus a current of its own, so vlow rises
* about 0.3 V from -40 to 125 C. It is held by an amplifier and an nfet sink.
XMbl     tl     bp     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=300  l=8     nf=30  ad=87    as=87    pd=616.6  ps=616.6
XRbt     vhigh  tl     VSS    sky130_fd_pr__res_high_po    w=1.41  l=264
XRbl     tl     VSS    VSS    sky130_fd_pr__res_high_po    w=1.41  l=74.5
XCfl     tl     VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45

* target filter, near 20 kHz
XRtl     tl     tlf    VSS    sky130_fd_pr__res_high_po    w=0.35  l=450
XCtl1    tlf    VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCtl2    tlf    VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCtl3    tlf    VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCtl4    tlf    VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45

* amplifier, 40 uA tail
* Long loads for flicker noise, with the compensation scaled for the pair.
XMlt     ls     bp     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=320  l=8     nf=32  ad=92.8  as=92.8  pd=658.6  ps=658.6
XMl1     ld     vlow   ls     VDD    sky130_fd_pr__pfet_01v8_lvt   w=32   l=1     nf=4   ad=9.28  as=9.28  pd=66.32  ps=66.32
XMl2     lx     tlf    ls     VDD    sky130_fd_pr__pfet_01v8_lvt   w=32   l=1     nf=4   ad=9.28  as=9.28  pd=66.32  ps=66.32
XMl3     ld     ld     VSS    VSS    sky130_fd_pr__nfet_01v8      w=4    l=4            ad=1.16  as=1.16  pd=8.58   ps=8.58
XMl4     lx     ld     VSS    VSS    sky130_fd_pr__nfet_01v8      w=4    l=4            ad=1.16  as=1.16  pd=8.58   ps=8.58
XCcl     lx     VSS    sky130_fd_pr__cap_mim_m3_1   w=14    l=14
XMloff   lx     enb    VSS    VSS    sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=3.16  ps=3.16

* output, 40 uA pull-up and an nfet sink
XMlu     vlow   bp     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt  w=320  l=8     nf=32  ad=92.8  as=92.8  pd=658.6  ps=658.6
XMlo     vlow   lx     VSS    VSS    sky130_fd_pr__nfet_01v8      w=10   l=0.5   nf=2   ad=2.9   as=2.9   pd=20.58  ps=20.58

* target filter bypass after EN
* The target filters would take tens of microseconds to charge from EN, so
* switches short their resistors until a timer of about 9 us runs out. The
* beta multiplier's own start takes several microseconds at slow, -40 C, and
* the targets must have settled before the filters hold them. The timer runs
* from EN and is cleared while EN is low.
XRtm     EN     tmr    VSS    sky130_fd_pr__res_high_po    w=0.35  l=2000
XCtm1    tmr    VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XCtm2    tmr    VSS    sky130_fd_pr__cap_mim_m3_1   w=45    l=45
XMtr     tmr    enb    VSS    VSS    sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=3.16   ps=3.16
XMt1p    tdone  tmr    VDD    VDD    sky130_fd_pr__pfet_01v8      w=1    l=1     ad=0.29  as=0.29  pd=3.16   ps=3.16
XMt1n    tdone  tmr    VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.5  l=1     ad=0.145 as=0.145 pd=2.16   ps=2.16
XMt2p    fastb  tdone  VDD    VDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=3.16   ps=3.16
XMt3p    fastb  EN     VDD    VDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=3.16   ps=3.16
XMt2n    fastb  tdone  tn     VSS    sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=3.16   ps=3.16
XMt3n    tn     EN     VSS    VSS    sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=3.16   ps=3.16
XMt4p    fast   fastb  VDD    VDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=3.16   ps=3.16
XMt4n    fast   fastb  VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=2.16   ps=2.16
XMyhp    thf    fastb  thr    VDD    sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMyhn    thf    fast   thr    VSS    sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMylp    tlf    fastb  tl     VDD    sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMyln    tlf    fast   tl     VSS    sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58

Cw_vhigh vhigh  VSS    3f
Cw_vlow  vlow   VSS    3f
Cw_th    th     VSS    2f
Cw_thr   thr    VSS    2f
Cw_thf   thf    VSS    2f
Cw_tl    tl     VSS    2f
Cw_tlf   tlf    VSS    2f
Cw_tmr   tmr    VSS    2f
Cw_fastb fastb  VSS    2f
Cw_fast  fast   VSS    2f
Cw_hx    hx     VSS    2f
Cw_lx    lx     VSS    2f
Cw_diode vdiode VSS    2f
Cw_vd2   vd2    VSS    2f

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
