* ----------------------------------------------------------------------------
* data_io.spice    receiver, port read register and pad driver of one bit
* ----------------------------------------------------------------------------
* Every gate uses L 0.2 because the pfet_01v8 at L 0.15 leaks about 0.6 nA/um
* at 37 C and 30 nA/um at ff and 70 C.

.subckt data_io pad q ld cap tst tdat web dl vdd vss

* ----------------------------------------------------------------------------
* receiver
* ----------------------------------------------------------------------------

XRX  pad  padb              vdd vss inv   wn=0.42 wp=0.84 l=0.2
XTDI tdat tdatb             vdd vss inv   wn=0.42 wp=0.84 l=0.2
XTSI tst  tstb              vdd vss inv   wn=0.42 wp=0.84 l=0.2

* test data mux, inverted data
XMXP padb  rxb  tstb tst    vdd vss tgate wn=0.42 wp=0.42 l=0.2
XMXT tdatb rxb  tst  tstb   vdd vss tgate wn=0.42 wp=0.42 l=0.2

* capture latch, transparent while cap is high
XCPI cap  capb              vdd vss inv   wn=0.42 wp=0.84 l=0.2
XCIN rxb  cs   cap  capb    vdd vss tgate wn=0.42 wp=0.42 l=0.2
XCS  cs   ct                vdd vss inv   wn=0.42 wp=0.84 l=0.2
XCF  ct   cu                vdd vss inv   wn=0.42 wp=0.84 l=0.2
XCFB cu   cs   capb cap     vdd vss tgate wn=0.42 wp=0.42 l=0.2
XDL  cu   dl                vdd vss inv   wn=0.84 wp=1.68 l=0.2  $ write driver input and 30 um

* ----------------------------------------------------------------------------
* port read register, transparent while ld is high
* ----------------------------------------------------------------------------

XQI  q    qb                vdd vss inv   wn=0.42 wp=0.84 l=0.2  $ keeps the sense node off the pass gate
XLDI ld   ldb               vdd vss inv   wn=0.42 wp=0.84 l=0.2
XRIN qb   rs   ld   ldb     vdd vss tgate wn=0.42 wp=0.42 l=0.2
XRS  rs   r                 vdd vss inv   wn=0.42 wp=0.84 l=0.2
XRF  r    ru                vdd vss inv   wn=0.42 wp=0.84 l=0.2
XRFB ru   rs   ldb  ld      vdd vss tgate wn=0.42 wp=0.42 l=0.2

* ----------------------------------------------------------------------------
* pad driver, enabled while web is low
* ----------------------------------------------------------------------------

XENI web  en                vdd vss inv   wn=0.42 wp=0.84 l=0.2
XPG  r    en   pg           vdd vss nand2 wn=0.84 wp=0.84 l=0.2
XNG  r    web  ng           vdd vss nor2  wn=0.42 wp=1.26 l=0.2

XMP  pad  pg   vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.2  ad=0.87  as=0.87  pd=6.58 ps=6.58  $ 55 fF in under 1 ns at ss
XMN  pad  ng   vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends data_io
