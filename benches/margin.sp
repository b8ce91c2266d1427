Eistor read margin after 50 us without refresh
* ----------------------------------------------------------------------------
* margin.sp    read margin and shifted reads after a 50 us hold
* ----------------------------------------------------------------------------

.control
set num_threads=1
.endc

* Tight truncation error so that the strobe edges get their own time
* points; gmin off the storage nodes for the hold.
.options klu trtol=1 gmin=1e-15

.param half={vdd/2}
.param foot={vdd/10}
.param hold=50u
.param tread={170n+hold}
.param tdown={tread+100n}
.param tup={tread+200n}

* ----------------------------------------------------------------------------
* supply
* ----------------------------------------------------------------------------

Vsup vdd 0 pwl(0 0 100n {vdd})

* ----------------------------------------------------------------------------
* array: row 7 under test, every other row preconditioned to ones
* ----------------------------------------------------------------------------

Xarray
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ 0 0 0 0 0 0 0 rwl7 0 0 0 0 0 0 0 0
+ wwother wwother wwother wwother wwother wwother wwother wwa7 wwother wwother wwother wwother wwother wwother wwother wwother
+ wwother wwother wwother wwother wwother wwother wwother 0 wwother wwother wwother wwother wwother wwother wwother wwother
+ wwother wwother wwother wwother wwother wwother wwother wwa7 wwother wwother wwother wwother wwother wwother wwother wwother
+ ref tim rwbl 0 gc_array

* ----------------------------------------------------------------------------
* column periphery, amplifiers, ladder
* ----------------------------------------------------------------------------

Xperiph
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ ref tim pcb 0 iso
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7 vdd 0 col_periph

Xsa0 bl0 rf0 sae q0 qb0 vdd 0 sense_amp
Xsa1 bl1 rf1 sae q1 qb1 vdd 0 sense_amp
Xsa2 bl2 rf2 sae q2 qb2 vdd 0 sense_amp
Xsa3 bl3 rf3 sae q3 qb3 vdd 0 sense_amp
Xsa4 bl4 rf4 sae q4 qb4 vdd 0 sense_amp
Xsa5 bl5 rf5 sae q5 qb5 vdd 0 sense_amp
Xsa6 bl6 rf6 sae q6 qb6 vdd 0 sense_amp
Xsa7 bl7 rf7 sae q7 qb7 vdd 0 sense_amp

* next-stage loads
Cq0  q0   0 10f
Cq1  q1   0 10f
Cq2  q2   0 10f
Cq3  q3   0 10f
Cq4  q4   0 10f
Cq5  q5   0 10f
Cq6  q6   0 10f
Cq7  q7   0 10f
Cqb0 qb0 0 10f
Cqb1 qb1 0 10f
Cqb2 qb2 0 10f
Cqb3 qb3 0 10f
Cqb4 qb4 0 10f
Cqb5 qb5 0 10f
Cqb6 qb6 0 10f
Cqb7 qb7 0 10f

Xladder ref up dn rd vdd 0 ref_ladder

* ----------------------------------------------------------------------------
* write bitlines: even bits 1 0 0 1 1 0 1 0 in row 7, then the worst bias
* ----------------------------------------------------------------------------

* A one's bitline falls after the row write and a zero's returns high, so
* each cell sees the level opposite its data for the whole hold.
Vone one_in 0 pwl(0 0 175n 0 175.2n {vdd})
Rone one_in one_r 2k
Vzero zero_in 0 pwl(0 0 145n 0 145.2n {vdd} 175n {vdd} 175.2n 0)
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
* write wordlines and replica bitline
* ----------------------------------------------------------------------------

* Every other row is written with ones in one pulse, a bench shortcut for
* the worst bitline leakage against a zero.
Vother other_in 0 pwl(0 0 100n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd})
Rother other_in other_r 2k
Xother other_r wwother vdd 0 inv wn=8 wp=16

Vwwa wwa_in 0 pwl(0 0 100n {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd})
Rwwa wwa_in wwa_r 2k
Xwwa wwa_r wwa7 vdd 0 inv wn=2 wp=4

