* ----------------------------------------------------------------------------
* col_periph.spice    bitline precharge, column mux and reference gates
* ----------------------------------------------------------------------------

.subckt col_periph
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ ref tim pcb ph iso
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7 vdd vss

* precharge, on while pcb is low
XMPRE0   rbl0   pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE1   rbl1   pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE2   rbl2   pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE3   rbl3   pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE4   rbl4   pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE5   rbl5   pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE6   rbl6   pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE7   rbl7   pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE8   rbl8   pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE9   rbl9   pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE10  rbl10  pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE11  rbl11  pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE12  rbl12  pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE13  rbl13  pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE14  rbl14  pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPRE15  rbl15  pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPREREF ref    pcb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMPRETIM tim    pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* gate enables
* iso enters every NOR on the same pin, so the mux and the reference gates
* open together and their charge injection stays common mode. The drivers
* are wide because a skew between the even and pass edges is an offset
* shared by all eight amplifiers.
Xphb      ph    phb   vdd vss inv
Xeven     iso   ph    even  vdd vss nor2 wn=1.26 wp=2.52
Xodd      iso   phb   odd   vdd vss nor2 wn=1.26 wp=2.52
Xpass     iso   vss   pass  vdd vss nor2 wn=1.26 wp=2.52
Xevenb    even  evenb vdd vss inv  wn=1.26 wp=2.52
Xoddb     odd   oddb  vdd vss inv  wn=1.26 wp=2.52
Xpassb    pass  passb vdd vss inv  wn=1.26 wp=2.52

* column mux
* The PMOS is as narrow as the NMOS. Its injection as the gates close lands
* on REF from eight gates at once, and on a data bitline from one.
Xmuxeven0 rbl0   bl0 even evenb vdd vss tgate wn=0.42 wp=0.42
Xmuxodd0  rbl1   bl0 odd  oddb  vdd vss tgate wn=0.42 wp=0.42
Xmuxeven1 rbl2   bl1 even evenb vdd vss tgate wn=0.42 wp=0.42
Xmuxodd1  rbl3   bl1 odd  oddb  vdd vss tgate wn=0.42 wp=0.42
Xmuxeven2 rbl4   bl2 even evenb vdd vss tgate wn=0.42 wp=0.42
Xmuxodd2  rbl5   bl2 odd  oddb  vdd vss tgate wn=0.42 wp=0.42
Xmuxeven3 rbl6   bl3 even evenb vdd vss tgate wn=0.42 wp=0.42
Xmuxodd3  rbl7   bl3 odd  oddb  vdd vss tgate wn=0.42 wp=0.42
Xmuxeven4 rbl8   bl4 even evenb vdd vss tgate wn=0.42 wp=0.42
Xmuxodd4  rbl9   bl4 odd  oddb  vdd vss tgate wn=0.42 wp=0.42
Xmuxeven5 rbl10  bl5 even evenb vdd vss tgate wn=0.42 wp=0.42
Xmuxodd5  rbl11  bl5 odd  oddb  vdd vss tgate wn=0.42 wp=0.42
Xmuxeven6 rbl12  bl6 even evenb vdd vss tgate wn=0.42 wp=0.42
Xmuxodd6  rbl13  bl6 odd  oddb  vdd vss tgate wn=0.42 wp=0.42
Xmuxeven7 rbl14  bl7 even evenb vdd vss tgate wn=0.42 wp=0.42
Xmuxodd7  rbl15  bl7 odd  oddb  vdd vss tgate wn=0.42 wp=0.42

