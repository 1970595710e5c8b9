* ==============================================================================
* cp.sp : current-steering charge pump with dummy-branch buffer
* ==============================================================================

.subckt cp VDD VSS UP UPB DN DNB EN PIN VPIN IB IB_UGB VCTRL

* ------------------------------------------------------------------------------
* enable logic, ENI = EN and not PIN
* ------------------------------------------------------------------------------
Xi1_p    PINB PIN  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=3.16 ps=3.16
Xi1_n    PINB PIN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
Xn2_pa   ENIB EN   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xn2_pb   ENIB PINB VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xn2_na   ENIB EN   NAND VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xn2_nb   NAND PINB VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xi2_p    ENI  ENIB VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=5.16 ps=5.16
Xi2_n    ENI  ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=3.16 ps=3.16
Cw_eni   ENI  VSS 3f
Cw_enib  ENIB VSS 3f

* ------------------------------------------------------------------------------
* NMOS reference and sink, 50 uA in, 200 uA out
* ------------------------------------------------------------------------------
* The input diode is a wide-swing cascode, so its lower device sits at the same drain
* voltage as the sink's. The sink is wide for a low overdrive, because at the bottom of
* the window the switches leave it about 0.3 V.
Xnr_c    IB   VCN  NRX  VSS sky130_fd_pr__nfet_01v8 w=32  l=0.5 nf=4  ad=9.28 as=9.28 pd=65   ps=65
Xnr      NRX  IB   VSS  VSS sky130_fd_pr__nfet_01v8 w=32  l=1   nf=4  ad=9.28 as=9.28 pd=65   ps=65
Xns      NSX  IB   VSS  VSS sky130_fd_pr__nfet_01v8 w=128 l=1   nf=16 ad=37.1 as=37.1 pd=257  ps=257   $ x4
Xns_c    ND   VCN  NSX  VSS sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=16 ad=37.1 as=37.1 pd=257  ps=257
Cw_nd    ND   VSS 5f

* feed for the PMOS reference, 50 uA
Xnm      NMX  IB   VSS  VSS sky130_fd_pr__nfet_01v8 w=32  l=1   nf=4  ad=9.28 as=9.28 pd=65   ps=65
Xnm_c    PG   VCN  NMX  VSS sky130_fd_pr__nfet_01v8 w=32  l=0.5 nf=4  ad=9.28 as=9.28 pd=65   ps=65

* ------------------------------------------------------------------------------
* PMOS reference and source, 50 uA in, 200 uA out
* ------------------------------------------------------------------------------
* The reference and source are pfet_01v8, whose larger Vsg leaves the reference's cascode
* saturated at ff, 125 C. With lvt devices there it sat in triode, so the reference's
* lower device ran at a smaller drain voltage than the source's and Iup came out high.
* The source is wide for a low overdrive, because at the top of the window the switches
* leave it and its cascode about 0.3 V.
Xpr      PRX  PG   VDD  VDD sky130_fd_pr__pfet_01v8     w=128 l=1   nf=16 ad=37.1 as=37.1 pd=257  ps=257
Xpr_c    PG   VCP  PRX  VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 nf=16 ad=37.1 as=37.1 pd=257  ps=257
Xps      PSX  PG   VDD  VDD sky130_fd_pr__pfet_01v8     w=512 l=1   nf=64 ad=148  as=148  pd=1025 ps=1025  $ x4
Xps_c    PU   VCP  PSX  VDD sky130_fd_pr__pfet_01v8_lvt w=512 l=0.5 nf=64 ad=148  as=148  pd=1025 ps=1025
Cw_pu    PU   VSS 5f
Cw_pg    PG   VSS 5f

* ------------------------------------------------------------------------------
* cascode gate biases, 12.5 uA each
* ------------------------------------------------------------------------------
* Each gate is a replica of its cascode at the cascode's current density, standing on a
* res_high_po of the pump reference's type. IB is VDD/4 across that type, so the lower
* devices keep a fixed share of VDD at every corner while the cascode's Vgs is tracked.
* The sink's resistor is half the source's, because at the bottom of the window the NMOS
* switches leave the sink and its cascode only about 0.3 V.
Xbn_p    VCN  PG   VDD  VDD sky130_fd_pr__pfet_01v8     w=32 l=1   nf=4 ad=9.28 as=9.28 pd=65   ps=65
Xbn_d    VCN  VCN  VNR  VSS sky130_fd_pr__nfet_01v8     w=8  l=0.5      ad=2.32 as=2.32 pd=17.2 ps=17.2
Xbn_r    VNR  VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=51   $ one 12 kohm unit
* The VCN and PG loops can both rest at zero current, so a weak leaker keeps VCN alive.
Xbn_su   VCN  VSS  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=10 ad=0.12 as=0.12 pd=2 ps=2
* The operating point search can stall on these loops (design failures, section 1.5), so
* ngspice starts them near the working loop. A nodeset only seeds the first iterations;
* the solution is found with every node free.
.nodeset v(PG)=0.6 v(VCN)=0.9 v(VCP)=0.85
Xbp_n    VCP  IB   VSS  VSS sky130_fd_pr__nfet_01v8     w=8  l=1        ad=2.32 as=2.32 pd=17.2 ps=17.2
Xbp_d    VCP  VCP  VPR  VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=65   ps=65
Xbp_r    VDD  VPR  VSS sky130_fd_pr__res_high_po w=1.41 l=102  $ 24 kohm
Cw_vcn   VCN  VSS 3f
Cw_vcp   VCP  VSS 3f

