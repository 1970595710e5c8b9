* ==============================================================================
* lpf.sp : behavioural passive loop filter
* ==============================================================================

.subckt lpf VCTRL VSS
R1     VCTRL zero 12k
C1     zero  VSS  30p
C2     VCTRL VSS  0.6p
.ends lpf
