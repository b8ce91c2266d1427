Eistor column threshold against its neighbours' data
* ----------------------------------------------------------------------------
* threshold.sp    trip point of column 0, neighbours at one, then zero
* ----------------------------------------------------------------------------

* REF at the strobe, from the margin bench at tt
.param common={vdd-0.23}
.param strong={vdd-0.7}
.param span=24m
.param period=10n
.param isohigh=3n
.param tfirst=200n
.param nramp=24

* Two ramps of column 0, up and down, with the other seven bitlines at a
* strong one, then two more with them at a zero. Each down ramp is held half
* a period at the top so that its strobes fall midway between the up ones.
.param tup1={tfirst+1.5*period}
.param tpeak1={tup1+nramp*period}
.param tdown1={tpeak1+0.5*period}
.param tend1={tdown1+nramp*period}
.param tswitch={tend1+0.5*period}
.param tup2={tend1+4*period}
.param tpeak2={tup2+nramp*period}
.param tdown2={tpeak2+0.5*period}
.param tend2={tdown2+nramp*period}

* ----------------------------------------------------------------------------
* supply
* ----------------------------------------------------------------------------

Vsup vdd 0 pwl(0 0 100n {vdd})

* ----------------------------------------------------------------------------
* column periphery, amplifiers, idle ladder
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

Xladder ref 0 0 0 vdd 0 ref_ladder

* ----------------------------------------------------------------------------
* next stage: port register input and write-back select, 20 um of wire
* ----------------------------------------------------------------------------

Xqi0 q0 qi0 vdd 0 inv wn=0.42 wp=0.84 l=0.2
Xqi1 q1 qi1 vdd 0 inv wn=0.42 wp=0.84 l=0.2
Xqi2 q2 qi2 vdd 0 inv wn=0.42 wp=0.84 l=0.2
Xqi3 q3 qi3 vdd 0 inv wn=0.42 wp=0.84 l=0.2
Xqi4 q4 qi4 vdd 0 inv wn=0.42 wp=0.84 l=0.2
Xqi5 q5 qi5 vdd 0 inv wn=0.42 wp=0.84 l=0.2
Xqi6 q6 qi6 vdd 0 inv wn=0.42 wp=0.84 l=0.2
Xqi7 q7 qi7 vdd 0 inv wn=0.42 wp=0.84 l=0.2

Xqs0 q0 vdd qs0 vdd 0 nand2 wn=0.42 wp=0.42 l=0.2
Xqs1 q1 vdd qs1 vdd 0 nand2 wn=0.42 wp=0.42 l=0.2
Xqs2 q2 vdd qs2 vdd 0 nand2 wn=0.42 wp=0.42 l=0.2
Xqs3 q3 vdd qs3 vdd 0 nand2 wn=0.42 wp=0.42 l=0.2
Xqs4 q4 vdd qs4 vdd 0 nand2 wn=0.42 wp=0.42 l=0.2
Xqs5 q5 vdd qs5 vdd 0 nand2 wn=0.42 wp=0.42 l=0.2
Xqs6 q6 vdd qs6 vdd 0 nand2 wn=0.42 wp=0.42 l=0.2
Xqs7 q7 vdd qs7 vdd 0 nand2 wn=0.42 wp=0.42 l=0.2

Cq0 q0 0 3f
Cq1 q1 0 3f
Cq2 q2 0 3f
Cq3 q3 0 3f
Cq4 q4 0 3f
Cq5 q5 0 3f
Cq6 q6 0 3f
Cq7 q7 0 3f

* ----------------------------------------------------------------------------
* bitline and reference sources
* ----------------------------------------------------------------------------

* Each source sees its plate through its own resistor, with about 2.7 ns on
* either side, so the gates close onto capacitance as they do in a read.
Vdata data 0 pwl(0 0 100n {common-span}
+ {tup1} {common-span} {tpeak1} {common+span} {tdown1} {common+span} {tend1} {common-span}
+ {tup2} {common-span} {tpeak2} {common+span} {tdown2} {common+span} {tend2} {common-span})
Rdata0 data rbl0 60k