* ------------------------------------------------------------------------------
* switch drivers
* ------------------------------------------------------------------------------
* Each switch gate is driven by one design of gate and inverter. The gate is an inverter
* with one series and one shunt device a side, wired as a NAND with ENI or a NOR with
* ENIB by its tie-offs alone, so all four lines carry the same devices and delay. ENI
* low turns both output switches off and both dummy switches on, so the two currents
* flow into DUM, which holds VCTRL.
* The gate's stacked PMOS are 2.5 times its NMOS, so that at the typical corner its rise and
* fall are equal and the pulse at an NMOS switch is as wide as at a PMOS switch. The inverter
* swings one switch of each kind well within the shortest reset overlap. The shunt devices
* only hold a gate while ENI is low, so they are minimum size.

*        drain    gate  source body
Xdpo_ps  DPO_P    ENIB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=11.16 ps=11.16
Xdpo_pi  DPO      UPB   DPO_P VDD  sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=11.16 ps=11.16
Xdpo_ni  DPO      UPB   DPO_N VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xdpo_ns  DPO_N    VDD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xdpo_pf  DPO      VDD   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xdpo_nf  DPO      ENIB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xdpo_po  SWP_OUT  DPO   VDD   VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xdpo_no  SWP_OUT  DPO   VSS   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

Xdpd_ps  DPD_P    VSS   VDD   VDD  sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=11.16 ps=11.16
Xdpd_pi  DPD      UP    DPD_P VDD  sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=11.16 ps=11.16
Xdpd_ni  DPD      UP    DPD_N VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xdpd_ns  DPD_N    ENI   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xdpd_pf  DPD      ENI   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xdpd_nf  DPD      VSS   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xdpd_po  SWP_DUM  DPD   VDD   VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xdpd_no  SWP_DUM  DPD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

Xdno_ps  DNO_P    VSS   VDD   VDD  sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=11.16 ps=11.16
Xdno_pi  DNO      DN    DNO_P VDD  sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=11.16 ps=11.16
Xdno_ni  DNO      DN    DNO_N VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xdno_ns  DNO_N    ENI   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xdno_pf  DNO      ENI   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xdno_nf  DNO      VSS   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xdno_po  SWN_OUT  DNO   VDD   VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xdno_no  SWN_OUT  DNO   VSS   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

Xdnd_ps  DND_P    ENIB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=11.16 ps=11.16
Xdnd_pi  DND      DNB   DND_P VDD  sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=11.16 ps=11.16
Xdnd_ni  DND      DNB   DND_N VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xdnd_ns  DND_N    VDD   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xdnd_pf  DND      VDD   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xdnd_nf  DND      ENIB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
Xdnd_po  SWN_DUM  DND   VDD   VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xdnd_no  SWN_DUM  DND   VSS   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

Cw_dpo      DPO      VSS 1f
Cw_dpd      DPD      VSS 1f
Cw_dno      DNO      VSS 1f
Cw_dnd      DND      VSS 1f
Cw_swp_out  SWP_OUT  VSS 2f
Cw_swp_dum  SWP_DUM  VSS 2f
Cw_swn_out  SWN_OUT  VSS 2f
Cw_swn_dum  SWN_DUM  VSS 2f

* ------------------------------------------------------------------------------
* steering switches
* ------------------------------------------------------------------------------
* The PMOS switches are regular pfet at the NMOS switches' length. The lvt device's
* least length is 0.35 um, which would triple the gate load for the same drop. At 24 um
* a PMOS switch drops what a 4 um NMOS switch drops at the mirrored point of the window,
* so the two sides switch alike. Output and dummy switches are equal, so PU and ND stay
* put when the current is steered.
Xsd_o    ND   SWN_OUT  VCTRL  VSS sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xsd_d    ND   SWN_DUM  DUM    VSS sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xsu_o    PU   SWP_OUT  VCTRL  VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=49.2 ps=49.2
Xsu_d    PU   SWP_DUM  DUM    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=49.2 ps=49.2

