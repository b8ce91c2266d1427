Eistor read margin after 50 us without refresh
* ----------------------------------------------------------------------------
* fixture_margin.sp    read margin and shifted reads after a 50 us hold
* ----------------------------------------------------------------------------

.control
set num_threads=1
.endc

.include ../cells/timing_ctrl.spice
.include column_fixture.inc

* Tight truncation error so that the strobe edges get their own time
* points; gmin off the storage nodes for the hold.
.options klu trtol=1 gmin=1e-15

.param half={vdd/2}
.param foot={vdd/10}
.param twrite=400n
.param tread={twrite+50u}
.param tdown={tread+100n}
.param tup={tread+200n}

* ----------------------------------------------------------------------------
* host pins
* ----------------------------------------------------------------------------

* Port write of row 7 at 400 ns, even bits 1 0 0 1 1 0 1 0, then port reads
* of row 7 after 50 us: plain, with the reference shifted down, then up.
vclk clk_s 0 pwl(0 0 400n 0 400.2n {vdd} 450n {vdd} 450.2n 0
+ 50.4u 0 50.4002u {vdd} 50.45u {vdd} 50.4502u 0
+ 50.5u 0 50.5002u {vdd} 50.55u {vdd} 50.5502u 0
+ 50.6u 0 50.6002u {vdd} 50.65u {vdd} 50.6502u 0)
vwe   we_s   0 pwl(0 0 390n 0 390.2n {vdd} 405n {vdd} 405.2n 0)
vrow0 row0_s 0 pwl(0 0 300n 0 300.2n {vdd})
vrow1 row1_s 0 pwl(0 0 300n 0 300.2n {vdd})
vrow2 row2_s 0 pwl(0 0 300n 0 300.2n {vdd})
vrow3 row3_s 0 0
vph   phl_s  0 0
vtst  tst_s  0 pwl(0 0 50.46u 0 50.4602u {vdd} 50.66u {vdd} 50.6602u 0)
vdn   dnl_s  0 pwl(0 0 50.46u 0 50.4602u {vdd} 50.55u {vdd} 50.5502u 0)
vup   upl_s  0 pwl(0 0 50.56u 0 50.5602u {vdd} 50.65u {vdd} 50.6502u 0)

