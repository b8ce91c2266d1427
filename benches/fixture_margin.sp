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
.param qdelay=40n
.include margin_reads.inc

.end
