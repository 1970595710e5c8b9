* ==============================================================================
* scl_latch.sp : SCL latch with clock-switched PMOS loads
* ==============================================================================

.subckt scl_latch VDD VSS D DB CK CKB VBP VBN IT Q QB

* ------------------------------------------------------------------------------
* clock coupling and gate bias
* ------------------------------------------------------------------------------
* The NMOS and PMOS clock gates are coupled and biased apart (Design of quadrature
* frequency divider based on SCL, section 2.1), so VBN and VBP can each sit at
* their own best point while CK and CKB carry the tank's 0.9 V common mode.

* tracking clock gate, NMOS
XCtrack  CK     GTRACK  sky130_fd_pr__cap_mim_m3_1  w=8.5 l=8.5      $ 150 fF against 20 fF of gate
XRtrack  VBN    GTRACK  VSS  sky130_fd_pr__res_high_po  w=0.35 l=10  $ 10 kohm, settles in 2 ns

* latch clock gate, NMOS
XChold   CKB    GHOLD   sky130_fd_pr__cap_mim_m3_1  w=8.5 l=8.5
XRhold   VBN    GHOLD   VSS  sky130_fd_pr__res_high_po  w=0.35 l=10

* load gate, PMOS: low while tracking, so the loads are strong then
XCload   CKB    GLOAD   sky130_fd_pr__cap_mim_m3_1  w=10 l=10       $ 200 fF against 40 fF of gate
XRload   VBP    GLOAD   VSS  sky130_fd_pr__res_high_po  w=0.35 l=10

* ------------------------------------------------------------------------------
* latch core
* ------------------------------------------------------------------------------

* tail, 1 mA from ten times the bias diode
XMtail   TAIL   IT      VSS   VSS  sky130_fd_pr__nfet_01v8      w=80 l=0.5 nf=20 ad=23.2 as=23.2 pd=161.2 ps=161.2

* clocked pair
XMcktr   STRACK GTRACK  TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMckho   SHOLD  GHOLD   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16

* tracking pair
XMtrp    QB     D       STRACK VSS sky130_fd_pr__nfet_01v8_lvt  w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMtrn    Q      DB      STRACK VSS sky130_fd_pr__nfet_01v8_lvt  w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16

* cross-coupled pair
XMhop    QB     Q       SHOLD VSS  sky130_fd_pr__nfet_01v8_lvt  w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMhon    Q      QB      SHOLD VSS  sky130_fd_pr__nfet_01v8_lvt  w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16

* clock-switched loads
XMlp     Q      GLOAD   VDD   VDD  sky130_fd_pr__pfet_01v8      w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMln     QB     GLOAD   VDD   VDD  sky130_fd_pr__pfet_01v8      w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16

.ends scl_latch
