* ==============================================================================
* lpf.sp : behavioural passive loop filter
* ==============================================================================

.subckt lpf VCTRL VSS
R1     VCTRL nz   12k
C1     nz    VSS  35.3p
C2     VCTRL VSS  0.6p
.ends lpf