* Each NMOS gate line carries a copy of a PMOS switch and each PMOS line a copy of an
* NMOS switch, so all four drivers see one switch of each kind.
Xld_no   VDD  SWN_OUT  VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=49.2 ps=49.2
Xld_nd   VDD  SWN_DUM  VDD    VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=49.2 ps=49.2
Xld_po   VSS  SWP_OUT  VSS    VSS sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xld_pd   VSS  SWP_DUM  VSS    VSS sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

* ------------------------------------------------------------------------------
* unity-gain buffer on the dummy node
* ------------------------------------------------------------------------------
* NMOS- and PMOS-input stages drive DUM in parallel, so the buffer follows VCTRL over the
* whole window, and each tail alone gives 50 uA of slew. While PIN is high a second tail
* in each stage adds about 150 uA, so the buffer drives the filter's resistor to VPIN with a
* low output resistance, and the extra current costs nothing in lock.
Xub_d    IB_UGB IB_UGB VSS VSS sky130_fd_pr__nfet_01v8     w=4  l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ 20 uA in
Xub_tn   UTN  IB_UGB VSS VSS sky130_fd_pr__nfet_01v8     w=10 l=1 ad=2.9  as=2.9  pd=21.2 ps=21.2  $ 50 uA
Xub_bn   UPB1 IB_UGB VSS VSS sky130_fd_pr__nfet_01v8     w=2  l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ 10 uA
Xub_bp   UPB1 UPB1   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xub_tp   UTP  UPB1   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=5 ad=5.8  as=5.8  pd=41.2 ps=41.2  $ 50 uA

* pre-charge tails
* The boost tails are switched at their gates, so no switch sits in series with a tail.
Xub_gn   GTN  PIN  IB_UGB VSS sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xub_on   GTN  PINB VSS    VSS sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xub_gp   GTP  PINB UPB1   VDD sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xub_op   GTP  PIN  VDD    VDD sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xub_xn   UTN  GTN  VSS    VSS sky130_fd_pr__nfet_01v8     w=32 l=1 nf=8  ad=9.28 as=9.28 pd=65  ps=65   $ 160 uA
Xub_xp   UTP  GTP  VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=15 ad=17.4 as=17.4 pd=121 ps=121  $ 150 uA
Cw_gtn   GTN  VSS 2f
Cw_gtp   GTP  VSS 2f

* NMOS-input stage
* The pair is nfet_01v8_lvt, so its tail keeps its headroom at mid-window at ss, -40 C with
* the pre-charge current. Both pairs keep their size, because their gates load VCTRL in lock
* and are part of the filter's C2.
Xun_1    UNA  BIN  UTN  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
Xun_2    DUM  DUM  UTN  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
Xun_l1   UNA  UNA  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
Xun_l2   DUM  UNA  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2

* PMOS-input stage
Xup_1    UPA  BIN  UTP  VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=65.2 ps=65.2
Xup_2    DUM  DUM  UTP  VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=65.2 ps=65.2
Xup_l1   UPA  UPA  VSS  VSS sky130_fd_pr__nfet_01v8     w=8  l=1 ad=2.32 as=2.32 pd=17.2 ps=17.2
Xup_l2   DUM  UPA  VSS  VSS sky130_fd_pr__nfet_01v8     w=8  l=1 ad=2.32 as=2.32 pd=17.2 ps=17.2

Xu_cd    DUM  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ holds DUM through one-sided pulses
Cw_dum   DUM  VSS 10f
Cw_bin   BIN  VSS 3f
Cw_utn   UTN  VSS 2f
Cw_utp   UTP  VSS 2f

* ------------------------------------------------------------------------------
* pre-charge switches
* ------------------------------------------------------------------------------
* The NMOS half of the DUM switch is a wide nfet_01v8_lvt, because at mid-window at ss,
* -40 C a standard pair is nearly off and its drop held VCTRL under VPIN. It stays off
* in lock with only the buffer's offset across it, so its leakage is small.
Xs1_n    VCTRL PINB BIN  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xs1_p    VCTRL PIN  BIN  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xs2_n    VPIN  PIN  BIN  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xs2_p    VPIN  PINB BIN  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xs3_n    DUM   PIN  VCTRL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
Xs3_p    DUM   PINB VCTRL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.2 ps=17.2

.ends cp
