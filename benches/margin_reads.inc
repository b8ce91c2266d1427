* ----------------------------------------------------------------------------
* margin_reads.inc    measures of the plain and shifted margin reads
* ----------------------------------------------------------------------------

* The deck sets tread, tdown, tup, foot, half and qdelay, the time from each
* read's start to the sampling of q.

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
.meas tran q0 find v(q0) at={tread+qdelay}
.meas tran q1 find v(q1) at={tread+qdelay}
.meas tran q2 find v(q2) at={tread+qdelay}
.meas tran q3 find v(q3) at={tread+qdelay}
.meas tran q4 find v(q4) at={tread+qdelay}
.meas tran q5 find v(q5) at={tread+qdelay}
.meas tran q6 find v(q6) at={tread+qdelay}
.meas tran q7 find v(q7) at={tread+qdelay}
.meas tran read_errors param='(q0<half)+(q1>half)+(q2>half)+(q3<half)+(q4<half)+(q5>half)+(q6<half)+(q7>half)'

* reads with the reference shifted against the ones, then against the zeros
.meas tran q0_dn find v(q0) at={tdown+qdelay}
.meas tran q1_dn find v(q1) at={tdown+qdelay}
.meas tran q2_dn find v(q2) at={tdown+qdelay}
.meas tran q3_dn find v(q3) at={tdown+qdelay}
.meas tran q4_dn find v(q4) at={tdown+qdelay}
.meas tran q5_dn find v(q5) at={tdown+qdelay}
.meas tran q6_dn find v(q6) at={tdown+qdelay}
.meas tran q7_dn find v(q7) at={tdown+qdelay}
.meas tran q0_up find v(q0) at={tup+qdelay}
.meas tran q1_up find v(q1) at={tup+qdelay}
.meas tran q2_up find v(q2) at={tup+qdelay}
.meas tran q3_up find v(q3) at={tup+qdelay}
.meas tran q4_up find v(q4) at={tup+qdelay}
.meas tran q5_up find v(q5) at={tup+qdelay}
.meas tran q6_up find v(q6) at={tup+qdelay}
.meas tran q7_up find v(q7) at={tup+qdelay}
.meas tran errors_dn param='(q0_dn<half)+(q1_dn>half)+(q2_dn>half)+(q3_dn<half)+(q4_dn<half)+(q5_dn>half)+(q6_dn<half)+(q7_dn>half)'
.meas tran errors_up param='(q0_up<half)+(q1_up>half)+(q2_up>half)+(q3_up<half)+(q4_up<half)+(q5_up>half)+(q6_up<half)+(q7_up>half)'
.meas tran shifted_read_errors param='errors_dn+errors_up'

* sampled reference of the shifted reads, against the plain read's rf0
.meas tran rf0_dn find v(rf0) when v(sae)=foot rise=1 td={tdown}
.meas tran rf0_up find v(rf0) when v(sae)=foot rise=1 td={tup}
.meas tran step_dn_mv param='(rf0-rf0_dn)*1000'
.meas tran step_up_mv param='(rf0_up-rf0)*1000'