* Phase 0 of every other row holds a one from the start, the worst read
* bitline leakage against a zero. It is set as an initial condition because
* fifteen port writes would triple the bench's run time.
.ic v(xarray.xcell_0_0.store)={vdd-0.5} v(xarray.xcell_0_2.store)={vdd-0.5} v(xarray.xcell_0_4.store)={vdd-0.5} v(xarray.xcell_0_6.store)={vdd-0.5} v(xarray.xcell_0_8.store)={vdd-0.5} v(xarray.xcell_0_10.store)={vdd-0.5} v(xarray.xcell_0_12.store)={vdd-0.5} v(xarray.xcell_0_14.store)={vdd-0.5}
.ic v(xarray.xcell_1_0.store)={vdd-0.5} v(xarray.xcell_1_2.store)={vdd-0.5} v(xarray.xcell_1_4.store)={vdd-0.5} v(xarray.xcell_1_6.store)={vdd-0.5} v(xarray.xcell_1_8.store)={vdd-0.5} v(xarray.xcell_1_10.store)={vdd-0.5} v(xarray.xcell_1_12.store)={vdd-0.5} v(xarray.xcell_1_14.store)={vdd-0.5}
.ic v(xarray.xcell_2_0.store)={vdd-0.5} v(xarray.xcell_2_2.store)={vdd-0.5} v(xarray.xcell_2_4.store)={vdd-0.5} v(xarray.xcell_2_6.store)={vdd-0.5} v(xarray.xcell_2_8.store)={vdd-0.5} v(xarray.xcell_2_10.store)={vdd-0.5} v(xarray.xcell_2_12.store)={vdd-0.5} v(xarray.xcell_2_14.store)={vdd-0.5}
.ic v(xarray.xcell_3_0.store)={vdd-0.5} v(xarray.xcell_3_2.store)={vdd-0.5} v(xarray.xcell_3_4.store)={vdd-0.5} v(xarray.xcell_3_6.store)={vdd-0.5} v(xarray.xcell_3_8.store)={vdd-0.5} v(xarray.xcell_3_10.store)={vdd-0.5} v(xarray.xcell_3_12.store)={vdd-0.5} v(xarray.xcell_3_14.store)={vdd-0.5}
.ic v(xarray.xcell_4_0.store)={vdd-0.5} v(xarray.xcell_4_2.store)={vdd-0.5} v(xarray.xcell_4_4.store)={vdd-0.5} v(xarray.xcell_4_6.store)={vdd-0.5} v(xarray.xcell_4_8.store)={vdd-0.5} v(xarray.xcell_4_10.store)={vdd-0.5} v(xarray.xcell_4_12.store)={vdd-0.5} v(xarray.xcell_4_14.store)={vdd-0.5}
.ic v(xarray.xcell_5_0.store)={vdd-0.5} v(xarray.xcell_5_2.store)={vdd-0.5} v(xarray.xcell_5_4.store)={vdd-0.5} v(xarray.xcell_5_6.store)={vdd-0.5} v(xarray.xcell_5_8.store)={vdd-0.5} v(xarray.xcell_5_10.store)={vdd-0.5} v(xarray.xcell_5_12.store)={vdd-0.5} v(xarray.xcell_5_14.store)={vdd-0.5}
.ic v(xarray.xcell_6_0.store)={vdd-0.5} v(xarray.xcell_6_2.store)={vdd-0.5} v(xarray.xcell_6_4.store)={vdd-0.5} v(xarray.xcell_6_6.store)={vdd-0.5} v(xarray.xcell_6_8.store)={vdd-0.5} v(xarray.xcell_6_10.store)={vdd-0.5} v(xarray.xcell_6_12.store)={vdd-0.5} v(xarray.xcell_6_14.store)={vdd-0.5}
.ic v(xarray.xcell_8_0.store)={vdd-0.5} v(xarray.xcell_8_2.store)={vdd-0.5} v(xarray.xcell_8_4.store)={vdd-0.5} v(xarray.xcell_8_6.store)={vdd-0.5} v(xarray.xcell_8_8.store)={vdd-0.5} v(xarray.xcell_8_10.store)={vdd-0.5} v(xarray.xcell_8_12.store)={vdd-0.5} v(xarray.xcell_8_14.store)={vdd-0.5}
.ic v(xarray.xcell_9_0.store)={vdd-0.5} v(xarray.xcell_9_2.store)={vdd-0.5} v(xarray.xcell_9_4.store)={vdd-0.5} v(xarray.xcell_9_6.store)={vdd-0.5} v(xarray.xcell_9_8.store)={vdd-0.5} v(xarray.xcell_9_10.store)={vdd-0.5} v(xarray.xcell_9_12.store)={vdd-0.5} v(xarray.xcell_9_14.store)={vdd-0.5}
.ic v(xarray.xcell_10_0.store)={vdd-0.5} v(xarray.xcell_10_2.store)={vdd-0.5} v(xarray.xcell_10_4.store)={vdd-0.5} v(xarray.xcell_10_6.store)={vdd-0.5} v(xarray.xcell_10_8.store)={vdd-0.5} v(xarray.xcell_10_10.store)={vdd-0.5} v(xarray.xcell_10_12.store)={vdd-0.5} v(xarray.xcell_10_14.store)={vdd-0.5}
.ic v(xarray.xcell_11_0.store)={vdd-0.5} v(xarray.xcell_11_2.store)={vdd-0.5} v(xarray.xcell_11_4.store)={vdd-0.5} v(xarray.xcell_11_6.store)={vdd-0.5} v(xarray.xcell_11_8.store)={vdd-0.5} v(xarray.xcell_11_10.store)={vdd-0.5} v(xarray.xcell_11_12.store)={vdd-0.5} v(xarray.xcell_11_14.store)={vdd-0.5}
.ic v(xarray.xcell_12_0.store)={vdd-0.5} v(xarray.xcell_12_2.store)={vdd-0.5} v(xarray.xcell_12_4.store)={vdd-0.5} v(xarray.xcell_12_6.store)={vdd-0.5} v(xarray.xcell_12_8.store)={vdd-0.5} v(xarray.xcell_12_10.store)={vdd-0.5} v(xarray.xcell_12_12.store)={vdd-0.5} v(xarray.xcell_12_14.store)={vdd-0.5}
.ic v(xarray.xcell_13_0.store)={vdd-0.5} v(xarray.xcell_13_2.store)={vdd-0.5} v(xarray.xcell_13_4.store)={vdd-0.5} v(xarray.xcell_13_6.store)={vdd-0.5} v(xarray.xcell_13_8.store)={vdd-0.5} v(xarray.xcell_13_10.store)={vdd-0.5} v(xarray.xcell_13_12.store)={vdd-0.5} v(xarray.xcell_13_14.store)={vdd-0.5}
.ic v(xarray.xcell_14_0.store)={vdd-0.5} v(xarray.xcell_14_2.store)={vdd-0.5} v(xarray.xcell_14_4.store)={vdd-0.5} v(xarray.xcell_14_6.store)={vdd-0.5} v(xarray.xcell_14_8.store)={vdd-0.5} v(xarray.xcell_14_10.store)={vdd-0.5} v(xarray.xcell_14_12.store)={vdd-0.5} v(xarray.xcell_14_14.store)={vdd-0.5}
.ic v(xarray.xcell_15_0.store)={vdd-0.5} v(xarray.xcell_15_2.store)={vdd-0.5} v(xarray.xcell_15_4.store)={vdd-0.5} v(xarray.xcell_15_6.store)={vdd-0.5} v(xarray.xcell_15_8.store)={vdd-0.5} v(xarray.xcell_15_10.store)={vdd-0.5} v(xarray.xcell_15_12.store)={vdd-0.5} v(xarray.xcell_15_14.store)={vdd-0.5}

