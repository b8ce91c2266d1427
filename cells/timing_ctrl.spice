* ----------------------------------------------------------------------------
* timing_ctrl.spice    self-timed cycle control of Eistor
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* gated D latch, transparent while en is high
* ----------------------------------------------------------------------------
.subckt ctrl_latch d en q qb vdd vss
xdb  d   db  vdd vss inv
xs   d   en  sn  vdd vss nand2
xr   db  en  rn  vdd vss nand2
xq   sn  qb  q   vdd vss nand2
xqb  rn  q   qb  vdd vss nand2
.ends ctrl_latch

* ----------------------------------------------------------------------------
* set-reset latch, active-high inputs
* ----------------------------------------------------------------------------
.subckt ctrl_sr s r q qb vdd vss
xq   r   qb  q   vdd vss nor2
xqb  s   q   qb  vdd vss nor2
.ends ctrl_sr

* ----------------------------------------------------------------------------
* AND and OR from the shared gates
* ----------------------------------------------------------------------------
.subckt ctrl_and2 a b y vdd vss
xn   a   b   yb  vdd vss nand2
xi   yb  y   vdd vss inv
.ends ctrl_and2

.subckt ctrl_or2 a b y vdd vss
xn   a   b   yb  vdd vss nor2
xi   yb  y   vdd vss inv
.ends ctrl_or2

* ----------------------------------------------------------------------------
* rising-edge delay with fast reset
* ----------------------------------------------------------------------------
* A long-channel PMOS charges a MIM capacitor once in rises, and a weak
* detector turns the ramp into out. out falls with in, and the ramp node is
* cleared at once, so a cycle that follows closely starts from zero.
.subckt ctrl_delay in out vdd vss lp=2 cw=7
xinb in  inb vdd vss inv
XMP  ramp inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={lp} ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN  ramp inb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XC   ramp vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
* long detector channel keeps the crowbar current low on the slow ramp
xdet ramp rampb vdd vss inv wn=0.42 wp=0.42 l=1
xsq  rampb late vdd vss inv
xand in  late out vdd vss ctrl_and2
.ends ctrl_delay

* ----------------------------------------------------------------------------
* short delay, four slow inverters
* ----------------------------------------------------------------------------
.subckt ctrl_short in out vdd vss l=0.5
x1   in  n1  vdd vss inv wn=0.42 wp=0.84 l={l}
x2   n1  n2  vdd vss inv wn=0.42 wp=0.84 l={l}
x3   n2  n3  vdd vss inv wn=0.42 wp=0.84 l={l}
x4   n3  out vdd vss inv wn=0.42 wp=0.84 l={l}
.ends ctrl_short

* ----------------------------------------------------------------------------
* mutual exclusion element with metastability filter
* ----------------------------------------------------------------------------
* Each grant is pulled up only from the other NAND output, so neither grant
* rises while the two NAND outputs sit together near the middle.
.subckt ctrl_mutex r1 r2 g1 g2 vdd vss
xn1  r1  n2  n1  vdd vss nand2
xn2  r2  n1  n2  vdd vss nand2
XP1  f1  n1  n2  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1  f1  n1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2  f2  n2  n1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2  f2  n2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1  f1  f1b vdd vss inv
xg1  f1b g1  vdd vss inv
xb2  f2  f2b vdd vss inv
xg2  f2b g2  vdd vss inv
.ends ctrl_mutex

* ----------------------------------------------------------------------------
* timing control
* ----------------------------------------------------------------------------
.subckt timing_ctrl clk we refr ra0 ra1 ra2 ra3 tst row0 row1 row2 row3 phl twe tdl upl dnl inhl
+ tim a0 a1 a2 a3 ph phb rwen wwen pcb iso sae wen sel ld cap rwbl up dn rd web tsto tdo vdd vss

* ------------------------------------------------------------------
* pin receivers and logic input gates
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
* clock edge pulse and port capture
* ------------------------------------------------------------------
* cap is about 1 ns wide, inside the 5 ns hold of d and we
xckd   ck    ckd   vdd vss ctrl_short l=1
xckdb  ckd   ckdn  vdd vss inv
xpck   ck    ckdn  pclk  vdd vss ctrl_and2
xcap1  pclk  capb  vdd vss inv wn=0.84 wp=1.68
xcap2  capb  cap   vdd vss inv wn=2 wp=4

