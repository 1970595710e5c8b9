* ==============================================================================
* capbank.sp : one switched MIM cell of the VCO bank
* ==============================================================================

.subckt capbank P N B VDD VSS

* MIM, each side
XCp      P      sp     sky130_fd_pr__cap_mim_m3_1   w=5.85  l=5.85
XCn      N      sn     sky130_fd_pr__cap_mim_m3_1   w=5.85  l=5.85

* switch
XMsw     sp     B      sn     VSS    sky130_fd_pr__nfet_01v8   w=24  l=0.15  ad=6.96  as=6.96  pd=49.16  ps=49.16

* switch node bias
* Off, the nodes sit at VDD, so their negative swing keeps the drain junctions
* reverse biased. On, they sit at VSS for full gate drive. The nodes move by
* VDD at each code change. The 110 kohm resistors settle them in about 10 ns,
* short against the 16 cycles that the band search waits.
XMip     bb     B      VDD    VDD    sky130_fd_pr__pfet_01v8   w=1    l=0.15  ad=0.29   as=0.29   pd=3.16  ps=3.16
XMin     bb     B      VSS    VSS    sky130_fd_pr__nfet_01v8   w=0.5  l=0.15  ad=0.145  as=0.145  pd=2.16  ps=2.16
XRp      sp     bb     VSS    sky130_fd_pr__res_high_po    w=0.35  l=100
XRn      sn     bb     VSS    sky130_fd_pr__res_high_po    w=0.35  l=100

Cw_sp    sp     VSS    2f
Cw_sn    sn     VSS    2f
Cw_bb    bb     VSS    1f

.ends capbank
