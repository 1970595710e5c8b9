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
* voltage as the sink's.
Xnr_c    IB   VCN  NRX  VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
Xnr      NRX  IB   VSS  VSS sky130_fd_pr__nfet_01v8 w=16 l=1   nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
Xns      NSX  IB   VSS  VSS sky130_fd_pr__nfet_01v8 w=64 l=1   nf=8 ad=18.6 as=18.6 pd=129  ps=129   $ x4
Xns_c    ND   VCN  NSX  VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=18.6 as=18.6 pd=129  ps=129
Cw_nd    ND   VSS 5f

* feed for the PMOS reference, 50 uA
Xnm      NMX  IB   VSS  VSS sky130_fd_pr__nfet_01v8 w=16 l=1   nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
Xnm_c    PG   VCN  NMX  VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2

* ------------------------------------------------------------------------------
* PMOS reference and source, 50 uA in, 200 uA out
* ------------------------------------------------------------------------------
Xpr      PRX  PG   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=64  l=1   nf=8  ad=18.6 as=18.6 pd=129  ps=129
Xpr_c    PG   VCP  PRX  VDD sky130_fd_pr__pfet_01v8_lvt w=64  l=0.5 nf=8  ad=18.6 as=18.6 pd=129  ps=129
Xps      PSX  PG   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=256 l=1   nf=32 ad=74.2 as=74.2 pd=513  ps=513   $ x4, low Vov for headroom at 1.35 V
Xps_c    PU   VCP  PSX  VDD sky130_fd_pr__pfet_01v8_lvt w=256 l=0.5 nf=32 ad=74.2 as=74.2 pd=513  ps=513
Cw_pu    PU   VSS 5f
Cw_pg    PG   VSS 5f

* ------------------------------------------------------------------------------
* cascode gate biases, 12.5 uA each
* ------------------------------------------------------------------------------
Xbn_p    VCN  PG   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
Xbn_d    VCN  VCN  VSS  VSS sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
* The VCN and PG loops can both rest at zero current, so a weak leaker keeps VCN alive.
Xbn_su   VCN  VSS  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=10 ad=0.12 as=0.12 pd=2 ps=2
Xbp_n    VCP  IB   VSS  VSS sky130_fd_pr__nfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xbp_d    VCP  VCP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=11.2 ps=11.2
Cw_vcn   VCN  VSS 3f
Cw_vcp   VCP  VSS 3f

* ------------------------------------------------------------------------------
* steering switches
* ------------------------------------------------------------------------------
* ENI gates each branch with a series device on the VCTRL side and a parallel device on
* the dummy side, so the PFD edges reach the switches without extra logic delay.
Xsd_1    ND   DN   NDS  VSS sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xsd_2    NDS  ENI  VCTRL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xsd_3    ND   DNB  DUM  VSS sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xsd_4    ND   ENIB DUM  VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xsu_1    PU   UPB  PUS  VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.4 as=10.4 pd=73.2 ps=73.2
Xsu_2    PUS  ENIB VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.4 as=10.4 pd=73.2 ps=73.2
Xsu_3    PU   UP   DUM  VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=49.2 ps=49.2
Xsu_4    PU   ENI  DUM  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=5.16 ps=5.16
Cw_nds   NDS  VSS 2f
Cw_pus   PUS  VSS 2f

* ------------------------------------------------------------------------------
* unity-gain buffer on the dummy node
* ------------------------------------------------------------------------------
* NMOS- and PMOS-input stages drive DUM in parallel, so the buffer follows VCTRL over the
* whole window, and each tail alone gives 50 uA of slew.
Xub_d    IB_UGB IB_UGB VSS VSS sky130_fd_pr__nfet_01v8     w=4  l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ 20 uA in
Xub_tn   UTN  IB_UGB VSS VSS sky130_fd_pr__nfet_01v8     w=10 l=1 ad=2.9  as=2.9  pd=21.2 ps=21.2  $ 50 uA
Xub_bn   UPB1 IB_UGB VSS VSS sky130_fd_pr__nfet_01v8     w=2  l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ 10 uA
Xub_bp   UPB1 UPB1   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xub_tp   UTP  UPB1   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=5 ad=5.8  as=5.8  pd=41.2 ps=41.2  $ 50 uA

* NMOS-input stage
Xun_1    UNA  BIN  UTN  VSS sky130_fd_pr__nfet_01v8     w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
Xun_2    DUM  DUM  UTN  VSS sky130_fd_pr__nfet_01v8     w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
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
Xs1_n    VCTRL PINB BIN  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xs1_p    VCTRL PIN  BIN  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xs2_n    VPIN  PIN  BIN  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xs2_p    VPIN  PINB BIN  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xs3_n    DUM   PIN  VCTRL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xs3_p    DUM   PINB VCTRL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.2 ps=17.2

.ends cp
