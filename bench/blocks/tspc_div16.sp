tspc_div16 design deck
* ==============================================================================
* tspc_div16.sp : divide ratio, duty, delay and current of the TSPC divider
* ==============================================================================

.include $ROOT/spice/tspc_div16.sp

.param fck  = 1.6e9
.param tck  = {1/fck}
.param tedge = 60p

* ------------------------------------------------------------------------------
* clock and supplies
* ------------------------------------------------------------------------------

Vck    CKS  0   pulse(0 {vdd} 0.2n {tedge} {tedge} {tck/2-tedge} {tck})
Rcka   CKS  CKA 100
Rckb   CKS  CKB 100

Vdda   VDDA 0   {vdd}
Vddb   VDDB 0   {vdd}

* ------------------------------------------------------------------------------
* dividers
* ------------------------------------------------------------------------------
* XA starts from the DC operating point. XB is forced into an odd state
* (inconsistent internal nodes) to show that it falls into the cycle anyway.

XA  VDDA 0 CKA FBA tspc_div16
XB  VDDB 0 CKB FBB tspc_div16

Cfba  FBA 0 15f
Cfbb  FBB 0 15f

.ic v(xb.q1)={vdd} v(xb.s1x)={vdd} v(xb.s1y)=0
+   v(xb.q2)={vdd} v(xb.s2x)=0     v(xb.s2y)=0
+   v(xb.q3)=0     v(xb.s3x)={vdd} v(xb.s3y)={vdd}
+   v(xb.q4)={vdd} v(xb.s4x)=0     v(xb.s4y)=0

.options method=trap

.control
foreach freq 1.6e9 1.8e9 2.0e9
  alterparam fck = $freq
  reset
  let tcyc  = 1/$freq
  let tstep = tcyc/50
  let tstop = 72*tcyc
  tran $&tstep $&tstop
  let vh = v(vdda)[0]/2

  * FB period and duty over two cycles, after two cycles of settling
  meas tran t2  when v(fba)=$&vh rise=2
  meas tran t4  when v(fba)=$&vh rise=4
  meas tran tf2 when v(fba)=$&vh fall=1 td=$&t2
  meas tran u2  when v(fbb)=$&vh rise=2
  meas tran u4  when v(fbb)=$&vh rise=4
  let ratio_a = (t4-t2)/2/tcyc
  let ratio_b = (u4-u2)/2/tcyc
  let duty    = 100*(tf2-t2)/((t4-t2)/2)

  * CK to FB delay, walked back through the ripple chain from an FB fall
  let w4 = tf2-16*tcyc
  meas tran tq4 when v(xa.q4)=$&vh rise=1 td=$&w4
  let w3 = tq4-8*tcyc
  meas tran tq3 when v(xa.q3)=$&vh rise=1 td=$&w3
  let w2 = tq3-4*tcyc
  meas tran tq2 when v(xa.q2)=$&vh rise=1 td=$&w2
  let w1 = tq2-2*tcyc
  meas tran tq1 when v(xa.q1)=$&vh rise=1 td=$&w1
  let w0 = tq1-tcyc
  meas tran tc  when v(cka)=$&vh rise=1 td=$&w0

  * supply current over two FB periods
  meas tran iavg avg i(vdda) from=$&t2 to=$&t4

  * CK input charge of one rising edge, shared by both dividers
  let ickin = -i(vck)
  let tr0   = 0.2n+40*tcyc
  let tr1   = tr0+tcyc/2
  meas tran qck integ ickin from=$&tr0 to=$&tr1

  let fghz    = $freq/1e9
  let dly_ps  = (tf2-tc)*1e12
  let st1_ps  = (tq1-tc)*1e12
  let cin_ff  = qck/2/v(vdda)[0]*1e15
  let idd_ua  = -iavg*1e6
  let pwr_uw  = -iavg*v(vdda)[0]*1e6
  echo "fck_ghz = $&fghz"
  echo "fb_ratio = $&ratio_a"
  echo "fb_ratio_ic = $&ratio_b"
  echo "fb_duty_pct = $&duty"
  echo "ck_to_fb_ps = $&dly_ps"
  echo "stage1_ps = $&st1_ps"
  echo "ck_cin_ff = $&cin_ff"
  echo "idd_ua = $&idd_ua"
  echo "power_uw = $&pwr_uw"
end
.endc

.end
