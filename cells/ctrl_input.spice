* ----------------------------------------------------------------------------
* ctrl_input.spice    pin receivers, edge pulses and request capture
* ----------------------------------------------------------------------------

.subckt ctrl_input clk we refr ra0 ra1 ra2 ra3 tst row0 row1 row2 row3 phl twe tdl upl dnl inhl
+ pclk pref cap wel rowl0 rowl1 rowl2 rowl3 phll ral0 ral1 ral2 ral3 rph inhc up dn web tsto tdo vdd vss

* ------------------------------------------------------------------
* receivers
* ------------------------------------------------------------------
xrck1  clk   clkb  vdd vss inv
xrck2  clkb  ck    vdd vss inv
xrwe1  we    web1  vdd vss inv
xrwe2  web1  wei   vdd vss inv
xrrf1  refr  rfb   vdd vss inv
xrrf2  rfb   rf    vdd vss inv
xrts1  tst   tstb  vdd vss inv
xrts2  tstb  ts    vdd vss inv
xra0a  ra0   ra0b  vdd vss inv
xra0b  ra0b  rai0  vdd vss inv
xra1a  ra1   ra1b  vdd vss inv
xra1b  ra1b  rai1  vdd vss inv
xra2a  ra2   ra2b  vdd vss inv
xra2b  ra2b  rai2  vdd vss inv
xra3a  ra3   ra3b  vdd vss inv
xra3b  ra3b  rai3  vdd vss inv
xrw0a  row0  rw0b  vdd vss inv
xrw0b  rw0b  rwi0  vdd vss inv
xrw1a  row1  rw1b  vdd vss inv
xrw1b  rw1b  rwi1  vdd vss inv
xrw2a  row2  rw2b  vdd vss inv
xrw2b  rw2b  rwi2  vdd vss inv
xrw3a  row3  rw3b  vdd vss inv
xrw3b  rw3b  rwi3  vdd vss inv
xrpha  phl   phlb  vdd vss inv
xrphb  phlb  phli  vdd vss inv
xrtwa  twe   tweb  vdd vss inv
xrtwb  tweb  twei  vdd vss inv
xrupa  upl   uplb  vdd vss inv
xrupb  uplb  upli  vdd vss inv
xrdna  dnl   dnlb  vdd vss inv
xrdnb  dnlb  dnli  vdd vss inv
xrina  inhl  inhlb vdd vss inv
xrinb  inhlb inhli vdd vss inv
xrtda  tdl   tdlb  vdd vss inv
* test data fans out to eight port latches
xrtdb  tdlb  tdo   vdd vss inv wn=0.84 wp=1.68
* we drives the eight pad drivers' enables
xweo   web1  web   vdd vss inv wn=1 wp=2
xtso1  tstb  tsto  vdd vss inv wn=0.84 wp=1.68

* ------------------------------------------------------------------
* clock edge pulse and port request capture
* ------------------------------------------------------------------
* cap is about 1 ns wide, inside the 5 ns hold of d and we
xckd   ck    ckd   vdd vss delay_chain l=1
xckdb  ckd   ckdn  vdd vss inv
xpck   ck    ckdn  pclk  vdd vss and2
xcap1  pclk  capb  vdd vss inv wn=0.84 wp=1.68
xcap2  capb  cap   vdd vss inv wn=2 wp=4

xwem   ts    twei  wesel1 vdd vss nand2
xwemb  tstb  wei   wesel0 vdd vss nand2
xwemo  wesel1 wesel0 wec  vdd vss nand2
xlwe   wec   cap   wel   welb   vdd vss latch
xlr0   rwi0  cap   rowl0 rowl0b vdd vss latch
xlr1   rwi1  cap   rowl1 rowl1b vdd vss latch
xlr2   rwi2  cap   rowl2 rowl2b vdd vss latch
xlr3   rwi3  cap   rowl3 rowl3b vdd vss latch
xlph   phli  cap   phll  phllb  vdd vss latch

* ------------------------------------------------------------------
* refresh edge pulse and refresh request capture
* ------------------------------------------------------------------
* Both refresh edges make a pulse, which latches ra and the phase, so the
* host may move ra once the hold time has passed, even while a refresh waits.
* two long, narrow inverters for about 60% of a four-stage chain's charge
xrfd1  rf    rfd1  vdd vss inv wn=0.42 wp=0.42 l=1.5
xrfd2  rfd1  rfd   vdd vss inv wn=0.42 wp=0.42 l=1.5
xx1    rf    rfd   xa    vdd vss nand2
xx2    rf    xa    xb    vdd vss nand2
xx3    rfd   xa    xc    vdd vss nand2
xx4    xb    xc    pref  vdd vss nand2
xlra0  rai0  pref  ral0  ral0b  vdd vss latch
xlra1  rai1  pref  ral1  ral1b  vdd vss latch
xlra2  rai2  pref  ral2  ral2b  vdd vss latch
xlra3  rai3  pref  ral3  ral3b  vdd vss latch
xlrph  rfb   pref  rph   rphb   vdd vss latch

* ------------------------------------------------------------------
* self-test controls, gated by the test pin
* ------------------------------------------------------------------
xinhc  inhli ts    inhc  vdd vss and2
xup    upli  ts    up    vdd vss and2
xdn    dnli  ts    dn    vdd vss and2

.ends ctrl_input