xwem   ts    twei  wesel1 vdd vss nand2
xwemb  tstb  wei   wesel0 vdd vss nand2
xwemo  wesel1 wesel0 wec  vdd vss nand2
xlwe   wec   cap   wel   welb  vdd vss ctrl_latch
xlr0   rwi0  cap   rowl0 rowl0b vdd vss ctrl_latch
xlr1   rwi1  cap   rowl1 rowl1b vdd vss ctrl_latch
xlr2   rwi2  cap   rowl2 rowl2b vdd vss ctrl_latch
xlr3   rwi3  cap   rowl3 rowl3b vdd vss ctrl_latch
xlph   phli  cap   phll  phllb  vdd vss ctrl_latch

* ------------------------------------------------------------------
* refresh edge pulse and refresh address
* ------------------------------------------------------------------
* Both refresh edges make a pulse. ra and the phase are latched by it, so the
* host may move ra once the hold time has passed, even while a refresh waits.
xrfd   rf    rfd   vdd vss ctrl_short l=1
xx1    rf    rfd   xa    vdd vss nand2
xx2    rf    xa    xb    vdd vss nand2
xx3    rfd   xa    xc    vdd vss nand2
xx4    xb    xc    pref  vdd vss nand2
xlra0  rai0  pref  ral0  ral0b  vdd vss ctrl_latch
xlra1  rai1  pref  ral1  ral1b  vdd vss ctrl_latch
xlra2  rai2  pref  ral2  ral2b  vdd vss ctrl_latch
xlra3  rai3  pref  ral3  ral3b  vdd vss ctrl_latch
xlrph  rfb   pref  rph   rphb   vdd vss ctrl_latch

* ------------------------------------------------------------------
* requests and arbitration
* ------------------------------------------------------------------
xrqp   pclk  clrp  rqp   rqpb   vdd vss ctrl_sr
xrqr   pref  clrr  rqr   rqrb   vdd vss ctrl_sr

* inhibit is sampled only while the strobe is low
xinhc  inhli ts    inhc  vdd vss ctrl_and2
xinhl  inhc  saeb  inh   inhb   vdd vss ctrl_latch
xrr    rqr   inhb  rr    vdd vss ctrl_and2

xmutex rqp   rr    gp    gr     vdd vss ctrl_mutex
xgany  gp    gr    gany  vdd vss ctrl_or2
xgand  gany  ganyd vdd vss ctrl_short l=0.5
xgst   gany  ganyd gstart vdd vss ctrl_and2

* A cycle starts only from idle, so a grant that follows the last one within
* a gate delay waits until that cycle's tail has cleared.
xid1   s1    s1d2  idn1  vdd vss nor2
xid2   wd22  wd22b vdd vss inv
xid3   idn1  wd22b idle  vdd vss ctrl_and2
* the owner latch settles in the 0.5 ns between idle and the start
xidd   idle  idled vdd vss ctrl_short l=0.5
xida   idle  idled idlest vdd vss ctrl_and2
xcys   gstart idlest cycset vdd vss ctrl_and2
xcyc   cycset done go    gob    vdd vss ctrl_sr

* the owner of the cycle is held from its start to the end of its tail
xowe   idle  gob   owen  vdd vss ctrl_and2
xownp  gp    owen  ownp  ownpb  vdd vss ctrl_latch
xownr  gr    owen  ownr  ownrb  vdd vss ctrl_latch

* ------------------------------------------------------------------
* row address and phase mux
* ------------------------------------------------------------------
xam0a  ownp  rowl0 am0a  vdd vss nand2
xam0b  ownpb ral0  am0b  vdd vss nand2
xam0   am0a  am0b  a0    vdd vss nand2
xam1a  ownp  rowl1 am1a  vdd vss nand2
xam1b  ownpb ral1  am1b  vdd vss nand2
xam1   am1a  am1b  a1    vdd vss nand2
xam2a  ownp  rowl2 am2a  vdd vss nand2
xam2b  ownpb ral2  am2b  vdd vss nand2
xam2   am2a  am2b  a2    vdd vss nand2
xam3a  ownp  rowl3 am3a  vdd vss nand2
xam3b  ownpb ral3  am3b  vdd vss nand2
xam3   am3a  am3b  a3    vdd vss nand2
xpma   ownp  phll  pma   vdd vss nand2
xpmb   ownpb rph   pmb   vdd vss nand2
xpm    pma   pmb   phi   vdd vss nand2
* ph and phb reach 16 wordline drivers, 8 write drivers and the column mux
xphb   phi   phb   vdd vss inv wn=1 wp=2
xph    phb   ph    vdd vss inv wn=1 wp=2