* ----------------------------------------------------------------------------
* write bitlines
* ----------------------------------------------------------------------------

* The macro's drivers write the zeros and park their bitlines at vdd. Each
* one's bitline is driven by the bench instead, high while wen is high and
* low for the rest of the hold, the worst bias for a one. The macro's driver
* of that bit then drives a bitline's worth of capacitance.
xwd0 vdd q0 sel wen ph wbx0  wbl1  vdd vss write_driver
xwd1 vss q1 sel wen ph wbl2  wbl3  vdd vss write_driver
xwd2 vss q2 sel wen ph wbl4  wbl5  vdd vss write_driver
xwd3 vdd q3 sel wen ph wbx6  wbl7  vdd vss write_driver
xwd4 vdd q4 sel wen ph wbx8  wbl9  vdd vss write_driver
xwd5 vss q5 sel wen ph wbl10 wbl11 vdd vss write_driver
xwd6 vdd q6 sel wen ph wbx12 wbl13 vdd vss write_driver
xwd7 vss q7 sel wen ph wbl14 wbl15 vdd vss write_driver
cwbx0  wbx0  vss 18f
cwbx6  wbx6  vss 18f
cwbx8  wbx8  vss 18f
cwbx12 wbx12 vss 18f

xhold  wen   wenb  vdd vss inv l=0.2
xone0  wenb  wbl0  vdd vss inv wn=1 wp=2 l=0.2
xone6  wenb  wbl6  vdd vss inv wn=1 wp=2 l=0.2
xone8  wenb  wbl8  vdd vss inv wn=1 wp=2 l=0.2
xone12 wenb  wbl12 vdd vss inv wn=1 wp=2 l=0.2

* ----------------------------------------------------------------------------
* measures
* ----------------------------------------------------------------------------

.save v(sae) v(rwl7) v(wwa7) v(ref) v(rbl0) v(rbl2)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
+ v(rf0) v(rf1) v(rf2) v(rf3) v(rf4) v(rf5) v(rf6) v(rf7)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xarray.xcell_7_0.store) v(xarray.xcell_7_2.store) v(xarray.xref_7.store)

* Every source starts at zero, so the transient starts from that state with
* no operating point, whose gmin stepping took minutes in this fixture.
.tran 1n {tup+100n} 0 20u uic

* write pulse of row 7
.meas tran write_pulse_ns trig v(wwa7) val=half rise=1 td={twrite} targ v(wwa7) val=half fall=1 td={twrite}

* strobe of the margin read
.meas tran t_rwl when v(rwl7)=half rise=1 td={tread}
.meas tran t_sae when v(sae)=half rise=1 td={tread}
.meas tran strobe_ns param='(t_sae-t_rwl)*1e9'