Vothers others 0 pwl(0 0 100n {strong} {tswitch} {strong} {tswitch+0.2n} {vdd})
Rothers2  others rbl2  60k
Rothers4  others rbl4  60k
Rothers6  others rbl6  60k
Rothers8  others rbl8  60k
Rothers10 others rbl10 60k
Rothers12 others rbl12 60k
Rothers14 others rbl14 60k

Vreference reference 0 pwl(0 0 100n {common})
Rreference reference ref 20k

* odd columns parked high, timing bitline likewise
Rodd1  vdd rbl1  60k
Rodd3  vdd rbl3  60k
Rodd5  vdd rbl5  60k
Rodd7  vdd rbl7  60k
Rodd9  vdd rbl9  60k
Rodd11 vdd rbl11 60k
Rodd13 vdd rbl13 60k
Rodd15 vdd rbl15 60k
Rtim   vdd tim   60k

* ----------------------------------------------------------------------------
* control: precharge off, even phase, isolation and strobe
* ----------------------------------------------------------------------------

Vpcb pcb_in 0 0
Rpcb pcb_in pcb_r 2k
Xpcb pcb_r pcb vdd 0 inv wn=1 wp=2

Viso iso_in 0 pulse(0 {vdd} {tfirst} 0.2n 0.2n {isohigh} {period})
Riso iso_in iso_r 2k
Xisob  iso_r isob vdd 0 inv
Xiso   isob  iso  vdd 0 inv wn=0.84 wp=1.68
Xs1    iso   s1   vdd 0 inv l=0.5
Xs2    s1    s2   vdd 0 inv l=0.5
Xs3    s2    s3   vdd 0 inv
Xsae   s3    sae  vdd 0 inv wn=2 wp=4
Xsaeb  sae   saeb vdd 0 inv

Cwiso iso 0 12f
Cwsae sae 0 12f

* ----------------------------------------------------------------------------
* thresholds
* ----------------------------------------------------------------------------

.save v(vdd) v(iso_in) v(others) v(ref) v(rbl0) v(rbl2) v(q0) v(q1)

.tran 0.1n {tend2+2*period}

* Each threshold is the mean of the up and down ramp's, each taken between
* the strobe that flipped q0 and the one before, as differences at the
* plates at the isolation edge. Every measure starts from a sentinel, so a
* missed event is counted and never reuses the last value.
.control
set num_threads=1
run

meas tran supply find v(vdd) at=150n
let half = supply/2
let level = supply-0.3
meas tran first when v(iso_in)=$&half rise=1
meas tran second when v(iso_in)=$&half rise=2
meas tran handover when v(others)=$&level rise=1
let period = second-first
let missed = 0
let phase = 0
let threshold_ones = 0
let threshold_zeros = 0

foreach start $&second $&handover
  let tflip = -1
  meas tran tflip when v(q0)=$&half fall=1 td=$start
  let tflip_down = -1
  if tflip > 0
    meas tran tflip_down when v(q0)=$&half rise=1 td=$&tflip
  end
  if tflip > 0 & tflip_down > 0
    let count = floor((tflip-first)/period)
    let tnow = first+count*period
    let tlast = tnow-period
    meas tran data_now find v(rbl0) at=$&tnow
    meas tran ref_now find v(ref) at=$&tnow
    meas tran data_last find v(rbl0) at=$&tlast
    meas tran ref_last find v(ref) at=$&tlast
    let up_mv = 500*(data_now-ref_now+data_last-ref_last)

    let count = floor((tflip_down-first)/period)
    let tnow = first+count*period
    let tlast = tnow-period
    meas tran data_now find v(rbl0) at=$&tnow
    meas tran ref_now find v(ref) at=$&tnow
    meas tran data_last find v(rbl0) at=$&tlast
    meas tran ref_last find v(ref) at=$&tlast
    let down_mv = 500*(data_now-ref_now+data_last-ref_last)

    if phase = 0
      let threshold_ones = (up_mv+down_mv)/2
    else
      let threshold_zeros = (up_mv+down_mv)/2
    end
  else
    let missed = missed+1
  end
  let phase = phase+1
end

if missed = 0
  let trip_shift = threshold_zeros-threshold_ones
  echo "threshold_ones_mv = $&threshold_ones"
  echo "threshold_zeros_mv = $&threshold_zeros"
  echo "trip_shift_mv = $&trip_shift"
end
echo "missed_events = $&missed"
.endc

.end
