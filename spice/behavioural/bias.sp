* ==============================================================================
* bias.sp : behavioural bias currents and VPIN
* ==============================================================================

.subckt bias VDD VSS EN IB_CP IB_UGB IB_DIV IB_C2C IB_AMP IB_VCO VPIN
* each output leaks through 1 Mohm, so an open one stays defined
Icp    VDD IB_CP  50u
Iugb   VDD IB_UGB 20u
Idiv   VDD IB_DIV 100u
Ic2c   VDD IB_C2C 40u
Iamp   VDD IB_AMP 10u
Ivco   VDD IB_VCO 50u
Rcp    IB_CP  VSS 1meg
Rugb   IB_UGB VSS 1meg
Rdiv   IB_DIV VSS 1meg
Rc2c   IB_C2C VSS 1meg
Ramp   IB_AMP VSS 1meg
Rvco   IB_VCO VSS 1meg
Rtop   VDD VPIN 100k
Rbot   VPIN VSS 100k
.ends bias
