Eistor sense amplifier offset
* ----------------------------------------------------------------------------
* offset.sp    input-referred offset of the eight sense amplifiers
* ----------------------------------------------------------------------------

* REF at the strobe, from the margin bench at tt
.param common={vdd-0.23}
.param span=80m
.param force=400m
.param period=10n
.param isohigh=3n
.param tfirst=200n
.param nramp=32

* The first strobe is forced to a one and two more wait at the low end. The
* ramp up ends in a strobe forced to a zero, and the ramp down in one forced
* to a one, so every amplifier flips in each direction and every measure
* finds its event. The ramp down starts half a period later than the ramp
* up, so its strobes fall midway between the up ramp's.
.param tlow={tfirst+0.5*period}
.param tup={tfirst+2.5*period}
.param tpeak={tup+nramp*period}
.param tdown={tpeak+2.5*period}
.param tend={tdown+nramp*period}
.param tstop={tend+2*period}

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
* either side, so the gates close onto capacitance as they do in a read and
* the charge left by each strobe has settled by the next.
Vdata data 0 pwl(0 0 100n {common-force} {tlow} {common-force} {tlow+0.2n} {common-span}
+ {tup} {common-span} {tpeak} {common+span} {tpeak+0.2n} {common+force}
+ {tpeak+period} {common+force} {tpeak+period+0.2n} {common+span} {tdown} {common+span}
+ {tend} {common-span} {tend+0.5*period} {common-span} {tend+0.5*period+0.2n} {common-force})
Rdata0  data rbl0  60k
Rdata2  data rbl2  60k
Rdata4  data rbl4  60k
Rdata6  data rbl6  60k
Rdata8  data rbl8  60k
Rdata10 data rbl10 60k
Rdata12 data rbl12 60k
Rdata14 data rbl14 60k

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

.save v(vdd) v(iso_in) v(data) v(reference) v(ref) v(rbl0) v(rbl2) v(rbl4) v(rbl6) v(rbl8) v(rbl10) v(rbl12) v(rbl14)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* KLU gives the same time points and figures as the default solver with
* about a tenth less CPU.
.options klu
.tran 0.1n {tstop}

* Each threshold is the mean of the differences (data minus REF, at the
* plates at the isolation edge) at the strobe that flipped q and at the one
* before. The offset is the mean of the up and down thresholds, so the ramp's
* slope and the latch's memory of its last decision cancel. A flip found only
* at a forced strobe lies outside the ramp and is counted, not printed. An
* amplifier whose q turns back within a ramp has a folded transfer and no
* threshold, so it is counted in folded_events and not printed either. The
* down ramp ends with q high, so a turn there shows as a later last rise.
.control
set num_threads=1
run

meas tran supply find v(vdd) at=150n
let half = supply/2
meas tran first when v(iso_in)=$&half rise=1
meas tran second when v(iso_in)=$&half rise=2
let period = second-first
meas tran centre find v(reference) at=$&second
meas tran low find v(data) at=$&second
let span = centre-low
let top = centre+span+0.1
meas tran forced when v(data)=$&top rise=1
let tsearch = forced+period
let missed = 0
let folded = 0
let sum_squares = 0
let found = 0

foreach col 0 1 2 3 4 5 6 7
  let column = $col
  let line = 2*column
  let inside = 1
  meas tran tflip when v(q$col)=$&half fall=1 td=$&second
  meas tran tflip_down when v(q$col)=$&half rise=1 td=$&tsearch

  meas tran tback when v(q$col)=$&half rise=1 td=$&tflip
  meas tran tlast_up when v(q$col)=$&half rise=last
  let turned = 0
  if tback < forced | tlast_up > tflip_down+period/2
    let turned = 1
  end

  let count = floor((tflip-first)/period)
  let tnow = first+count*period
  let tlast = tnow-period
  meas tran data_now find v(rbl$&line) at=$&tnow
  meas tran ref_now find v(ref) at=$&tnow
  meas tran data_last find v(rbl$&line) at=$&tlast
  meas tran ref_last find v(ref) at=$&tlast
  if abs(data_now-ref_now) > span+0.005 | abs(data_last-ref_last) > span+0.05
    let inside = 0
  end
  let up_mv = 500*(data_now-ref_now+data_last-ref_last)

  let count = floor((tflip_down-first)/period)
  let tnow = first+count*period
  let tlast = tnow-period
  meas tran data_now find v(rbl$&line) at=$&tnow
  meas tran ref_now find v(ref) at=$&tnow
  meas tran data_last find v(rbl$&line) at=$&tlast
  meas tran ref_last find v(ref) at=$&tlast
  if abs(data_now-ref_now) > span+0.005 | abs(data_last-ref_last) > span+0.05
    let inside = 0
  end
  let down_mv = 500*(data_now-ref_now+data_last-ref_last)

  if turned = 1
    let folded = folded+1
  else
  if inside = 1
    let offset = (up_mv+down_mv)/2
    let hysteresis = up_mv-down_mv
    let sum_squares = sum_squares+offset*offset
    let found = found+1
    if column = 0
      echo "offset_mv = $&offset"
      echo "hysteresis_mv = $&hysteresis"
    else
      echo "offset_mv_$col = $&offset"
    end
  else
    let missed = missed+1
  end
  end
end

if found > 0
  let rms = sqrt(sum_squares/found)
  echo "offset_rms_mv = $&rms"
end
echo "missed_events = $&missed"
echo "folded_events = $&folded"
.endc

.end
