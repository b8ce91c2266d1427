Eistor read margin after 50 us without refresh, on the macro's own timing
* ----------------------------------------------------------------------------
* fixture_margin.sp    margin and shifted reads on the column fixture
* ----------------------------------------------------------------------------

.control
set num_threads=1
.endc

.include column_fixture.inc

* Tight truncation error so that the strobe edges get their own time
* points; gmin off the storage nodes for the hold.
.options klu trtol=1 gmin=1e-15

.param half={vdd/2}
.param foot={vdd/10}
.param hold=50u
.param twrite=150n
.param tread={170n+hold}
.param tdown={tread+100n}
.param tup={tread+200n}

* ----------------------------------------------------------------------------
* port cycles: write of row 7, then reads plain, shifted down, shifted up
* ----------------------------------------------------------------------------

Vgo go_s 0 pwl(0 0 {twrite} 0 {twrite+0.2n} {vdd} {twrite+45n} {vdd} {twrite+45.2n} 0
+ {tread} 0 {tread+0.2n} {vdd} {tread+45n} {vdd} {tread+45.2n} 0
+ {tdown} 0 {tdown+0.2n} {vdd} {tdown+45n} {vdd} {tdown+45.2n} 0
+ {tup} 0 {tup+0.2n} {vdd} {tup+45n} {vdd} {tup+45.2n} 0)
Vwr wr_s 0 pwl(0 0 {twrite-10n} 0 {twrite-9.8n} {vdd} {twrite+50n} {vdd} {twrite+50.2n} 0)

Xtp0 tpoints t0={twrite}
Xtp1 tpoints t0={tread}
Xtp2 tpoints t0={tdown}
Xtp3 tpoints t0={tup}

* Each shift is selected 30 ns ahead of its read so that S settles at VDD/2.
Vdn dn_in 0 pwl(0 0 {tdown-30n} 0 {tdown-29.8n} {vdd} {tdown+50n} {vdd} {tdown+50.2n} 0)
Rdn dn_in dn_r 2k
Xdnb dn_r dnb vdd 0 inv
Xdn  dnb  dn  vdd 0 inv
Vup up_in 0 pwl(0 0 {tup-30n} 0 {tup-29.8n} {vdd} {tup+50n} {vdd} {tup+50.2n} 0)
Rup up_in up_r 2k
Xupb up_r upb vdd 0 inv
Xup  upb  up  vdd 0 inv

* ----------------------------------------------------------------------------
* write bitlines: even bits 1 0 0 1 1 0 1 0 in row 7, then the worst bias
* ----------------------------------------------------------------------------

* A one's bitline falls once the write pulse is over and a zero's returns
* high, so each cell sees the level opposite its data for the whole hold.
Vone one_in 0 pwl(0 0 {twrite+35n} 0 {twrite+35.2n} {vdd})
Rone one_in one_r 2k
Vzero zero_in 0 pwl(0 0 {twrite-5n} 0 {twrite-4.8n} {vdd} {twrite+35n} {vdd} {twrite+35.2n} 0)
Rzero zero_in zero_r 2k

Xwd0   one_r  wbl0   vdd 0 inv wn=1 wp=2
Xwd2   zero_r wbl2   vdd 0 inv wn=1 wp=2
Xwd4   zero_r wbl4   vdd 0 inv wn=1 wp=2
Xwd6   one_r  wbl6   vdd 0 inv wn=1 wp=2
Xwd8   one_r  wbl8   vdd 0 inv wn=1 wp=2
Xwd10  zero_r wbl10  vdd 0 inv wn=1 wp=2
Xwd12  one_r  wbl12  vdd 0 inv wn=1 wp=2
Xwd14  zero_r wbl14  vdd 0 inv wn=1 wp=2
Xwd1   0      wbl1   vdd 0 inv wn=1 wp=2
Xwd3   0      wbl3   vdd 0 inv wn=1 wp=2
Xwd5   0      wbl5   vdd 0 inv wn=1 wp=2
Xwd7   0      wbl7   vdd 0 inv wn=1 wp=2
Xwd9   0      wbl9   vdd 0 inv wn=1 wp=2
Xwd11  0      wbl11  vdd 0 inv wn=1 wp=2
Xwd13  0      wbl13  vdd 0 inv wn=1 wp=2
Xwd15  0      wbl15  vdd 0 inv wn=1 wp=2

* ----------------------------------------------------------------------------
* other rows
* ----------------------------------------------------------------------------

* Every other row is written with ones in one pulse ahead of row 7, a bench
* shortcut for the worst bitline leakage against a zero.
Vother other_in 0 pwl(0 0 100n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd})
Rother other_in other_r 2k
Xother other_r wwother vdd 0 inv wn=8 wp=16

* ----------------------------------------------------------------------------
* measures
* ----------------------------------------------------------------------------

.save v(sae) v(ref) v(rbl0) v(rbl2) v(rwl7) v(wwa7)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
+ v(rf0) v(rf1) v(rf2) v(rf3) v(rf4) v(rf5) v(rf6) v(rf7)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xarray.xcell_7_0.store) v(xarray.xcell_7_2.store) v(xarray.xref_7.store)

.tran 1u {tup+60n}

