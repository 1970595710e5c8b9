* ==============================================================================
* div2.sp : SCL quadrature divide-by-2 with its bias
* ==============================================================================

.subckt div2 VDD VSS CKP CKN IB IP IN QP QN

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------

* tail reference, 100 uA in
XMref    IB     IB      VSS   VSS  sky130_fd_pr__nfet_01v8      w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* VBP: pfet diode at the loads' own length, so VBP follows the PMOS threshold
XMbpsink VBP    IB      VSS   VSS  sky130_fd_pr__nfet_01v8      w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16     $ 50 uA
XRbp     VBPD   VBP     VSS   sky130_fd_pr__res_high_po  w=0.35 l=4                                         $ 4 kohm, 0.2 V below the diode
XMbpdio  VBPD   VBPD    VDD   VDD  sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* VBN: replica of a clock device sitting on 0.25 V of tail headroom
XMbnsrc  VBN    VBPD    VDD   VDD  sky130_fd_pr__pfet_01v8      w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16    $ 50 uA
XMbndio  VBN    VBN     VBNS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16    $ clock density, 50 uA/um
XRbn     VBNS   VSS     VSS   sky130_fd_pr__res_high_po  w=0.35 l=5                                         $ 5 kohm

* bias decoupling
XCit     IB     VSS     sky130_fd_pr__cap_mim_m3_1  w=20 l=20
XCbp     VBP    VDD     sky130_fd_pr__cap_mim_m3_1  w=20 l=20
XCbn     VBN    VSS     sky130_fd_pr__cap_mim_m3_1  w=20 l=20

* ------------------------------------------------------------------------------
* latch ring
* ------------------------------------------------------------------------------
* The slave's output is fed back crossed, so the ring inverts once and toggles
* every clock period. Q is the slave and lags I by 90 degrees.

Xmaster  VDD VSS QN QP CKP CKN VBP VBN IB IP IN  scl_latch
Xslave   VDD VSS IP IN CKN CKP VBP VBN IB QP QN  scl_latch

.ends div2
