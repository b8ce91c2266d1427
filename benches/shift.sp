Eistor reference shift
* ----------------------------------------------------------------------------
* shift.sp    REF step of the ladder, up and down
* ----------------------------------------------------------------------------

.control
set num_threads=1
.endc

.include column_fixture.inc

* Tight truncation error so that the strobe edges get their own time
* points; the default lets one step span the whole sense.
.options klu trtol=1

.param half={vdd/2}
.param foot={vdd/10}
.param twrite=150n
.param toff=250n
.param tup=350n
.param tdown=450n

* ----------------------------------------------------------------------------
* port cycles: write of row 7, then reads with the shift off, up and down
* ----------------------------------------------------------------------------

Vgo go_s 0 pwl(0 0 {twrite} 0 {twrite+0.2n} {vdd} {twrite+45n} {vdd} {twrite+45.2n} 0
+ {toff} 0 {toff+0.2n} {vdd} {toff+45n} {vdd} {toff+45.2n} 0
+ {tup} 0 {tup+0.2n} {vdd} {tup+45n} {vdd} {tup+45.2n} 0
+ {tdown} 0 {tdown+0.2n} {vdd} {tdown+45n} {vdd} {tdown+45.2n} 0)
Vwr wr_s 0 pwl(0 0 {twrite-10n} 0 {twrite-9.8n} {vdd} {twrite+50n} {vdd} {twrite+50.2n} 0)

Xtp0 tpoints t0={twrite}
Xtp1 tpoints t0={toff}
Xtp2 tpoints t0={tup}
Xtp3 tpoints t0={tdown}

* Each shift is selected 30 ns ahead of its read so that S settles at VDD/2.
Vup up_in 0 pwl(0 0 {tup-30n} 0 {tup-29.8n} {vdd} {tup+50n} {vdd} {tup+50.2n} 0)
Rup up_in up_r 2k
Xupb up_r upb vdd 0 inv
Xup  upb  up  vdd 0 inv
Vdn dn_in 0 pwl(0 0 {tdown-30n} 0 {tdown-29.8n} {vdd} {tdown+50n} {vdd} {tdown+50.2n} 0)
Rdn dn_in dn_r 2k
Xdnb dn_r dnb vdd 0 inv
Xdn  dnb  dn  vdd 0 inv

* other rows idle
Vother wwother 0 0

* ----------------------------------------------------------------------------
* write: even bits 1 0 1 0 1 0 1 0, odd columns parked
* ----------------------------------------------------------------------------

Vzero zero_in 0 pwl(0 0 {twrite-5n} 0 {twrite-4.8n} {vdd} {twrite+35n} {vdd} {twrite+35.2n} 0)
Rzero zero_in zero_r 2k
Xwd0  0      wbl0  vdd 0 inv wn=1 wp=2
Xwd2  zero_r wbl2  vdd 0 inv wn=1 wp=2
Xwd4  0      wbl4  vdd 0 inv wn=1 wp=2
Xwd6  zero_r wbl6  vdd 0 inv wn=1 wp=2
Xwd8  0      wbl8  vdd 0 inv wn=1 wp=2
Xwd10 zero_r wbl10 vdd 0 inv wn=1 wp=2
Xwd12 0      wbl12 vdd 0 inv wn=1 wp=2
Xwd14 zero_r wbl14 vdd 0 inv wn=1 wp=2
Xwd1  0      wbl1  vdd 0 inv wn=1 wp=2
Xwd3  0      wbl3  vdd 0 inv wn=1 wp=2
Xwd5  0      wbl5  vdd 0 inv wn=1 wp=2
Xwd7  0      wbl7  vdd 0 inv wn=1 wp=2
Xwd9  0      wbl9  vdd 0 inv wn=1 wp=2
Xwd11 0      wbl11 vdd 0 inv wn=1 wp=2
Xwd13 0      wbl13 vdd 0 inv wn=1 wp=2
Xwd15 0      wbl15 vdd 0 inv wn=1 wp=2

* ----------------------------------------------------------------------------
* measures
* ----------------------------------------------------------------------------

.save v(sae) v(ref) v(rf0) v(rf1) v(xladder.s) v(xladder.tap4) v(xladder.tap2) i(vladder) v(q0) v(q1)

.tran 1n {tdown+60n}

* sampled reference at the foot of each strobe
.meas tran rf_off  find v(rf0) when v(sae)=foot rise=1 td={toff}
.meas tran rf_up   find v(rf0) when v(sae)=foot rise=1 td={tup}
.meas tran rf_down find v(rf0) when v(sae)=foot rise=1 td={tdown}
.meas tran step_up_mv   param='(rf_up-rf_off)*1000'
.meas tran step_down_mv param='(rf_off-rf_down)*1000'
.meas tran ref_off  find v(ref) when v(sae)=foot rise=1 td={toff}
.meas tran ref_up   find v(ref) when v(sae)=foot rise=1 td={tup}
.meas tran ref_down find v(ref) when v(sae)=foot rise=1 td={tdown}

* the other amplifier's copy of REF
.meas tran rf1_off  find v(rf1) when v(sae)=foot rise=1 td={toff}
.meas tran rf1_up   find v(rf1) when v(sae)=foot rise=1 td={tup}
.meas tran rf1_down find v(rf1) when v(sae)=foot rise=1 td={tdown}
.meas tran step_up_rf1_mv   param='(rf1_up-rf1_off)*1000'
.meas tran step_down_rf1_mv param='(rf1_off-rf1_down)*1000'

* node S before each read and at its strobe
.meas tran s_off find v(xladder.s) at={toff}
.meas tran s_up  find v(xladder.s) at={tup}
.meas tran s_dn  find v(xladder.s) at={tdown}
.meas tran s_up_strobe  find v(xladder.s) when v(sae)=foot rise=1 td={tup}
.meas tran s_dn_strobe  find v(xladder.s) when v(sae)=foot rise=1 td={tdown}
.meas tran s_step_up_mv   param='(s_up_strobe-s_up)*1000'
.meas tran s_step_down_mv param='(s_dn-s_dn_strobe)*1000'

* ladder current, selected and idle
.meas tran i_ladder      avg i(vladder) from={tup-10n} to={tup-1n}
.meas tran i_ladder_idle avg i(vladder) from={toff-10n} to={toff-1n}
.meas tran ladder_current_ua      param='i_ladder*1e6'
.meas tran ladder_idle_current_na param='i_ladder_idle*1e9'

* reads stay correct under either shift
.meas tran q0_off  find v(q0) at={toff+40n}
.meas tran q1_off  find v(q1) at={toff+40n}
.meas tran q0_up   find v(q0) at={tup+40n}
.meas tran q1_up   find v(q1) at={tup+40n}
.meas tran q0_down find v(q0) at={tdown+40n}
.meas tran q1_down find v(q1) at={tdown+40n}
.meas tran read_errors param='(q0_off<half)+(q1_off>half)+(q0_up<half)+(q1_up>half)+(q0_down<half)+(q1_down>half)'

.end