* write pulse of row 7
.meas tran write_pulse_ns trig v(wwa7) val=half rise=1 td={twrite} targ v(wwa7) val=half fall=1 td={twrite}

* strobe of the plain read
.meas tran t_rwl when v(rwl7)=half rise=1 td={tread}
.meas tran t_sae when v(sae)=half rise=1 td={tread}
.meas tran strobe_ns param='(t_sae-t_rwl)*1e9'

.meas tran store_one_fresh  find v(xarray.xcell_7_0.store) at={twrite+100n}
.meas tran store_zero_fresh find v(xarray.xcell_7_2.store) at={twrite+100n}
.meas tran store_one_held   find v(xarray.xcell_7_0.store) at={tread}
.meas tran store_zero_held  find v(xarray.xcell_7_2.store) at={tread}
.meas tran store_ref_held   find v(xarray.xref_7.store) at={tread}
.meas tran rbl_one  find v(rbl0) when v(sae)=half rise=1 td={tread}
.meas tran rbl_zero find v(rbl2) when v(sae)=half rise=1 td={tread}
.meas tran ref_v    find v(ref)  when v(sae)=half rise=1 td={tread}
.meas tran swing_one_mv param='(vdd-rbl_one)*1000'
.meas tran swing_ref_mv param='(vdd-ref_v)*1000'

* sampled inputs at the foot of the strobe, ahead of the latch's own kickback
.meas tran bl0 find v(bl0) when v(sae)=foot rise=1 td={tread}
.meas tran bl1 find v(bl1) when v(sae)=foot rise=1 td={tread}
.meas tran bl2 find v(bl2) when v(sae)=foot rise=1 td={tread}
.meas tran bl3 find v(bl3) when v(sae)=foot rise=1 td={tread}
.meas tran bl4 find v(bl4) when v(sae)=foot rise=1 td={tread}
.meas tran bl5 find v(bl5) when v(sae)=foot rise=1 td={tread}
.meas tran bl6 find v(bl6) when v(sae)=foot rise=1 td={tread}
.meas tran bl7 find v(bl7) when v(sae)=foot rise=1 td={tread}
.meas tran rf0 find v(rf0) when v(sae)=foot rise=1 td={tread}
.meas tran rf1 find v(rf1) when v(sae)=foot rise=1 td={tread}
.meas tran rf2 find v(rf2) when v(sae)=foot rise=1 td={tread}
.meas tran rf3 find v(rf3) when v(sae)=foot rise=1 td={tread}
.meas tran rf4 find v(rf4) when v(sae)=foot rise=1 td={tread}
.meas tran rf5 find v(rf5) when v(sae)=foot rise=1 td={tread}
.meas tran rf6 find v(rf6) when v(sae)=foot rise=1 td={tread}
.meas tran rf7 find v(rf7) when v(sae)=foot rise=1 td={tread}
.meas tran margin_one_mv  param='min(min(rf0-bl0, rf3-bl3), min(rf4-bl4, rf6-bl6))*1000'
.meas tran margin_zero_mv param='min(min(bl1-rf1, bl2-rf2), min(bl5-rf5, bl7-rf7))*1000'

* plain read
.meas tran q0 find v(q0) at={tread+40n}
.meas tran q1 find v(q1) at={tread+40n}
.meas tran q2 find v(q2) at={tread+40n}
.meas tran q3 find v(q3) at={tread+40n}
.meas tran q4 find v(q4) at={tread+40n}
.meas tran q5 find v(q5) at={tread+40n}
.meas tran q6 find v(q6) at={tread+40n}
.meas tran q7 find v(q7) at={tread+40n}
.meas tran read_errors param='(q0<half)+(q1>half)+(q2>half)+(q3<half)+(q4<half)+(q5>half)+(q6<half)+(q7>half)'

* reads with the reference shifted against the ones, then against the zeros
.meas tran q0_dn find v(q0) at={tdown+40n}
.meas tran q1_dn find v(q1) at={tdown+40n}
.meas tran q2_dn find v(q2) at={tdown+40n}
.meas tran q3_dn find v(q3) at={tdown+40n}
.meas tran q4_dn find v(q4) at={tdown+40n}
.meas tran q5_dn find v(q5) at={tdown+40n}
.meas tran q6_dn find v(q6) at={tdown+40n}
.meas tran q7_dn find v(q7) at={tdown+40n}
.meas tran q0_up find v(q0) at={tup+40n}
.meas tran q1_up find v(q1) at={tup+40n}
.meas tran q2_up find v(q2) at={tup+40n}
.meas tran q3_up find v(q3) at={tup+40n}
.meas tran q4_up find v(q4) at={tup+40n}
.meas tran q5_up find v(q5) at={tup+40n}
.meas tran q6_up find v(q6) at={tup+40n}
.meas tran q7_up find v(q7) at={tup+40n}
.meas tran errors_dn param='(q0_dn<half)+(q1_dn>half)+(q2_dn>half)+(q3_dn<half)+(q4_dn<half)+(q5_dn>half)+(q6_dn<half)+(q7_dn>half)'
.meas tran errors_up param='(q0_up<half)+(q1_up>half)+(q2_up>half)+(q3_up<half)+(q4_up<half)+(q5_up>half)+(q6_up<half)+(q7_up>half)'
.meas tran shifted_read_errors param='errors_dn+errors_up'

.end
