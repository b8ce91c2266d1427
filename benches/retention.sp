Eistor retention through a worst-bias hold
* ----------------------------------------------------------------------------
* retention.sp    reads at a geometric series of worst-bias holds
* ----------------------------------------------------------------------------

.control
set num_threads=1
.endc

* Tight truncation error so that the strobe edges get their own time
* points; gmin off the storage nodes for the hold.
.param junction_gmin=1e-15
.options klu trtol=1 gmin={junction_gmin}

.param half={vdd/2}
.param foot={vdd/10}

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

Xladder ref 0 0 rd vdd 0 ref_ladder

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
* reads after each hold: precharge release, wordline until the strobe
* ----------------------------------------------------------------------------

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

Vpcb pcb_in 0 pwl(0 0 100n {vdd}
+ {tread1} {vdd} {tread1+0.2n} 0 {tread1+10n} 0 {tread1+10.2n} {vdd}
+ {tread2} {vdd} {tread2+0.2n} 0 {tread2+10n} 0 {tread2+10.2n} {vdd}
+ {tread3} {vdd} {tread3+0.2n} 0 {tread3+10n} 0 {tread3+10.2n} {vdd}
+ {tread4} {vdd} {tread4+0.2n} 0 {tread4+10n} 0 {tread4+10.2n} {vdd}
+ {tread5} {vdd} {tread5+0.2n} 0 {tread5+10n} 0 {tread5+10.2n} {vdd}
+ {tread6} {vdd} {tread6+0.2n} 0 {tread6+10n} 0 {tread6+10.2n} {vdd}
+ {tread7} {vdd} {tread7+0.2n} 0 {tread7+10n} 0 {tread7+10.2n} {vdd}
+ {tread8} {vdd} {tread8+0.2n} 0 {tread8+10n} 0 {tread8+10.2n} {vdd}
+ {tread9} {vdd} {tread9+0.2n} 0 {tread9+10n} 0 {tread9+10.2n} {vdd}
+ {tread10} {vdd} {tread10+0.2n} 0 {tread10+10n} 0 {tread10+10.2n} {vdd}
+ {tread11} {vdd} {tread11+0.2n} 0 {tread11+10n} 0 {tread11+10.2n} {vdd}
+ {tread12} {vdd} {tread12+0.2n} 0 {tread12+10n} 0 {tread12+10.2n} {vdd})
Rpcb pcb_in pcb_r 2k
Xpcb pcb_r pcb vdd 0 inv wn=1 wp=2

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
* reads
* ----------------------------------------------------------------------------

.param qdelay=18n
.include retention_reads.inc

.tran 1u {tread12+20n} 0 20u

.end
