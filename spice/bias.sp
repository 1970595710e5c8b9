* ==============================================================================
* bias.sp : beta-multiplier bias, VPIN divider and pump reference
* ==============================================================================

.subckt bias VDD VSS EN IB_CP IB_UGB IB_DIV IB_C2C IB_AMP IB_VCO VPIN

* ------------------------------------------------------------------------------
* enable inverter
* ------------------------------------------------------------------------------
Xinv_p   ENB EN  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xinv_n   ENB EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16

* ------------------------------------------------------------------------------
* beta multiplier, 10 uA per branch
* ------------------------------------------------------------------------------
* pfet_01v8_lvt on top because a standard pfet diode plus an nfet diode does not fit
* under 1.71 V.
Xbm_p1   VBN  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2  l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xbm_p2   VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2  l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xbm_n1   VBN  VBN VSS VSS sky130_fd_pr__nfet_01v8     w=4  l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xbm_n2   VBP  VBN NS  VSS sky130_fd_pr__nfet_01v8     w=16 l=2 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2  $ K = 4
Xbm_rs   NS   VSS VSS sky130_fd_pr__res_high_po w=1.41 l=36  $ sets 10 uA
Cw_vbp   VBP  VSS 5f
Cw_vbn   VBN  VSS 5f

* start-up
* The kick device pulls VBP low until VBN rises and the sense device pulls SX down.
Xsu_pu   SX   ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8  ad=0.12 as=0.12 pd=2 ps=2
Xsu_sn   SX   VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xsu_off  SX   ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
Xsu_kick VBP  SX  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16

* power-down clamps
Xpd_bp   VBP  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xpd_bn   VBN  ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* ------------------------------------------------------------------------------
* mirror outputs, 10 uA per 2 um finger
* ------------------------------------------------------------------------------
Xo_ugb   IB_UGB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4  l=2 nf=2  ad=1.16 as=1.16 pd=9.16 ps=9.16  $ 20 uA
Xo_div   IB_DIV VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=10 ad=5.8  as=5.8  pd=41.2 ps=41.2  $ 100 uA
Xo_c2c   IB_C2C VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=2 nf=4  ad=2.32 as=2.32 pd=17.2 ps=17.2  $ 40 uA
Xo_amp   IB_AMP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2  l=2 nf=1  ad=0.58 as=0.58 pd=5.16 ps=5.16  $ 10 uA
Xo_vco   IB_VCO VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=10 ad=5.8  as=5.8  pd=42.4 ps=42.4  $ 50 uA, long for 0.3 V of headroom

* ------------------------------------------------------------------------------
* VPIN divider, with a VDD/4 tap for the pump reference
* ------------------------------------------------------------------------------
Xvp_sp   VT   ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xvp_r1   VT   V3   VSS sky130_fd_pr__res_high_po w=0.35 l=65  $ 72 kohm
Xvp_r2   V3   VPIN VSS sky130_fd_pr__res_high_po w=0.35 l=65
Xvp_r3   VPIN VQ   VSS sky130_fd_pr__res_high_po w=0.35 l=65
Xvp_r4   VQ   VB   VSS sky130_fd_pr__res_high_po w=0.35 l=65
Xvp_sn   VB   EN  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xvp_c    VPIN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ filter, 0.8 pF
Cw_vpin  VPIN VSS 5f
Cw_vq    VQ   VSS 5f

* ------------------------------------------------------------------------------
* pump reference, VDD/4 across R_ref
* ------------------------------------------------------------------------------
* R_ref is one unit of the loop-filter resistor (12 kohm), so the branch runs 37.5 uA and
* the output mirror scales it by 4/3. Forcing VDD/4 rather than VPIN leaves the follower
* enough drain headroom for a diode at normal current density.
Xot_t    OT   VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ 10 uA tail
Xot_a    OA   VQ  OT  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xot_b    OG   RF  OT  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xot_la   OA   OA  VSS VSS sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16  $ diode near the follower gate level
Xot_lb   OG   OA  VSS VSS sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xot_c    OG   VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ dominant pole
Xot_pd   OG   ENB VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=2 ps=2
Cw_og    OG   VSS 2f

Xrf_f    VPG  OG  RF  VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8  ad=11.6 as=11.6 pd=81.2 ps=81.2
Xrf_r    RF   VSS VSS sky130_fd_pr__res_high_po w=1.41 l=51    $ same unit as the filter resistor
Cw_rf    RF   VSS 5f

Xrf_pd   VPG  VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=6 ad=8.7  as=8.7  pd=61.2 ps=61.2  $ 37.5 uA
Xrf_out  IB_CP VPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=11.6 as=11.6 pd=81.2 ps=81.2  $ 50 uA
Xrf_off  VPG  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Cw_vpg   VPG  VSS 5f

.ends bias
