Eistor reference shift
* ----------------------------------------------------------------------------
* fixture_shift.sp    REF step of the ladder, up and down
* ----------------------------------------------------------------------------

.control
set num_threads=1
.endc

.include ../cells/timing_ctrl.spice
.include column_fixture.inc

* Tight truncation error so that the strobe edges get their own time
* points; the default lets one step span the whole sense.
.options klu trtol=1

.param half={vdd/2}
.param foot={vdd/10}

* ----------------------------------------------------------------------------
* host pins
* ----------------------------------------------------------------------------

* Port write of row 7 at 400 ns, even bits 1 0 1 0 1 0 1 0, then port reads
* with the shift off, up and down. Each shift is selected 40 ns ahead of its
* read so that S settles at VDD/2.
vclk clk_s 0 pwl(0n 0 400n 0 400.2n {vdd} 450n {vdd} 450.2n 0 500n 0 500.2n {vdd} 550n {vdd}
+ 550.2n 0 600n 0 600.2n {vdd} 650n {vdd} 650.2n 0 700n 0 700.2n {vdd} 750n {vdd} 750.2n 0)
vwe   we_s   0 pwl(0n 0 390n 0 390.2n {vdd} 405n {vdd} 405.2n 0)
vrow0 row0_s 0 pwl(0n 0 300n 0 300.2n {vdd})
vrow1 row1_s 0 pwl(0n 0 300n 0 300.2n {vdd})
vrow2 row2_s 0 pwl(0n 0 300n 0 300.2n {vdd})
vrow3 row3_s 0 0
vph   phl_s  0 0
vtst  tst_s  0 pwl(0n 0 560n 0 560.2n {vdd} 760n {vdd} 760.2n 0)
vup   upl_s  0 pwl(0n 0 560n 0 560.2n {vdd} 650n {vdd} 650.2n 0)
vdn   dnl_s  0 pwl(0n 0 660n 0 660.2n {vdd} 750n {vdd} 750.2n 0)

* ----------------------------------------------------------------------------
* write drivers
* ----------------------------------------------------------------------------

xwd0 vdd q0 sel wen ph wbl0  wbl1  vdd vss write_driver
xwd1 vss q1 sel wen ph wbl2  wbl3  vdd vss write_driver
xwd2 vdd q2 sel wen ph wbl4  wbl5  vdd vss write_driver
xwd3 vss q3 sel wen ph wbl6  wbl7  vdd vss write_driver
xwd4 vdd q4 sel wen ph wbl8  wbl9  vdd vss write_driver
xwd5 vss q5 sel wen ph wbl10 wbl11 vdd vss write_driver
xwd6 vdd q6 sel wen ph wbl12 wbl13 vdd vss write_driver
xwd7 vss q7 sel wen ph wbl14 wbl15 vdd vss write_driver

* ----------------------------------------------------------------------------
* measures
* ----------------------------------------------------------------------------

.save v(sae) v(ref) v(rf0) v(rf1) v(xladder.s) i(vladder)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* Every source starts at zero, so the transient starts from that state with
* no operating point, whose gmin stepping took minutes in this fixture.
.tran 1n 800n 0 5n uic

* sampled reference at the foot of each strobe
.meas tran rf_off  find v(rf0) when v(sae)=foot rise=1 td=500n
.meas tran rf_up   find v(rf0) when v(sae)=foot rise=1 td=600n
.meas tran rf_down find v(rf0) when v(sae)=foot rise=1 td=700n
.meas tran step_up_mv   param='(rf_up-rf_off)*1000'
.meas tran step_down_mv param='(rf_off-rf_down)*1000'
.meas tran ref_off  find v(ref) when v(sae)=foot rise=1 td=500n
.meas tran ref_up   find v(ref) when v(sae)=foot rise=1 td=600n
.meas tran ref_down find v(ref) when v(sae)=foot rise=1 td=700n

* the other amplifier's copy of REF
.meas tran rf1_off  find v(rf1) when v(sae)=foot rise=1 td=500n
.meas tran rf1_up   find v(rf1) when v(sae)=foot rise=1 td=600n
.meas tran rf1_down find v(rf1) when v(sae)=foot rise=1 td=700n
.meas tran step_up_rf1_mv   param='(rf1_up-rf1_off)*1000'
.meas tran step_down_rf1_mv param='(rf1_off-rf1_down)*1000'

* node S before each read and at its strobe
.meas tran s_off find v(xladder.s) at=500n
.meas tran s_up  find v(xladder.s) at=600n
.meas tran s_dn  find v(xladder.s) at=700n
.meas tran s_up_strobe  find v(xladder.s) when v(sae)=foot rise=1 td=600n
.meas tran s_dn_strobe  find v(xladder.s) when v(sae)=foot rise=1 td=700n
.meas tran s_step_up_mv   param='(s_up_strobe-s_up)*1000'
.meas tran s_step_down_mv param='(s_dn-s_dn_strobe)*1000'

* ladder current, selected and idle
.meas tran i_ladder      avg i(vladder) from=575n to=599n
.meas tran i_ladder_idle avg i(vladder) from=475n to=499n
.meas tran ladder_current_ua      param='i_ladder*1e6'
.meas tran ladder_idle_current_na param='i_ladder_idle*1e9'

* every bit read right with the shift off, up and down
.meas tran q0_off  find v(q0) at=540n
.meas tran q1_off  find v(q1) at=540n
.meas tran q2_off  find v(q2) at=540n
.meas tran q3_off  find v(q3) at=540n
.meas tran q4_off  find v(q4) at=540n
.meas tran q5_off  find v(q5) at=540n
.meas tran q6_off  find v(q6) at=540n
.meas tran q7_off  find v(q7) at=540n
.meas tran q0_up   find v(q0) at=640n
.meas tran q1_up   find v(q1) at=640n
.meas tran q2_up   find v(q2) at=640n
.meas tran q3_up   find v(q3) at=640n
.meas tran q4_up   find v(q4) at=640n
.meas tran q5_up   find v(q5) at=640n
.meas tran q6_up   find v(q6) at=640n
.meas tran q7_up   find v(q7) at=640n
.meas tran q0_down find v(q0) at=740n
.meas tran q1_down find v(q1) at=740n
.meas tran q2_down find v(q2) at=740n
.meas tran q3_down find v(q3) at=740n
.meas tran q4_down find v(q4) at=740n
.meas tran q5_down find v(q5) at=740n
.meas tran q6_down find v(q6) at=740n
.meas tran q7_down find v(q7) at=740n
.meas tran errors_off  param='(q0_off<half)+(q1_off>half)+(q2_off<half)+(q3_off>half)+(q4_off<half)+(q5_off>half)+(q6_off<half)+(q7_off>half)'
.meas tran errors_up   param='(q0_up<half)+(q1_up>half)+(q2_up<half)+(q3_up>half)+(q4_up<half)+(q5_up>half)+(q6_up<half)+(q7_up>half)'
.meas tran errors_down param='(q0_down<half)+(q1_down>half)+(q2_down<half)+(q3_down>half)+(q4_down<half)+(q5_down>half)+(q6_down<half)+(q7_down>half)'
.meas tran read_errors param='errors_off+errors_up+errors_down'

.end
