* ----------------------------------------------------------------------------
* retention_reads.inc    cell fixtures and measures of the retention reads
* ----------------------------------------------------------------------------

* The deck sets tread1 to tread12 and qdelay, the time from each read's
* start to the sampling of q.

* ----------------------------------------------------------------------------
* storage node fixtures: threshold and capacitance
* ----------------------------------------------------------------------------

* A diode-connected copy of the storage device at about 40 nA gives its
* threshold. Copies of the storage node under each state's bias are ramped
* by 0.2 V in 100 ns, and their charging current gives the capacitance.
Rvth  vdd   vth   30meg
XMvth vth   vth   0     0 sky130_fd_pr__nfet_01v8 w=1.0  l=2.5 ad=0.15 as=0.29 pd=1.3 ps=2.58

Vcone  cone  0 pwl(0 0 1u 0 1.01u {vdd-0.9} 2u {vdd-0.9} 2.1u {vdd-0.7})
XMcsone 0    cone  0 0 sky130_fd_pr__nfet_01v8 w=1.0  l=2.5 ad=0.15  as=0.29  pd=1.3  ps=2.58
XMcwone 0    0     cone 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Vczero czero 0 pwl(0 0 2u -0.1 2.1u 0.1)
XMcszero 0   czero 0 0 sky130_fd_pr__nfet_01v8 w=1.0  l=2.5 ad=0.15  as=0.29  pd=1.3  ps=2.58
XMcwzero vdd 0     czero 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* measures
* ----------------------------------------------------------------------------

.save v(sae) v(rwl7) v(vth) i(vcone) i(vczero)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
+ v(rf0) v(rf1) v(rf2) v(rf3) v(rf4) v(rf5) v(rf6) v(rf7)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xarray.xcell_7_0.store) v(xarray.xcell_7_2.store)


* fixtures
.meas tran gmin_s param='junction_gmin'
.meas tran vth_store find v(vth) at={tread1}
.meas tran i_cap_one  avg i(vcone)  from=2.02u to=2.08u
.meas tran i_cap_zero avg i(vczero) from=2.02u to=2.08u
.meas tran cap_one_ff  param='-i_cap_one/2e6*1e15'
.meas tran cap_zero_ff param='-i_cap_zero/2e6*1e15'

* fresh levels
.meas tran store_one_fresh  find v(xarray.xcell_7_0.store) at=200n
.meas tran store_zero_fresh find v(xarray.xcell_7_2.store) at=200n
.meas tran overdrive_one_mv  param='(store_one_fresh-vth_store)*1000'
.meas tran overdrive_zero_mv param='(store_zero_fresh-vth_store)*1000'

* read 1, 10 us
.meas tran hold_us_1 param='10'
.meas tran bl0_1 find v(bl0) when v(sae)=foot rise=1 td={tread1}
.meas tran bl1_1 find v(bl1) when v(sae)=foot rise=1 td={tread1}
.meas tran bl2_1 find v(bl2) when v(sae)=foot rise=1 td={tread1}
.meas tran bl3_1 find v(bl3) when v(sae)=foot rise=1 td={tread1}
.meas tran bl4_1 find v(bl4) when v(sae)=foot rise=1 td={tread1}
.meas tran bl5_1 find v(bl5) when v(sae)=foot rise=1 td={tread1}
.meas tran bl6_1 find v(bl6) when v(sae)=foot rise=1 td={tread1}
.meas tran bl7_1 find v(bl7) when v(sae)=foot rise=1 td={tread1}
.meas tran rf0_1 find v(rf0) when v(sae)=foot rise=1 td={tread1}
.meas tran rf1_1 find v(rf1) when v(sae)=foot rise=1 td={tread1}
.meas tran rf2_1 find v(rf2) when v(sae)=foot rise=1 td={tread1}
.meas tran rf3_1 find v(rf3) when v(sae)=foot rise=1 td={tread1}
.meas tran rf4_1 find v(rf4) when v(sae)=foot rise=1 td={tread1}
.meas tran rf5_1 find v(rf5) when v(sae)=foot rise=1 td={tread1}
.meas tran rf6_1 find v(rf6) when v(sae)=foot rise=1 td={tread1}
.meas tran rf7_1 find v(rf7) when v(sae)=foot rise=1 td={tread1}
.meas tran margin_one_mv_1  param='min(min(rf0_1-bl0_1, rf3_1-bl3_1), min(rf4_1-bl4_1, rf6_1-bl6_1))*1000'
.meas tran margin_zero_mv_1 param='min(min(bl1_1-rf1_1, bl2_1-rf2_1), min(bl5_1-rf5_1, bl7_1-rf7_1))*1000'
.meas tran store_one_1  find v(xarray.xcell_7_0.store) at={tread1}
.meas tran store_zero_1 find v(xarray.xcell_7_2.store) at={tread1}
.meas tran q0_1 find v(q0) at={tread1+qdelay}
.meas tran q1_1 find v(q1) at={tread1+qdelay}
.meas tran q2_1 find v(q2) at={tread1+qdelay}
.meas tran q3_1 find v(q3) at={tread1+qdelay}
.meas tran q4_1 find v(q4) at={tread1+qdelay}
.meas tran q5_1 find v(q5) at={tread1+qdelay}
.meas tran q6_1 find v(q6) at={tread1+qdelay}
.meas tran q7_1 find v(q7) at={tread1+qdelay}
.meas tran read_errors_1 param='(q0_1<half)+(q1_1>half)+(q2_1>half)+(q3_1<half)+(q4_1<half)+(q5_1>half)+(q6_1<half)+(q7_1>half)'

