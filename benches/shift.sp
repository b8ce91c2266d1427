Eistor reference shift
* ----------------------------------------------------------------------------
* shift.sp    REF step of the ladder, up and down
* ----------------------------------------------------------------------------

.control
set num_threads=1
.endc

* Tight truncation error so that the strobe edges get their own time
* points; the default lets one step span the whole sense.
.options klu trtol=1

.param half={vdd/2}
.param foot={vdd/10}

* ----------------------------------------------------------------------------
* supply
* ----------------------------------------------------------------------------

Vsup vdd 0 pwl(0 0 100n {vdd})

* ----------------------------------------------------------------------------
* array, row 7 active
* ----------------------------------------------------------------------------

Xarray
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ 0 0 0 0 0 0 0 rwl7 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 wwa7 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0    0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 wwa7 0 0 0 0 0 0 0 0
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
Cq0  q0  0 10f
Cq1  q1  0 10f
Cq2  q2  0 10f
Cq3  q3  0 10f
Cq4  q4  0 10f
Cq5  q5  0 10f
Cq6  q6  0 10f
Cq7  q7  0 10f
Cqb0 qb0 0 10f
Cqb1 qb1 0 10f
Cqb2 qb2 0 10f
Cqb3 qb3 0 10f
Cqb4 qb4 0 10f
Cqb5 qb5 0 10f
Cqb6 qb6 0 10f
Cqb7 qb7 0 10f

* ladder supply through an ammeter
Vladder vdd vdd_ladder 0
Xladder ref up dn rd vdd_ladder 0 ref_ladder

* ----------------------------------------------------------------------------
* write: even bits 1 0 1 0 1 0 1 0, odd columns parked
* ----------------------------------------------------------------------------

Vzero zero_in 0 pwl(0 0 150n 0 150.2n {vdd} 180n {vdd} 180.2n 0)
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

* replica bitline low for the first 3 ns of the pulse
Vrwbl rwbl_in 0 pwl(0 0 155n 0 155.2n {vdd} 158n {vdd} 158.2n 0)
Rrwbl rwbl_in rwbl_r 2k
Xrwbl rwbl_r rwbl vdd 0 inv wn=1 wp=2

Vwwa wwa_in 0 pwl(0 0 100n {vdd} 155n {vdd} 155.2n 0 175n 0 175.2n {vdd})
Rwwa wwa_in wwa_r 2k
Xwwa wwa_r wwa7 vdd 0 inv wn=2 wp=4

* ----------------------------------------------------------------------------
* reads with the shift off, up and down
* ----------------------------------------------------------------------------

* Each shift is selected 30 ns ahead of its read so that S settles at VDD/2.
Vup up_in 0 pwl(0 0 265n 0 265.2n {vdd} 320n {vdd} 320.2n 0)
Rup up_in up_r 2k
Xupb up_r upb vdd 0 inv
Xup  upb  up  vdd 0 inv
Vdn dn_in 0 pwl(0 0 320.2n 0 320.4n {vdd} 370n {vdd} 370.2n 0)
Rdn dn_in dn_r 2k
Xdnb dn_r dnb vdd 0 inv
Xdn  dnb  dn  vdd 0 inv

Vpcb pcb_in 0 pwl(0 0 100n {vdd}
+ 250n {vdd} 250.2n 0 260n 0 260.2n {vdd}
+ 300n {vdd} 300.2n 0 310n 0 310.2n {vdd}
+ 350n {vdd} 350.2n 0 360n 0 360.2n {vdd})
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
* measures
* ----------------------------------------------------------------------------

.save v(sae) v(ref) v(rf0) v(rf1) v(xladder.s) v(xladder.tap4) v(xladder.tap2) i(vladder) v(q0) v(q1)

.tran 1n 380n

* sampled reference at the foot of each strobe
.meas tran rf_off  find v(rf0) when v(sae)=foot rise=1 td=250n
.meas tran rf_up   find v(rf0) when v(sae)=foot rise=1 td=300n
.meas tran rf_down find v(rf0) when v(sae)=foot rise=1 td=350n
.meas tran step_up_mv   param='(rf_up-rf_off)*1000'
.meas tran step_down_mv param='(rf_off-rf_down)*1000'
.meas tran ref_off  find v(ref) when v(sae)=foot rise=1 td=250n
.meas tran ref_up   find v(ref) when v(sae)=foot rise=1 td=300n
.meas tran ref_down find v(ref) when v(sae)=foot rise=1 td=350n

* the other amplifier's copy of REF
.meas tran rf1_off  find v(rf1) when v(sae)=foot rise=1 td=250n
.meas tran rf1_up   find v(rf1) when v(sae)=foot rise=1 td=300n
.meas tran rf1_down find v(rf1) when v(sae)=foot rise=1 td=350n
.meas tran step_up_rf1_mv   param='(rf1_up-rf1_off)*1000'
.meas tran step_down_rf1_mv param='(rf1_off-rf1_down)*1000'

* node S before each read and at its strobe
.meas tran s_off find v(xladder.s) at=250n
.meas tran s_up  find v(xladder.s) at=300n
.meas tran s_dn  find v(xladder.s) at=350n
.meas tran s_up_strobe  find v(xladder.s) when v(sae)=foot rise=1 td=300n
.meas tran s_dn_strobe  find v(xladder.s) when v(sae)=foot rise=1 td=350n
.meas tran s_step_up_mv   param='(s_up_strobe-s_up)*1000'
.meas tran s_step_down_mv param='(s_dn-s_dn_strobe)*1000'

* ladder current, selected and idle
.meas tran i_ladder      avg i(vladder) from=290n to=299n
.meas tran i_ladder_idle avg i(vladder) from=240n to=249n
.meas tran ladder_current_ua      param='i_ladder*1e6'
.meas tran ladder_idle_current_na param='i_ladder_idle*1e9'

* reads stay correct under either shift
.meas tran q0_off  find v(q0) at=265n
.meas tran q1_off  find v(q1) at=265n
.meas tran q0_up   find v(q0) at=315n
.meas tran q1_up   find v(q1) at=315n
.meas tran q0_down find v(q0) at=365n
.meas tran q1_down find v(q1) at=365n
.meas tran read_errors param='(q0_off<half)+(q1_off>half)+(q0_up<half)+(q1_up>half)+(q0_down<half)+(q1_down>half)'

.end
