* ==============================================================================
* ampdet.sp : behavioural amplitude detector
* ==============================================================================

.subckt ampdet VDD VSS INP INN IB OK
.param target=0.8
Rib    IB VSS 10k

* mean of the rectified swing is 2/pi of its peak
Brect  rect VSS V = abs(v(INP)-v(INN))
Ravg   rect mean 10k
Cavg   mean VSS 1p
Bok    OK VSS V = {vdd}*0.5*(1+tanh(100*(v(mean)-{2*target/3.14159})))
.ends ampdet
