* ==============================================================================
* capbank.sp : one switched MIM cell of the VCO bank
* ==============================================================================

.subckt capbank P N B VSS

* MIM, each side
XCp      P      sp     sky130_fd_pr__cap_mim_m3_1   w=5.85  l=5.85
XCn      N      sn     sky130_fd_pr__cap_mim_m3_1   w=5.85  l=5.85

* switch
XMsw     sp     B      sn     VSS    sky130_fd_pr__nfet_01v8   w=24  l=0.15  ad=6.96  as=6.96  pd=49.16  ps=49.16

* switch node bias
* The resistors hold sp and sn at VSS in both states. When the switch is off
* the nodes swing a few hundred mV below VSS, which it tolerates.
XRp      sp     VSS    VSS    sky130_fd_pr__res_high_po    w=0.35  l=100
XRn      sn     VSS    VSS    sky130_fd_pr__res_high_po    w=0.35  l=100

Cw_sp    sp     VSS    2f
Cw_sn    sn     VSS    2f

.ends capbank
