* ----------------------------------------------------------------------------
* ctrl_input.spice    pin receivers, edge pulses and request capture
* ----------------------------------------------------------------------------

.subckt ctrl_input clk we refr ra0 ra1 ra2 ra3 tst row0 row1 row2 row3 phl twe tdl upl dnl inhl
+ pclk pref cap wel rowl0 rowl1 rowl2 rowl3 phll ral0 ral1 ral2 ral3 rph inhc up dn web tsto tdo vdd vss

* ------------------------------------------------------------------
* receivers and column drivers
* ------------------------------------------------------------------
* Row, phase, ra and the logic's lines come from real drivers and reach the
* latches and gates unbuffered. The wide drivers of the column and the port
* bits use L 0.2, because their pfets are off while idle and leak far less
* than at L 0.15.
xrck   clk   clkb  vdd vss inv
xrrf   refr  rfb   vdd vss inv
xrwe   we    web1  vdd vss inv
xrts   tst   tstb  vdd vss inv

* we drives the eight pad drivers' enables
xweo   web1  web   vdd vss inv wn=1 wp=2 l=0.2
* test and test data fan out to the eight port bits
xtso   tstb  tsto  vdd vss inv wn=0.84 wp=1.68 l=0.2
xtdb   tdl   tdlb  vdd vss inv
xtdo   tdlb  tdo   vdd vss inv wn=0.84 wp=1.68 l=0.2

* ------------------------------------------------------------------
* clock edge pulse and port request capture
* ------------------------------------------------------------------
* The pulse is about 1 ns wide at tt. The latches must close inside the 5 ns
* hold of d and we, and pclk must end before the arbiter's clear pulse does,
* or the request is set again. One long, narrow stage gives the delay, and
* only the rising edge of the clock needs it.
xckd   clkb  ckd   vdd vss inv wn=0.42 wp=0.42 l=1.8
xpck   clkb  ckd   pclk  vdd vss nor2
xcapb  pclk  capb  vdd vss inv
* cap reaches the eight port bits' capture latches
xcap   capb  cap   vdd vss inv wn=1 wp=2 l=0.2

* we, or the self-test's write while test is high
xmwe   web   wec   tstb  tsto  vdd vss tgate
xmtw   twe   wec   tsto  tstb  vdd vss tgate

* port write, row and phase
xlwe   wec   cap   capb  wel   welb   vdd vss pass_latch
xlr0   row0  cap   capb  rowl0 rowl0b vdd vss pass_latch
xlr1   row1  cap   capb  rowl1 rowl1b vdd vss pass_latch
xlr2   row2  cap   capb  rowl2 rowl2b vdd vss pass_latch
xlr3   row3  cap   capb  rowl3 rowl3b vdd vss pass_latch
xlph   phl   cap   capb  phll  phllb  vdd vss pass_latch

* ------------------------------------------------------------------
* refresh edge pulse and refresh request capture
* ------------------------------------------------------------------
* Both refresh edges make a pulse, which latches ra and the phase, so the
* host may move ra once the hold time has passed, even while a refresh waits.
* The pin and rfb steer prefb to rfd3 after a rising edge and to rfd2 after a
* falling one. Each is low before its own edge and rises one delay after it,
* through one long stage's rise and one fall, so both pulses are about the
* same width. Two long, narrow stages take less charge than a chain of short
* ones.
xrfd1  rfb   rfd1  vdd vss inv wn=0.42 wp=0.42 l=1.3
xrfd2  rfd1  rfd2  vdd vss inv wn=0.42 wp=0.42 l=1.3
xrfd3  rfd2  rfd3  vdd vss inv
xpra   rfd3  prefb refr  rfb   vdd vss tgate
xprf   rfd2  prefb rfb   refr  vdd vss tgate
xpr    prefb pref  vdd vss inv

* refresh row and phase
xlra0  ra0   pref  prefb ral0  ral0b  vdd vss pass_latch
xlra1  ra1   pref  prefb ral1  ral1b  vdd vss pass_latch
xlra2  ra2   pref  prefb ral2  ral2b  vdd vss pass_latch
xlra3  ra3   pref  prefb ral3  ral3b  vdd vss pass_latch
xlrph  rfb   pref  prefb rph   rphb   vdd vss pass_latch

* ------------------------------------------------------------------
* self-test controls, gated by the test pin
* ------------------------------------------------------------------
* Each line passes while test is high and is held at vss while it is low.
xginh  inhl  inhc  tsto  tstb  vdd vss tgate
XMINH  inhc  tstb  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgup   upl   up    tsto  tstb  vdd vss tgate
XMUP   up    tstb  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgdn   dnl   dn    tsto  tstb  vdd vss tgate
XMDN   dn    tstb  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ctrl_input