* read 2, 20 us
.meas tran hold_us_2 param='20'
.meas tran bl0_2 find v(bl0) when v(sae)=foot rise=1 td={tread2}
.meas tran bl1_2 find v(bl1) when v(sae)=foot rise=1 td={tread2}
.meas tran bl2_2 find v(bl2) when v(sae)=foot rise=1 td={tread2}
.meas tran bl3_2 find v(bl3) when v(sae)=foot rise=1 td={tread2}
.meas tran bl4_2 find v(bl4) when v(sae)=foot rise=1 td={tread2}
.meas tran bl5_2 find v(bl5) when v(sae)=foot rise=1 td={tread2}
.meas tran bl6_2 find v(bl6) when v(sae)=foot rise=1 td={tread2}
.meas tran bl7_2 find v(bl7) when v(sae)=foot rise=1 td={tread2}
.meas tran rf0_2 find v(rf0) when v(sae)=foot rise=1 td={tread2}
.meas tran rf1_2 find v(rf1) when v(sae)=foot rise=1 td={tread2}
.meas tran rf2_2 find v(rf2) when v(sae)=foot rise=1 td={tread2}
.meas tran rf3_2 find v(rf3) when v(sae)=foot rise=1 td={tread2}
.meas tran rf4_2 find v(rf4) when v(sae)=foot rise=1 td={tread2}
.meas tran rf5_2 find v(rf5) when v(sae)=foot rise=1 td={tread2}
.meas tran rf6_2 find v(rf6) when v(sae)=foot rise=1 td={tread2}
.meas tran rf7_2 find v(rf7) when v(sae)=foot rise=1 td={tread2}
.meas tran margin_one_mv_2  param='min(min(rf0_2-bl0_2, rf3_2-bl3_2), min(rf4_2-bl4_2, rf6_2-bl6_2))*1000'
.meas tran margin_zero_mv_2 param='min(min(bl1_2-rf1_2, bl2_2-rf2_2), min(bl5_2-rf5_2, bl7_2-rf7_2))*1000'
.meas tran store_one_2  find v(xarray.xcell_7_0.store) at={tread2}
.meas tran store_zero_2 find v(xarray.xcell_7_2.store) at={tread2}
.meas tran q0_2 find v(q0) at={tread2+qdelay}
.meas tran q1_2 find v(q1) at={tread2+qdelay}
.meas tran q2_2 find v(q2) at={tread2+qdelay}
.meas tran q3_2 find v(q3) at={tread2+qdelay}
.meas tran q4_2 find v(q4) at={tread2+qdelay}
.meas tran q5_2 find v(q5) at={tread2+qdelay}
.meas tran q6_2 find v(q6) at={tread2+qdelay}
.meas tran q7_2 find v(q7) at={tread2+qdelay}
.meas tran read_errors_2 param='(q0_2<half)+(q1_2>half)+(q2_2>half)+(q3_2<half)+(q4_2<half)+(q5_2>half)+(q6_2<half)+(q7_2>half)'