* replica bitline low for the first 3 ns of each pulse
Vrwbl rwbl_in 0 pwl(0 0 110n 0 110.2n {vdd} 113n {vdd} 113.2n 0 150n 0 150.2n {vdd} 153n {vdd} 153.2n 0)
Rrwbl rwbl_in rwbl_r 2k
Xrwbl rwbl_r rwbl vdd 0 inv wn=1 wp=2

* ----------------------------------------------------------------------------
* reads after the hold: plain, shifted down, shifted up
* ----------------------------------------------------------------------------

Vpcb pcb_in 0 pwl(0 0 100n {vdd}
+ {tread} {vdd} {tread+0.2n} 0 {tread+10n} 0 {tread+10.2n} {vdd}
+ {tdown} {vdd} {tdown+0.2n} 0 {tdown+10n} 0 {tdown+10.2n} {vdd}
+ {tup} {vdd} {tup+0.2n} 0 {tup+10n} 0 {tup+10.2n} {vdd})
Rpcb pcb_in pcb_r 2k
Xpcb pcb_r pcb vdd 0 inv wn=1 wp=2

* Each shift is selected 30 ns ahead of its read so that S settles at VDD/2.
Vdn dn_in 0 pwl(0 0 {tdown-30n} 0 {tdown-29.8n} {vdd} {tdown+20n} {vdd} {tdown+20.2n} 0)
Rdn dn_in dn_r 2k
Xdnb dn_r dnb vdd 0 inv
Xdn  dnb  dn  vdd 0 inv
Vup up_in 0 pwl(0 0 {tup-30n} 0 {tup-29.8n} {vdd} {tup+20n} {vdd} {tup+20.2n} 0)
Rup up_in up_r 2k
Xupb up_r upb vdd 0 inv
Xup  upb  up  vdd 0 inv

* wordline about 0.5 ns after the precharge release, down at the strobe
Xdl1  pcb   dl1   vdd 0 inv l=0.5
Xdl2  dl1   dl2   vdd 0 inv l=0.5
Xdl3  dl2   dl3   vdd 0 inv
Xdl4  dl3   pcbd  vdd 0 inv
Xgate pcb   pcbd  saeb rwlb vdd 0 nand3
Xrwl  rwlb  rwl7  vdd 0 inv wn=2 wp=4
Xrd   rwlb  rd    vdd 0 inv

* ----------------------------------------------------------------------------
* strobe from the timing replica
* ----------------------------------------------------------------------------

Xdet   tim   det   vdd 0 inv wn=0.42 wp=0.84
Xisob  det   isob  vdd 0 inv
Xiso   isob  iso   vdd 0 inv wn=0.84 wp=1.68
Xs1    iso   s1    vdd 0 inv l=0.5
Xs2    s1    s2    vdd 0 inv l=0.5
Xs3    s2    s3    vdd 0 inv
Xsae   s3    sae   vdd 0 inv wn=2 wp=4
Xsaeb  sae   saeb  vdd 0 inv

* ----------------------------------------------------------------------------
* measures
* ----------------------------------------------------------------------------

.save v(sae) v(det) v(ref) v(rbl0) v(rbl2) v(rwl7)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
+ v(rf0) v(rf1) v(rf2) v(rf3) v(rf4) v(rf5) v(rf6) v(rf7)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xarray.xcell_7_0.store) v(xarray.xcell_7_2.store) v(xarray.xref_7.store)

.tran 1u {tup+20n}

.meas tran t_rwl when v(rwl7)=half rise=1 td={tread}
.meas tran t_sae when v(sae)=half rise=1 td={tread}
.meas tran strobe_ns param='(t_sae-t_rwl)*1e9'

.meas tran store_one_fresh  find v(xarray.xcell_7_0.store) at=200n
.meas tran store_zero_fresh find v(xarray.xcell_7_2.store) at=200n
.meas tran store_one_held   find v(xarray.xcell_7_0.store) at={tread}
.meas tran store_zero_held  find v(xarray.xcell_7_2.store) at={tread}
.meas tran store_ref_held   find v(xarray.xref_7.store) at={tread}

.param qdelay=18n
.include margin_reads.inc

.end
