* ==============================================================================
* pfd.sp : tri-state phase-frequency detector with a self-timed reset
* ==============================================================================

.subckt pfd VDD VSS REF FB UP UPB DN DNB

* ------------------------------------------------------------------------------
* flip-flops
* ------------------------------------------------------------------------------

Xffup  REF  VDD  RSTB  VSS VSS VDD VDD  QUP  sky130_fd_sc_hd__dfrtp_1
Xffdn  FB   VDD  RSTB  VSS VSS VDD VDD  QDN  sky130_fd_sc_hd__dfrtp_1

Cw_QUP  QUP  VSS  2f
Cw_QDN  QDN  VSS  2f

* ------------------------------------------------------------------------------
* reset
* ------------------------------------------------------------------------------
* The reset is self-timed and ends once the first flip-flop has cleared, so the
* second must clear in the same pulse. The AOI starts the reset after one gate, and
* the AND's copy of QUP and QDN holds it one gate longer after the first clears,
* which keeps the pulse past the cells' least reset width at ff without adding to
* the UP/DN overlap, the time for which the pump's noise reaches the filter.

Xrand  QUP  QDN  VSS VSS VDD VDD  RHLD  sky130_fd_sc_hd__and2_1
Xraoi  QUP  QDN  RHLD  VSS VSS VDD VDD  RSTB  sky130_fd_sc_hd__a21oi_1

Cw_RHLD  RHLD  VSS  1f
Cw_RSTB  RSTB  VSS  3f

* ------------------------------------------------------------------------------
* UP drivers
* ------------------------------------------------------------------------------
* The true output passes two inverters and the complement an always-on
* transmission gate and one inverter, so UP and UPB cross near mid-rail.

XPu1   UPI   QUP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=3.16 ps=3.16
XNu1   UPI   QUP  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPut   QUP   VSS  UPT  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XNut   QUP   VDD  UPT  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00

XPu2   UP    UPI  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=5.16 ps=5.16
XNu2   UP    UPI  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=3.16 ps=3.16
XPu3   UPB   UPT  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=5.16 ps=5.16
XNu3   UPB   UPT  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=3.16 ps=3.16

Cw_UPI  UPI  VSS  1f
Cw_UPT  UPT  VSS  1f
Cw_UP   UP   VSS  3f
Cw_UPB  UPB  VSS  3f

* ------------------------------------------------------------------------------
* DN drivers
* ------------------------------------------------------------------------------

XPd1   DNI   QDN  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=3.16 ps=3.16
XNd1   DNI   QDN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
XPdt   QDN   VSS  DNT  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XNdt   QDN   VDD  DNT  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00

XPd2   DN    DNI  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=5.16 ps=5.16
XNd2   DN    DNI  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=3.16 ps=3.16
XPd3   DNB   DNT  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.580 as=0.580 pd=5.16 ps=5.16
XNd3   DNB   DNT  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.290 as=0.290 pd=3.16 ps=3.16

Cw_DNI  DNI  VSS  1f
Cw_DNT  DNT  VSS  1f
Cw_DN   DN   VSS  3f
Cw_DNB  DNB  VSS  3f

.ends pfd
