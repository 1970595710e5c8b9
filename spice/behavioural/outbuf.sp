* ==============================================================================
* outbuf.sp : behavioural output buffer
* ==============================================================================

.subckt outbuf VDD VSS A Y
By     y_level VSS V = v(A)
Ry     y_level Y 50
.ends outbuf
