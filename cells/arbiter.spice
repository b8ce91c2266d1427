* ----------------------------------------------------------------------------
* arbiter.spice    requests, arbitration and cycle registers
* ----------------------------------------------------------------------------

.subckt arbiter pclk pref inhc sae wel rowl0 rowl1 rowl2 rowl3 phll ral0 ral1 ral2 ral3 rph
+ rdone wdone rrest wrest go ownp wr a0 a1 a2 a3 ph phb vdd vss

* ------------------------------------------------------------------
* requests
* ------------------------------------------------------------------
* The inhibit is sampled only while the strobe is low, so a running cycle is
* never cut short. A refresh edge that comes while it is on is dropped.
xsaeb  sae   saeb  vdd vss inv
xinhl  inhc  saeb  sae   inh   inhb  vdd vss pass_latch

* Each request is set by its edge and cleared as its own cycle starts. The
* clear wins while both are high, so it must outlast the edge pulse.
xrqp   clr   ownp  rqpb  rqp   vdd vss aoi21
xrqpb  pclk  rqp   rqpb  vdd vss nor2
xrqr   clr   ownpb rqrb  rqr   vdd vss aoi21
xrqrb  pref  inhb  rqr   rqrb  vdd vss aoi21

* mutual exclusion, the refresh held off while the inhibit is on
xn1    rqp   n2    n1    vdd vss nand2
xn2    rqr   n1    inhb  n2    vdd vss nand3
* Each grant is pulled up only from the other NAND output, so neither grant
* rises while the two NAND outputs sit together near the middle.
XPGP   gp    n1    n2    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNGP   gp    n1    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPGR   gr    n2    n1    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNGR   gr    n2    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgpb   gp    gpb   vdd vss inv

* ------------------------------------------------------------------
* cycle start, from idle only
* ------------------------------------------------------------------
xidlen wrest rrest gob   idleb vdd vss nand3
xidle  idleb idle  vdd vss inv

* The start waits about 0.6 ns after the later of the grant and idle, so the
* row and phase of the granted request have passed the mux before the cycle
* registers close, and the owner latch has taken the new grant. One delay on
* the AND of grant and idle serves both.
xstn   gp    idle  gr    idle  stn   vdd vss aoi22
xstd1  stn   std1  vdd vss inv l=0.7
xstd2  std1  stnd  vdd vss inv l=0.7
xstart stn   stnd  start vdd vss nor2
xgo    start done  go    gob   vdd vss srlatch

* The request is cleared by a pulse at the start, about 1.5 ns wide, so an
* edge pulse that is still high when its own cycle starts cannot set it
* again. Each stage has one long device for the delay and one short device
* for the recovery, so the delayed copy falls with go and a cycle that starts
* right after the last still gets its whole pulse.
XCAP   ca    go    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCAN   ca    go    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XCBP   cb    ca    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XCBN   cb    ca    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr   gob   cb    clr   vdd vss nor2

* ------------------------------------------------------------------
* cycle registers, open while idle and held to the end of the tail
* ------------------------------------------------------------------
* Idle falls two gates after gob, and the grant moves four gates after it,
* through the clear, so the registers close first.
xown   gp    idle  idleb ownp  ownpb vdd vss pass_latch

* port or refresh by the grant, refresh while neither is granted
xm0p   rowl0 m0    gp    gpb   vdd vss tgate
xm0r   ral0  m0    gpb   gp    vdd vss tgate
xm1p   rowl1 m1    gp    gpb   vdd vss tgate
xm1r   ral1  m1    gpb   gp    vdd vss tgate
xm2p   rowl2 m2    gp    gpb   vdd vss tgate
xm2r   ral2  m2    gpb   gp    vdd vss tgate
xm3p   rowl3 m3    gp    gpb   vdd vss tgate
xm3r   ral3  m3    gpb   gp    vdd vss tgate
xmpp   phll  mph   gp    gpb   vdd vss tgate
xmpr   rph   mph   gpb   gp    vdd vss tgate
* no write in a refresh
xmwp   wel   mw    gp    gpb   vdd vss tgate
XMWR   mw    gpb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xla0   m0    idle  idleb a0    a0b   vdd vss pass_latch
xla1   m1    idle  idleb a1    a1b   vdd vss pass_latch
xla2   m2    idle  idleb a2    a2b   vdd vss pass_latch
xla3   m3    idle  idleb a3    a3b   vdd vss pass_latch
xlph   mph   idle  idleb phq   phqb  vdd vss pass_latch
xlwr   mw    idle  idleb wr    wrb   vdd vss pass_latch

* ph about 40 fF, phb about 12 fF
xph    phqb  ph    vdd vss inv wn=0.64 wp=1.28
xphb   phq   phb   vdd vss inv

* ------------------------------------------------------------------
* cycle end
* ------------------------------------------------------------------
* A refresh and a port write end with their write pulse, a port read with
* its precharge. rdone stays low in a port write, and wdone in a port read.
xdoneb rdone ownp  wdone doneb vdd vss aoi21
xdone  doneb done  vdd vss inv

.ends arbiter