* read 3, 40 us
.meas tran hold_us_3 param='40'
.meas tran bl0_3 find v(bl0) when v(sae)=foot rise=1 td={tread3}
.meas tran bl1_3 find v(bl1) when v(sae)=foot rise=1 td={tread3}
.meas tran bl2_3 find v(bl2) when v(sae)=foot rise=1 td={tread3}
.meas tran bl3_3 find v(bl3) when v(sae)=foot rise=1 td={tread3}
.meas tran bl4_3 find v(bl4) when v(sae)=foot rise=1 td={tread3}
.meas tran bl5_3 find v(bl5) when v(sae)=foot rise=1 td={tread3}
.meas tran bl6_3 find v(bl6) when v(sae)=foot rise=1 td={tread3}
.meas tran bl7_3 find v(bl7) when v(sae)=foot rise=1 td={tread3}
.meas tran rf0_3 find v(rf0) when v(sae)=foot rise=1 td={tread3}
.meas tran rf1_3 find v(rf1) when v(sae)=foot rise=1 td={tread3}
.meas tran rf2_3 find v(rf2) when v(sae)=foot rise=1 td={tread3}
.meas tran rf3_3 find v(rf3) when v(sae)=foot rise=1 td={tread3}
.meas tran rf4_3 find v(rf4) when v(sae)=foot rise=1 td={tread3}
.meas tran rf5_3 find v(rf5) when v(sae)=foot rise=1 td={tread3}
.meas tran rf6_3 find v(rf6) when v(sae)=foot rise=1 td={tread3}
.meas tran rf7_3 find v(rf7) when v(sae)=foot rise=1 td={tread3}
.meas tran margin_one_mv_3  param='min(min(rf0_3-bl0_3, rf3_3-bl3_3), min(rf4_3-bl4_3, rf6_3-bl6_3))*1000'
.meas tran margin_zero_mv_3 param='min(min(bl1_3-rf1_3, bl2_3-rf2_3), min(bl5_3-rf5_3, bl7_3-rf7_3))*1000'
.meas tran store_one_3  find v(xarray.xcell_7_0.store) at={tread3}
.meas tran store_zero_3 find v(xarray.xcell_7_2.store) at={tread3}
.meas tran q0_3 find v(q0) at={tread3+qdelay}
.meas tran q1_3 find v(q1) at={tread3+qdelay}
.meas tran q2_3 find v(q2) at={tread3+qdelay}
.meas tran q3_3 find v(q3) at={tread3+qdelay}
.meas tran q4_3 find v(q4) at={tread3+qdelay}
.meas tran q5_3 find v(q5) at={tread3+qdelay}
.meas tran q6_3 find v(q6) at={tread3+qdelay}
.meas tran q7_3 find v(q7) at={tread3+qdelay}
.meas tran read_errors_3 param='(q0_3<half)+(q1_3>half)+(q2_3>half)+(q3_3<half)+(q4_3<half)+(q5_3>half)+(q6_3<half)+(q7_3>half)'

* read 4, 80 us
.meas tran hold_us_4 param='80'
.meas tran bl0_4 find v(bl0) when v(sae)=foot rise=1 td={tread4}
.meas tran bl1_4 find v(bl1) when v(sae)=foot rise=1 td={tread4}
.meas tran bl2_4 find v(bl2) when v(sae)=foot rise=1 td={tread4}
.meas tran bl3_4 find v(bl3) when v(sae)=foot rise=1 td={tread4}
.meas tran bl4_4 find v(bl4) when v(sae)=foot rise=1 td={tread4}
.meas tran bl5_4 find v(bl5) when v(sae)=foot rise=1 td={tread4}
.meas tran bl6_4 find v(bl6) when v(sae)=foot rise=1 td={tread4}
.meas tran bl7_4 find v(bl7) when v(sae)=foot rise=1 td={tread4}
.meas tran rf0_4 find v(rf0) when v(sae)=foot rise=1 td={tread4}
.meas tran rf1_4 find v(rf1) when v(sae)=foot rise=1 td={tread4}
.meas tran rf2_4 find v(rf2) when v(sae)=foot rise=1 td={tread4}
.meas tran rf3_4 find v(rf3) when v(sae)=foot rise=1 td={tread4}
.meas tran rf4_4 find v(rf4) when v(sae)=foot rise=1 td={tread4}
.meas tran rf5_4 find v(rf5) when v(sae)=foot rise=1 td={tread4}
.meas tran rf6_4 find v(rf6) when v(sae)=foot rise=1 td={tread4}
.meas tran rf7_4 find v(rf7) when v(sae)=foot rise=1 td={tread4}
.meas tran margin_one_mv_4  param='min(min(rf0_4-bl0_4, rf3_4-bl3_4), min(rf4_4-bl4_4, rf6_4-bl6_4))*1000'
.meas tran margin_zero_mv_4 param='min(min(bl1_4-rf1_4, bl2_4-rf2_4), min(bl5_4-rf5_4, bl7_4-rf7_4))*1000'
.meas tran store_one_4  find v(xarray.xcell_7_0.store) at={tread4}
.meas tran store_zero_4 find v(xarray.xcell_7_2.store) at={tread4}
.meas tran q0_4 find v(q0) at={tread4+qdelay}
.meas tran q1_4 find v(q1) at={tread4+qdelay}
.meas tran q2_4 find v(q2) at={tread4+qdelay}
.meas tran q3_4 find v(q3) at={tread4+qdelay}
.meas tran q4_4 find v(q4) at={tread4+qdelay}
.meas tran q5_4 find v(q5) at={tread4+qdelay}
.meas tran q6_4 find v(q6) at={tread4+qdelay}
.meas tran q7_4 find v(q7) at={tread4+qdelay}
.meas tran read_errors_4 param='(q0_4<half)+(q1_4>half)+(q2_4>half)+(q3_4<half)+(q4_4<half)+(q5_4>half)+(q6_4<half)+(q7_4>half)'

