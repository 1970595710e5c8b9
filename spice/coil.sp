* ==============================================================================
* coil.sp : differential spiral inductor, pi model
* ==============================================================================

.subckt coil A B SUB

.param coil_l = 2.0n
.param coil_r = {2*3.14159265*3.2e9*coil_l/coil_q}

* series branch
Ls       A      mid    {coil_l}
Rs       mid    B      {coil_r}

* oxide and substrate
Cox_a    A      sub_a  40f
Rsub_a   sub_a  SUB    300
Cox_b    B      sub_b  40f
Rsub_b   sub_b  SUB    300

.ends coil