* stored levels
.meas tran store_one_fresh  find v(xarray.xcell_7_0.store) at={twrite+100n}
.meas tran store_zero_fresh find v(xarray.xcell_7_2.store) at={twrite+100n}
.meas tran store_one_held   find v(xarray.xcell_7_0.store) at={tread}
.meas tran store_zero_held  find v(xarray.xcell_7_2.store) at={tread}
.meas tran store_ref_held   find v(xarray.xref_7.store) at={tread}

* bitlines and reference at the strobe
.meas tran rbl_one  find v(rbl0) when v(sae)=foot rise=1 td={tread}
.meas tran rbl_zero find v(rbl2) when v(sae)=foot rise=1 td={tread}
.meas tran ref_v    find v(ref)  when v(sae)=foot rise=1 td={tread}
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

* decisions of the margin read
.meas tran q0 find v(q0) at={tread+40n}
.meas tran q1 find v(q1) at={tread+40n}
.meas tran q2 find v(q2) at={tread+40n}
.meas tran q3 find v(q3) at={tread+40n}
.meas tran q4 find v(q4) at={tread+40n}
.meas tran q5 find v(q5) at={tread+40n}
.meas tran q6 find v(q6) at={tread+40n}
.meas tran q7 find v(q7) at={tread+40n}
.meas tran read_errors param='(q0<half)+(q1>half)+(q2>half)+(q3<half)+(q4<half)+(q5>half)+(q6<half)+(q7>half)'

* reference shifted down, against the ones
.meas tran bl0_dn find v(bl0) when v(sae)=foot rise=1 td={tdown}
.meas tran bl3_dn find v(bl3) when v(sae)=foot rise=1 td={tdown}
.meas tran bl4_dn find v(bl4) when v(sae)=foot rise=1 td={tdown}
.meas tran bl6_dn find v(bl6) when v(sae)=foot rise=1 td={tdown}
.meas tran rf0_dn find v(rf0) when v(sae)=foot rise=1 td={tdown}
.meas tran rf3_dn find v(rf3) when v(sae)=foot rise=1 td={tdown}
.meas tran rf4_dn find v(rf4) when v(sae)=foot rise=1 td={tdown}
.meas tran rf6_dn find v(rf6) when v(sae)=foot rise=1 td={tdown}
.meas tran ref_down   find v(ref) when v(sae)=foot rise=1 td={tdown}
.meas tran margin_one_down_mv param='min(min(rf0_dn-bl0_dn, rf3_dn-bl3_dn), min(rf4_dn-bl4_dn, rf6_dn-bl6_dn))*1000'
.meas tran q0_dn find v(q0) at={tdown+40n}
.meas tran q3_dn find v(q3) at={tdown+40n}
.meas tran q4_dn find v(q4) at={tdown+40n}
.meas tran q6_dn find v(q6) at={tdown+40n}

* reference shifted up, against the zeros
.meas tran bl1_up find v(bl1) when v(sae)=foot rise=1 td={tup}
.meas tran bl2_up find v(bl2) when v(sae)=foot rise=1 td={tup}
.meas tran bl5_up find v(bl5) when v(sae)=foot rise=1 td={tup}
.meas tran bl7_up find v(bl7) when v(sae)=foot rise=1 td={tup}
.meas tran rf1_up find v(rf1) when v(sae)=foot rise=1 td={tup}
.meas tran rf2_up find v(rf2) when v(sae)=foot rise=1 td={tup}
.meas tran rf5_up find v(rf5) when v(sae)=foot rise=1 td={tup}
.meas tran rf7_up find v(rf7) when v(sae)=foot rise=1 td={tup}
.meas tran ref_up     find v(ref) when v(sae)=foot rise=1 td={tup}
.meas tran margin_zero_up_mv param='min(min(bl1_up-rf1_up, bl2_up-rf2_up), min(bl5_up-rf5_up, bl7_up-rf7_up))*1000'
.meas tran q1_up find v(q1) at={tup+40n}
.meas tran q2_up find v(q2) at={tup+40n}
.meas tran q5_up find v(q5) at={tup+40n}
.meas tran q7_up find v(q7) at={tup+40n}

.meas tran shifted_read_errors param='(q0_dn<half)+(q3_dn<half)+(q4_dn<half)+(q6_dn<half)+(q1_up>half)+(q2_up>half)+(q5_up>half)+(q7_up>half)'

.end