* read 5, 160 us
.meas tran hold_us_5 param='160'
.meas tran bl0_5 find v(bl0) when v(sae)=foot rise=1 td={tread5}
.meas tran bl1_5 find v(bl1) when v(sae)=foot rise=1 td={tread5}
.meas tran bl2_5 find v(bl2) when v(sae)=foot rise=1 td={tread5}
.meas tran bl3_5 find v(bl3) when v(sae)=foot rise=1 td={tread5}
.meas tran bl4_5 find v(bl4) when v(sae)=foot rise=1 td={tread5}
.meas tran bl5_5 find v(bl5) when v(sae)=foot rise=1 td={tread5}
.meas tran bl6_5 find v(bl6) when v(sae)=foot rise=1 td={tread5}
.meas tran bl7_5 find v(bl7) when v(sae)=foot rise=1 td={tread5}
.meas tran rf0_5 find v(rf0) when v(sae)=foot rise=1 td={tread5}
.meas tran rf1_5 find v(rf1) when v(sae)=foot rise=1 td={tread5}
.meas tran rf2_5 find v(rf2) when v(sae)=foot rise=1 td={tread5}
.meas tran rf3_5 find v(rf3) when v(sae)=foot rise=1 td={tread5}
.meas tran rf4_5 find v(rf4) when v(sae)=foot rise=1 td={tread5}
.meas tran rf5_5 find v(rf5) when v(sae)=foot rise=1 td={tread5}
.meas tran rf6_5 find v(rf6) when v(sae)=foot rise=1 td={tread5}
.meas tran rf7_5 find v(rf7) when v(sae)=foot rise=1 td={tread5}
.meas tran margin_one_mv_5  param='min(min(rf0_5-bl0_5, rf3_5-bl3_5), min(rf4_5-bl4_5, rf6_5-bl6_5))*1000'
.meas tran margin_zero_mv_5 param='min(min(bl1_5-rf1_5, bl2_5-rf2_5), min(bl5_5-rf5_5, bl7_5-rf7_5))*1000'
.meas tran store_one_5  find v(xarray.xcell_7_0.store) at={tread5}
.meas tran store_zero_5 find v(xarray.xcell_7_2.store) at={tread5}
.meas tran q0_5 find v(q0) at={tread5+qdelay}
.meas tran q1_5 find v(q1) at={tread5+qdelay}
.meas tran q2_5 find v(q2) at={tread5+qdelay}
.meas tran q3_5 find v(q3) at={tread5+qdelay}
.meas tran q4_5 find v(q4) at={tread5+qdelay}
.meas tran q5_5 find v(q5) at={tread5+qdelay}
.meas tran q6_5 find v(q6) at={tread5+qdelay}
.meas tran q7_5 find v(q7) at={tread5+qdelay}
.meas tran read_errors_5 param='(q0_5<half)+(q1_5>half)+(q2_5>half)+(q3_5<half)+(q4_5<half)+(q5_5>half)+(q6_5<half)+(q7_5>half)'

* read 6, 320 us
.meas tran hold_us_6 param='320'
.meas tran bl0_6 find v(bl0) when v(sae)=foot rise=1 td={tread6}
.meas tran bl1_6 find v(bl1) when v(sae)=foot rise=1 td={tread6}
.meas tran bl2_6 find v(bl2) when v(sae)=foot rise=1 td={tread6}
.meas tran bl3_6 find v(bl3) when v(sae)=foot rise=1 td={tread6}
.meas tran bl4_6 find v(bl4) when v(sae)=foot rise=1 td={tread6}
.meas tran bl5_6 find v(bl5) when v(sae)=foot rise=1 td={tread6}
.meas tran bl6_6 find v(bl6) when v(sae)=foot rise=1 td={tread6}
.meas tran bl7_6 find v(bl7) when v(sae)=foot rise=1 td={tread6}
.meas tran rf0_6 find v(rf0) when v(sae)=foot rise=1 td={tread6}
.meas tran rf1_6 find v(rf1) when v(sae)=foot rise=1 td={tread6}
.meas tran rf2_6 find v(rf2) when v(sae)=foot rise=1 td={tread6}
.meas tran rf3_6 find v(rf3) when v(sae)=foot rise=1 td={tread6}
.meas tran rf4_6 find v(rf4) when v(sae)=foot rise=1 td={tread6}
.meas tran rf5_6 find v(rf5) when v(sae)=foot rise=1 td={tread6}
.meas tran rf6_6 find v(rf6) when v(sae)=foot rise=1 td={tread6}
.meas tran rf7_6 find v(rf7) when v(sae)=foot rise=1 td={tread6}
.meas tran margin_one_mv_6  param='min(min(rf0_6-bl0_6, rf3_6-bl3_6), min(rf4_6-bl4_6, rf6_6-bl6_6))*1000'
.meas tran margin_zero_mv_6 param='min(min(bl1_6-rf1_6, bl2_6-rf2_6), min(bl5_6-rf5_6, bl7_6-rf7_6))*1000'
.meas tran store_one_6  find v(xarray.xcell_7_0.store) at={tread6}
.meas tran store_zero_6 find v(xarray.xcell_7_2.store) at={tread6}
.meas tran q0_6 find v(q0) at={tread6+qdelay}
.meas tran q1_6 find v(q1) at={tread6+qdelay}
.meas tran q2_6 find v(q2) at={tread6+qdelay}
.meas tran q3_6 find v(q3) at={tread6+qdelay}
.meas tran q4_6 find v(q4) at={tread6+qdelay}
.meas tran q5_6 find v(q5) at={tread6+qdelay}
.meas tran q6_6 find v(q6) at={tread6+qdelay}
.meas tran q7_6 find v(q7) at={tread6+qdelay}
.meas tran read_errors_6 param='(q0_6<half)+(q1_6>half)+(q2_6>half)+(q3_6<half)+(q4_6<half)+(q5_6>half)+(q6_6<half)+(q7_6>half)'

