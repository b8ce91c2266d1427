Eistor retention through a worst-bias hold, on the macro's own timing
* ----------------------------------------------------------------------------
* fixture_retention.sp    retention on the column fixture
* ----------------------------------------------------------------------------

.control
set num_threads=1
.endc

.include column_fixture.inc

.param junction_gmin=1e-15

* Tight truncation error so that the strobe edges get their own time
* points; gmin off the storage nodes for the hold.
.options klu trtol=1 gmin={junction_gmin}

.param half={vdd/2}
.param foot={vdd/10}

* ----------------------------------------------------------------------------
* port cycles: write of row 7, then a read after each hold
* ----------------------------------------------------------------------------

.param twrite=150n
.param tread1={170n+10u}
.param tread2={170n+20u}
.param tread3={170n+40u}
.param tread4={170n+80u}
.param tread5={170n+160u}
.param tread6={170n+320u}
.param tread7={170n+640u}
.param tread8={170n+1280u}
.param tread9={170n+2560u}
.param tread10={170n+5120u}
.param tread11={170n+10240u}
.param tread12={170n+20480u}

Vgo go_s 0 pwl(0 0 {twrite} 0 {twrite+0.2n} {vdd} {twrite+45n} {vdd} {twrite+45.2n} 0
+ {tread1} 0 {tread1+0.2n} {vdd} {tread1+45n} {vdd} {tread1+45.2n} 0
+ {tread2} 0 {tread2+0.2n} {vdd} {tread2+45n} {vdd} {tread2+45.2n} 0
+ {tread3} 0 {tread3+0.2n} {vdd} {tread3+45n} {vdd} {tread3+45.2n} 0
+ {tread4} 0 {tread4+0.2n} {vdd} {tread4+45n} {vdd} {tread4+45.2n} 0
+ {tread5} 0 {tread5+0.2n} {vdd} {tread5+45n} {vdd} {tread5+45.2n} 0
+ {tread6} 0 {tread6+0.2n} {vdd} {tread6+45n} {vdd} {tread6+45.2n} 0
+ {tread7} 0 {tread7+0.2n} {vdd} {tread7+45n} {vdd} {tread7+45.2n} 0
+ {tread8} 0 {tread8+0.2n} {vdd} {tread8+45n} {vdd} {tread8+45.2n} 0
+ {tread9} 0 {tread9+0.2n} {vdd} {tread9+45n} {vdd} {tread9+45.2n} 0
+ {tread10} 0 {tread10+0.2n} {vdd} {tread10+45n} {vdd} {tread10+45.2n} 0
+ {tread11} 0 {tread11+0.2n} {vdd} {tread11+45n} {vdd} {tread11+45.2n} 0
+ {tread12} 0 {tread12+0.2n} {vdd} {tread12+45n} {vdd} {tread12+45.2n} 0)
Vwr wr_s 0 pwl(0 0 {twrite-10n} 0 {twrite-9.8n} {vdd} {twrite+50n} {vdd} {twrite+50.2n} 0)

Xtp0 tpoints t0={twrite}
Xtp1 tpoints t0={tread1}
Xtp2 tpoints t0={tread2}
Xtp3 tpoints t0={tread3}
Xtp4 tpoints t0={tread4}
Xtp5 tpoints t0={tread5}
Xtp6 tpoints t0={tread6}
Xtp7 tpoints t0={tread7}
Xtp8 tpoints t0={tread8}
Xtp9 tpoints t0={tread9}
Xtp10 tpoints t0={tread10}
Xtp11 tpoints t0={tread11}
Xtp12 tpoints t0={tread12}

* no shift
Vup up 0 0
Vdn dn 0 0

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
* reads
* ----------------------------------------------------------------------------

.param qdelay=40n
.include retention_reads.inc

.tran 1u {tread12+60n} 0 20u

.end