* reference gates, matched to the mux
Xrefgate0 ref    rf0 pass passb vdd vss tgate wn=0.42 wp=0.42
Xrefgate1 ref    rf1 pass passb vdd vss tgate wn=0.42 wp=0.42
Xrefgate2 ref    rf2 pass passb vdd vss tgate wn=0.42 wp=0.42
Xrefgate3 ref    rf3 pass passb vdd vss tgate wn=0.42 wp=0.42
Xrefgate4 ref    rf4 pass passb vdd vss tgate wn=0.42 wp=0.42
Xrefgate5 ref    rf5 pass passb vdd vss tgate wn=0.42 wp=0.42
Xrefgate6 ref    rf6 pass passb vdd vss tgate wn=0.42 wp=0.42
Xrefgate7 ref    rf7 pass passb vdd vss tgate wn=0.42 wp=0.42

* reference dummies
* Each data input carries two mux gates, the selected one and the off one of
* the other phase. An off gate on each reference input matches its
* capacitance, because the latch's kickback of about 0.8 V on the isolated
* inputs otherwise turns a few percent of mismatch into a 50 mV offset.
Xrefdummy0 ref    rf0 vss  vdd   vdd vss tgate wn=0.42 wp=0.42
Xrefdummy1 ref    rf1 vss  vdd   vdd vss tgate wn=0.42 wp=0.42
Xrefdummy2 ref    rf2 vss  vdd   vdd vss tgate wn=0.42 wp=0.42
Xrefdummy3 ref    rf3 vss  vdd   vdd vss tgate wn=0.42 wp=0.42
Xrefdummy4 ref    rf4 vss  vdd   vdd vss tgate wn=0.42 wp=0.42
Xrefdummy5 ref    rf5 vss  vdd   vdd vss tgate wn=0.42 wp=0.42
Xrefdummy6 ref    rf6 vss  vdd   vdd vss tgate wn=0.42 wp=0.42
Xrefdummy7 ref    rf7 vss  vdd   vdd vss tgate wn=0.42 wp=0.42

* data bitline plates
* Each read bitline is loaded to a third of REF, because the eight amplifier
* inputs on REF cannot be made smaller.
XCBL0   rbl0   vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCBL1   rbl1   vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCBL2   rbl2   vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCBL3   rbl3   vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCBL4   rbl4   vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCBL5   rbl5   vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCBL6   rbl6   vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCBL7   rbl7   vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCBL8   rbl8   vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCBL9   rbl9   vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCBL10  rbl10  vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCBL11  rbl11  vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCBL12  rbl12  vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCBL13  rbl13  vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCBL14  rbl14  vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCBL15  rbl15  vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3

* reference plate, trimmed so that REF with Cc and the dummies is three data
* bitlines
XCREF ref vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* wire loads
CREFW ref vss 9.6f    $ 64 um across eight amplifiers at 0.15 fF/um
CBL0  bl0 vss 1.5f    $ 10 um at 0.15 fF/um
CRF0  rf0 vss 1.5f    $ 10 um at 0.15 fF/um
CBL1  bl1 vss 1.5f    $ 10 um at 0.15 fF/um
CRF1  rf1 vss 1.5f    $ 10 um at 0.15 fF/um
CBL2  bl2 vss 1.5f    $ 10 um at 0.15 fF/um
CRF2  rf2 vss 1.5f    $ 10 um at 0.15 fF/um
CBL3  bl3 vss 1.5f    $ 10 um at 0.15 fF/um
CRF3  rf3 vss 1.5f    $ 10 um at 0.15 fF/um
CBL4  bl4 vss 1.5f    $ 10 um at 0.15 fF/um
CRF4  rf4 vss 1.5f    $ 10 um at 0.15 fF/um
CBL5  bl5 vss 1.5f    $ 10 um at 0.15 fF/um
CRF5  rf5 vss 1.5f    $ 10 um at 0.15 fF/um
CBL6  bl6 vss 1.5f    $ 10 um at 0.15 fF/um
CRF6  rf6 vss 1.5f    $ 10 um at 0.15 fF/um
CBL7  bl7 vss 1.5f    $ 10 um at 0.15 fF/um
CRF7  rf7 vss 1.5f    $ 10 um at 0.15 fF/um

.ends col_periph