* read 7, 640 us
.meas tran hold_us_7 param='640'
.meas tran bl0_7 find v(bl0) when v(sae)=foot rise=1 td={tread7}
.meas tran bl1_7 find v(bl1) when v(sae)=foot rise=1 td={tread7}
.meas tran bl2_7 find v(bl2) when v(sae)=foot rise=1 td={tread7}
.meas tran bl3_7 find v(bl3) when v(sae)=foot rise=1 td={tread7}
.meas tran bl4_7 find v(bl4) when v(sae)=foot rise=1 td={tread7}
.meas tran bl5_7 find v(bl5) when v(sae)=foot rise=1 td={tread7}
.meas tran bl6_7 find v(bl6) when v(sae)=foot rise=1 td={tread7}
.meas tran bl7_7 find v(bl7) when v(sae)=foot rise=1 td={tread7}
.meas tran rf0_7 find v(rf0) when v(sae)=foot rise=1 td={tread7}
.meas tran rf1_7 find v(rf1) when v(sae)=foot rise=1 td={tread7}
.meas tran rf2_7 find v(rf2) when v(sae)=foot rise=1 td={tread7}
.meas tran rf3_7 find v(rf3) when v(sae)=foot rise=1 td={tread7}
.meas tran rf4_7 find v(rf4) when v(sae)=foot rise=1 td={tread7}
.meas tran rf5_7 find v(rf5) when v(sae)=foot rise=1 td={tread7}
.meas tran rf6_7 find v(rf6) when v(sae)=foot rise=1 td={tread7}
.meas tran rf7_7 find v(rf7) when v(sae)=foot rise=1 td={tread7}
.meas tran margin_one_mv_7  param='min(min(rf0_7-bl0_7, rf3_7-bl3_7), min(rf4_7-bl4_7, rf6_7-bl6_7))*1000'
.meas tran margin_zero_mv_7 param='min(min(bl1_7-rf1_7, bl2_7-rf2_7), min(bl5_7-rf5_7, bl7_7-rf7_7))*1000'
.meas tran store_one_7  find v(xarray.xcell_7_0.store) at={tread7}
.meas tran store_zero_7 find v(xarray.xcell_7_2.store) at={tread7}
.meas tran q0_7 find v(q0) at={tread7+qdelay}
.meas tran q1_7 find v(q1) at={tread7+qdelay}
.meas tran q2_7 find v(q2) at={tread7+qdelay}
.meas tran q3_7 find v(q3) at={tread7+qdelay}
.meas tran q4_7 find v(q4) at={tread7+qdelay}
.meas tran q5_7 find v(q5) at={tread7+qdelay}
.meas tran q6_7 find v(q6) at={tread7+qdelay}
.meas tran q7_7 find v(q7) at={tread7+qdelay}
.meas tran read_errors_7 param='(q0_7<half)+(q1_7>half)+(q2_7>half)+(q3_7<half)+(q4_7<half)+(q5_7>half)+(q6_7<half)+(q7_7>half)'
.meas tran hold_us_8 param='1280'
.meas tran bl0_8 find v(bl0) when v(sae)=foot rise=1 td={tread8}
.meas tran bl1_8 find v(bl1) when v(sae)=foot rise=1 td={tread8}
.meas tran bl2_8 find v(bl2) when v(sae)=foot rise=1 td={tread8}
.meas tran bl3_8 find v(bl3) when v(sae)=foot rise=1 td={tread8}
.meas tran bl4_8 find v(bl4) when v(sae)=foot rise=1 td={tread8}
.meas tran bl5_8 find v(bl5) when v(sae)=foot rise=1 td={tread8}
.meas tran bl6_8 find v(bl6) when v(sae)=foot rise=1 td={tread8}
.meas tran bl7_8 find v(bl7) when v(sae)=foot rise=1 td={tread8}
.meas tran rf0_8 find v(rf0) when v(sae)=foot rise=1 td={tread8}
.meas tran rf1_8 find v(rf1) when v(sae)=foot rise=1 td={tread8}
.meas tran rf2_8 find v(rf2) when v(sae)=foot rise=1 td={tread8}
.meas tran rf3_8 find v(rf3) when v(sae)=foot rise=1 td={tread8}
.meas tran rf4_8 find v(rf4) when v(sae)=foot rise=1 td={tread8}
.meas tran rf5_8 find v(rf5) when v(sae)=foot rise=1 td={tread8}
.meas tran rf6_8 find v(rf6) when v(sae)=foot rise=1 td={tread8}
.meas tran rf7_8 find v(rf7) when v(sae)=foot rise=1 td={tread8}
.meas tran margin_one_mv_8  param='min(min(rf0_8-bl0_8, rf3_8-bl3_8), min(rf4_8-bl4_8, rf6_8-bl6_8))*1000'
.meas tran margin_zero_mv_8 param='min(min(bl1_8-rf1_8, bl2_8-rf2_8), min(bl5_8-rf5_8, bl7_8-rf7_8))*1000'
.meas tran store_one_8  find v(xarray.xcell_7_0.store) at={tread8}
.meas tran store_zero_8 find v(xarray.xcell_7_2.store) at={tread8}
.meas tran q0_8 find v(q0) at={tread8+qdelay}
.meas tran q1_8 find v(q1) at={tread8+qdelay}
.meas tran q2_8 find v(q2) at={tread8+qdelay}
.meas tran q3_8 find v(q3) at={tread8+qdelay}
.meas tran q4_8 find v(q4) at={tread8+qdelay}
.meas tran q5_8 find v(q5) at={tread8+qdelay}
.meas tran q6_8 find v(q6) at={tread8+qdelay}
.meas tran q7_8 find v(q7) at={tread8+qdelay}
.meas tran read_errors_8 param='(q0_8<half)+(q1_8>half)+(q2_8>half)+(q3_8<half)+(q4_8<half)+(q5_8>half)+(q6_8<half)+(q7_8>half)'
.meas tran hold_us_9 param='2560'
.meas tran bl0_9 find v(bl0) when v(sae)=foot rise=1 td={tread9}
.meas tran bl1_9 find v(bl1) when v(sae)=foot rise=1 td={tread9}
.meas tran bl2_9 find v(bl2) when v(sae)=foot rise=1 td={tread9}
.meas tran bl3_9 find v(bl3) when v(sae)=foot rise=1 td={tread9}
.meas tran bl4_9 find v(bl4) when v(sae)=foot rise=1 td={tread9}
.meas tran bl5_9 find v(bl5) when v(sae)=foot rise=1 td={tread9}
.meas tran bl6_9 find v(bl6) when v(sae)=foot rise=1 td={tread9}
.meas tran bl7_9 find v(bl7) when v(sae)=foot rise=1 td={tread9}
.meas tran rf0_9 find v(rf0) when v(sae)=foot rise=1 td={tread9}
.meas tran rf1_9 find v(rf1) when v(sae)=foot rise=1 td={tread9}
.meas tran rf2_9 find v(rf2) when v(sae)=foot rise=1 td={tread9}
.meas tran rf3_9 find v(rf3) when v(sae)=foot rise=1 td={tread9}
.meas tran rf4_9 find v(rf4) when v(sae)=foot rise=1 td={tread9}
.meas tran rf5_9 find v(rf5) when v(sae)=foot rise=1 td={tread9}
.meas tran rf6_9 find v(rf6) when v(sae)=foot rise=1 td={tread9}
.meas tran rf7_9 find v(rf7) when v(sae)=foot rise=1 td={tread9}
.meas tran margin_one_mv_9  param='min(min(rf0_9-bl0_9, rf3_9-bl3_9), min(rf4_9-bl4_9, rf6_9-bl6_9))*1000'
.meas tran margin_zero_mv_9 param='min(min(bl1_9-rf1_9, bl2_9-rf2_9), min(bl5_9-rf5_9, bl7_9-rf7_9))*1000'
.meas tran store_one_9  find v(xarray.xcell_7_0.store) at={tread9}
.meas tran store_zero_9 find v(xarray.xcell_7_2.store) at={tread9}
.meas tran q0_9 find v(q0) at={tread9+qdelay}
.meas tran q1_9 find v(q1) at={tread9+qdelay}
.meas tran q2_9 find v(q2) at={tread9+qdelay}
.meas tran q3_9 find v(q3) at={tread9+qdelay}
.meas tran q4_9 find v(q4) at={tread9+qdelay}
.meas tran q5_9 find v(q5) at={tread9+qdelay}
.meas tran q6_9 find v(q6) at={tread9+qdelay}
.meas tran q7_9 find v(q7) at={tread9+qdelay}
.meas tran read_errors_9 param='(q0_9<half)+(q1_9>half)+(q2_9>half)+(q3_9<half)+(q4_9<half)+(q5_9>half)+(q6_9<half)+(q7_9>half)'
.meas tran hold_us_10 param='5120'
.meas tran bl0_10 find v(bl0) when v(sae)=foot rise=1 td={tread10}
.meas tran bl1_10 find v(bl1) when v(sae)=foot rise=1 td={tread10}
.meas tran bl2_10 find v(bl2) when v(sae)=foot rise=1 td={tread10}
.meas tran bl3_10 find v(bl3) when v(sae)=foot rise=1 td={tread10}
.meas tran bl4_10 find v(bl4) when v(sae)=foot rise=1 td={tread10}
.meas tran bl5_10 find v(bl5) when v(sae)=foot rise=1 td={tread10}
.meas tran bl6_10 find v(bl6) when v(sae)=foot rise=1 td={tread10}
.meas tran bl7_10 find v(bl7) when v(sae)=foot rise=1 td={tread10}
.meas tran rf0_10 find v(rf0) when v(sae)=foot rise=1 td={tread10}
.meas tran rf1_10 find v(rf1) when v(sae)=foot rise=1 td={tread10}
.meas tran rf2_10 find v(rf2) when v(sae)=foot rise=1 td={tread10}
.meas tran rf3_10 find v(rf3) when v(sae)=foot rise=1 td={tread10}
.meas tran rf4_10 find v(rf4) when v(sae)=foot rise=1 td={tread10}
.meas tran rf5_10 find v(rf5) when v(sae)=foot rise=1 td={tread10}
.meas tran rf6_10 find v(rf6) when v(sae)=foot rise=1 td={tread10}
.meas tran rf7_10 find v(rf7) when v(sae)=foot rise=1 td={tread10}
.meas tran margin_one_mv_10  param='min(min(rf0_10-bl0_10, rf3_10-bl3_10), min(rf4_10-bl4_10, rf6_10-bl6_10))*1000'
.meas tran margin_zero_mv_10 param='min(min(bl1_10-rf1_10, bl2_10-rf2_10), min(bl5_10-rf5_10, bl7_10-rf7_10))*1000'
.meas tran store_one_10  find v(xarray.xcell_7_0.store) at={tread10}
.meas tran store_zero_10 find v(xarray.xcell_7_2.store) at={tread10}
.meas tran q0_10 find v(q0) at={tread10+qdelay}
.meas tran q1_10 find v(q1) at={tread10+qdelay}
.meas tran q2_10 find v(q2) at={tread10+qdelay}
.meas tran q3_10 find v(q3) at={tread10+qdelay}
.meas tran q4_10 find v(q4) at={tread10+qdelay}
.meas tran q5_10 find v(q5) at={tread10+qdelay}
.meas tran q6_10 find v(q6) at={tread10+qdelay}
.meas tran q7_10 find v(q7) at={tread10+qdelay}
.meas tran read_errors_10 param='(q0_10<half)+(q1_10>half)+(q2_10>half)+(q3_10<half)+(q4_10<half)+(q5_10>half)+(q6_10<half)+(q7_10>half)'
.meas tran hold_us_11 param='10240'
.meas tran bl0_11 find v(bl0) when v(sae)=foot rise=1 td={tread11}
.meas tran bl1_11 find v(bl1) when v(sae)=foot rise=1 td={tread11}
.meas tran bl2_11 find v(bl2) when v(sae)=foot rise=1 td={tread11}
.meas tran bl3_11 find v(bl3) when v(sae)=foot rise=1 td={tread11}
.meas tran bl4_11 find v(bl4) when v(sae)=foot rise=1 td={tread11}
.meas tran bl5_11 find v(bl5) when v(sae)=foot rise=1 td={tread11}
.meas tran bl6_11 find v(bl6) when v(sae)=foot rise=1 td={tread11}
.meas tran bl7_11 find v(bl7) when v(sae)=foot rise=1 td={tread11}
.meas tran rf0_11 find v(rf0) when v(sae)=foot rise=1 td={tread11}
.meas tran rf1_11 find v(rf1) when v(sae)=foot rise=1 td={tread11}
.meas tran rf2_11 find v(rf2) when v(sae)=foot rise=1 td={tread11}
.meas tran rf3_11 find v(rf3) when v(sae)=foot rise=1 td={tread11}
.meas tran rf4_11 find v(rf4) when v(sae)=foot rise=1 td={tread11}
.meas tran rf5_11 find v(rf5) when v(sae)=foot rise=1 td={tread11}
.meas tran rf6_11 find v(rf6) when v(sae)=foot rise=1 td={tread11}
.meas tran rf7_11 find v(rf7) when v(sae)=foot rise=1 td={tread11}
.meas tran margin_one_mv_11  param='min(min(rf0_11-bl0_11, rf3_11-bl3_11), min(rf4_11-bl4_11, rf6_11-bl6_11))*1000'
.meas tran margin_zero_mv_11 param='min(min(bl1_11-rf1_11, bl2_11-rf2_11), min(bl5_11-rf5_11, bl7_11-rf7_11))*1000'
.meas tran store_one_11  find v(xarray.xcell_7_0.store) at={tread11}
.meas tran store_zero_11 find v(xarray.xcell_7_2.store) at={tread11}
.meas tran q0_11 find v(q0) at={tread11+qdelay}
.meas tran q1_11 find v(q1) at={tread11+qdelay}
.meas tran q2_11 find v(q2) at={tread11+qdelay}
.meas tran q3_11 find v(q3) at={tread11+qdelay}
.meas tran q4_11 find v(q4) at={tread11+qdelay}
.meas tran q5_11 find v(q5) at={tread11+qdelay}
.meas tran q6_11 find v(q6) at={tread11+qdelay}
.meas tran q7_11 find v(q7) at={tread11+qdelay}
.meas tran read_errors_11 param='(q0_11<half)+(q1_11>half)+(q2_11>half)+(q3_11<half)+(q4_11<half)+(q5_11>half)+(q6_11<half)+(q7_11>half)'
.meas tran hold_us_12 param='20480'
.meas tran bl0_12 find v(bl0) when v(sae)=foot rise=1 td={tread12}
.meas tran bl1_12 find v(bl1) when v(sae)=foot rise=1 td={tread12}
.meas tran bl2_12 find v(bl2) when v(sae)=foot rise=1 td={tread12}
.meas tran bl3_12 find v(bl3) when v(sae)=foot rise=1 td={tread12}
.meas tran bl4_12 find v(bl4) when v(sae)=foot rise=1 td={tread12}
.meas tran bl5_12 find v(bl5) when v(sae)=foot rise=1 td={tread12}
.meas tran bl6_12 find v(bl6) when v(sae)=foot rise=1 td={tread12}
.meas tran bl7_12 find v(bl7) when v(sae)=foot rise=1 td={tread12}
.meas tran rf0_12 find v(rf0) when v(sae)=foot rise=1 td={tread12}
.meas tran rf1_12 find v(rf1) when v(sae)=foot rise=1 td={tread12}
.meas tran rf2_12 find v(rf2) when v(sae)=foot rise=1 td={tread12}
.meas tran rf3_12 find v(rf3) when v(sae)=foot rise=1 td={tread12}
.meas tran rf4_12 find v(rf4) when v(sae)=foot rise=1 td={tread12}
.meas tran rf5_12 find v(rf5) when v(sae)=foot rise=1 td={tread12}
.meas tran rf6_12 find v(rf6) when v(sae)=foot rise=1 td={tread12}
.meas tran rf7_12 find v(rf7) when v(sae)=foot rise=1 td={tread12}
.meas tran margin_one_mv_12  param='min(min(rf0_12-bl0_12, rf3_12-bl3_12), min(rf4_12-bl4_12, rf6_12-bl6_12))*1000'
.meas tran margin_zero_mv_12 param='min(min(bl1_12-rf1_12, bl2_12-rf2_12), min(bl5_12-rf5_12, bl7_12-rf7_12))*1000'
.meas tran store_one_12  find v(xarray.xcell_7_0.store) at={tread12}
.meas tran store_zero_12 find v(xarray.xcell_7_2.store) at={tread12}
.meas tran q0_12 find v(q0) at={tread12+qdelay}
.meas tran q1_12 find v(q1) at={tread12+qdelay}
.meas tran q2_12 find v(q2) at={tread12+qdelay}
.meas tran q3_12 find v(q3) at={tread12+qdelay}
.meas tran q4_12 find v(q4) at={tread12+qdelay}
.meas tran q5_12 find v(q5) at={tread12+qdelay}
.meas tran q6_12 find v(q6) at={tread12+qdelay}
.meas tran q7_12 find v(q7) at={tread12+qdelay}
.meas tran read_errors_12 param='(q0_12<half)+(q1_12>half)+(q2_12>half)+(q3_12<half)+(q4_12<half)+(q5_12>half)+(q6_12<half)+(q7_12>half)'