* ------------------------------------------------------------------
* read and strobe
* ------------------------------------------------------------------
* detector trip near vdd/2, set by the timing replica column's sizing
xdet   tim   det   vdd vss inv wn=0.42 wp=0.84
xtout  go    tout  vdd vss ctrl_delay lp=2 cw=6
xtrig  det   tout  trig  vdd vss ctrl_or2
xs1s   go    trig  s1set vdd vss ctrl_and2
xs1    s1set gob   s1    s1b    vdd vss ctrl_sr

xiso1  s1    isob  vdd vss inv
xiso2  isob  iso   vdd vss inv wn=0.84 wp=1.68
* sae follows iso by about 0.5 ns, so the mux and reference gates are fully
* open before the latch kicks its inputs
xsae1  iso   saedd vdd vss ctrl_short l=0.5
xsae2  saedd saeb  vdd vss inv wn=0.84 wp=1.68
xsae3  saeb  sae   vdd vss inv wn=2 wp=4

xrwn1  go    s1b   rwenl vdd vss ctrl_and2
xrwn2  rwenl rwenb vdd vss inv wn=0.84 wp=1.68
xrwn3  rwenb rwen  vdd vss inv wn=2 wp=4
xrd    rwenb rd    vdd vss inv

* result settles about 1 ns after sae
xs1d1  sae   s1d1  vdd vss ctrl_short l=1
xs1d2  s1d1  s1d2  vdd vss ctrl_short l=1
xs1d1b s1d1  s1d1b vdd vss inv
xpc    go    s1d1b pcbl  vdd vss ctrl_and2
xpc2   pcbl  pcbb  vdd vss inv wn=0.84 wp=1.68
xpc3   pcbb  pcb   vdd vss inv wn=2 wp=4

* ------------------------------------------------------------------
* write pulse
* ------------------------------------------------------------------
xnw1   ownp  wel   nwp   vdd vss nand2
xnw2   ownrb nwp   needw vdd vss nand2
xneedb needw needwb vdd vss inv
xw     needw s1d1  w     vdd vss ctrl_and2

xwd3   w     wd3   vdd vss ctrl_delay lp=2 cw=2
xwd20  w     wd20  vdd vss ctrl_delay lp=2 cw=8
xwd21  wd20  wd21  vdd vss ctrl_short l=1
xwd22  wd21  wd22  vdd vss ctrl_short l=0.5
xwd3b  wd3   wd3b  vdd vss inv
xwd20b wd20  wd20b vdd vss inv
xwd21b wd21  wd21b vdd vss inv

xwwe   w     wd20b wwenl vdd vss ctrl_and2
xwwe2  wwenl wwenb vdd vss inv wn=0.84 wp=1.68
xwwe3  wwenb wwen  vdd vss inv wn=2 wp=4
xwen   w     wd21b wenl  vdd vss ctrl_and2
xwen2  wenl  wenb  vdd vss inv wn=0.84 wp=1.68
xwen3  wenb  wen   vdd vss inv wn=2 wp=4

* The replica cells are discharged for the first 3 ns of every write and
* rewritten for the rest, so their one never grows past a fresh one.
xrwb   w     wd3b  rwbn  vdd vss nand2
xrwb2  rwbn  rwbb  vdd vss inv wn=0.84 wp=1.68
xrwb3  rwbb  rwbl  vdd vss inv wn=2 wp=4

xsel1  ownp  selb  vdd vss inv wn=0.84 wp=1.68
xsel2  selb  sel   vdd vss inv wn=2 wp=4

* ------------------------------------------------------------------
* port register load and cycle end
* ------------------------------------------------------------------
xld    ownp  welb  s1d1  ldn   vdd vss nand3
xld2   ldn   ldl   vdd vss inv
xld3   ldl   ldb   vdd vss inv wn=0.84 wp=1.68
xld4   ldb   ld    vdd vss inv wn=2 wp=4

xdn1   needw  wd22 dnw   vdd vss nand2
xdn2   needwb s1d2 dnr   vdd vss nand2
xdn3   dnw   dnr   done  vdd vss nand2
xclp   done  ownp  clrp  vdd vss ctrl_and2
xclr   done  ownr  clrr  vdd vss ctrl_and2

* ------------------------------------------------------------------
* reference shift, gated by the test pin
* ------------------------------------------------------------------
xup    upli  ts    up    vdd vss ctrl_and2
xdn    dnli  ts    dn    vdd vss ctrl_and2

.ends timing_ctrl
