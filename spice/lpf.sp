* ==============================================================================
* lpf.sp : passive second-order loop filter
* ==============================================================================

* Sized for a 2 MHz crossover at Icp = 200 uA and KVCO = 175 MHz/V. The varactors add about
* 0.6 to 1.2 pF to C2 here, for about 1.5 pF in all. C1 is about 24 times that, because at
* 30 pF the zero sat too close to the crossover where the local gain falls to 100 MHz/V
* (53.8 deg at the bottom of the window at fast in the model; 56.9 deg at 35.3 pF).

.subckt lpf VCTRL VSS

* zero resistor, 12 kohm
Xr       VCTRL NZ VSS sky130_fd_pr__res_high_po w=1.41 l=51
Cw_nz    NZ    VSS 10f

* C1, 35.3 pF in 20 devices
Xc1_1    NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_2    NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_3    NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_4    NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_5    NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_6    NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_7    NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_8    NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_9    NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_10   NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_11   NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_12   NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_13   NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_14   NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_15   NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_16   NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_17   NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_18   NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_19   NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1
Xc1_20   NZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.1

* C2, about 0.17 pF
* Cut from 0.5 pF, because the VCO with regulated references has about 260
* MHz/V at lock at slow, and the pole sat close enough to the 2.7 MHz crossover
* to leave 53.1 deg (model bench). The pump, buffer and wiring add about 0.3 pF.
Xc2      VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9

.ends lpf
