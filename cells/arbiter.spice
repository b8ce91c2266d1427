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
xinhl  inhc  saeb  inh   inhb   vdd vss latch
xsetr  pref  inhb  setr  vdd vss and2

* set by the edge, cleared as its own cycle starts
xrqp   pclk  clrp  rqp   rqpb   vdd vss srlatch
xrqr   setr  clrr  rqr   rqrb   vdd vss srlatch
xrr    rqr   inhb  rr    vdd vss and2

xmutex rqp   rr    gp    gr     vdd vss mutex
xgany  gp    gr    gany  vdd vss or2
xgpb   gp    gpb   vdd vss inv

* ------------------------------------------------------------------
* cycle start, from idle only
* ------------------------------------------------------------------
xrest  rrest wrest rest  vdd vss and2
xidle  rest  gob   idle  vdd vss and2
* the cycle registers settle in the 0.5 ns between idle and the start
xidd1  idle  idd1  vdd vss inv l=0.95
xidd2  idd1  idled vdd vss inv l=0.95
xida   idle  idled idlest vdd vss and2
* The start waits about 0.5 ns after the grant, so the latched row and phase
* of the granted request have passed the mux before the registers close. Two
* long inverters give the delay of four short ones for about 60% of the charge.
xgand1 gany  gand1 vdd vss inv l=0.95
xgand2 gand1 ganyd vdd vss inv l=0.95
xgst   gany  ganyd gst   vdd vss and2
xst    gst   idlest start vdd vss and2
xgo    start done  go    gob    vdd vss srlatch

* The request is cleared by a pulse at the start, about 1.5 ns wide, so an
* edge pulse that is still high when its own cycle starts cannot set it
* again. The NAND stage falls as soon as go does, so a cycle that starts
* right after the last one still gets its pulse once the first two stages
* have recovered. The narrow long stages keep the charge per pulse low.
xcw1   go    cw1n  vdd vss inv   wn=0.42 wp=0.42 l=0.9
xcw1i  cw1n  cw1   vdd vss inv   wn=0.42 wp=0.42 l=0.9
xcw2   go    cw1   cw2n  vdd vss nand2 wn=0.42 wp=0.42 l=0.9
xcw2i  cw2n  godl  vdd vss inv   wn=0.42 wp=0.42 l=0.9
xgodb  godl  godlb vdd vss inv
xclr   go    godlb clr   vdd vss and2
xclp   clr   ownp  clrp  vdd vss and2
xclrr  clr   ownpb clrr  vdd vss and2

* ------------------------------------------------------------------
* cycle registers, open while idle and held to the end of the tail
* ------------------------------------------------------------------
xown   gp    idle  ownp  ownpb  vdd vss latch

xm0a   gp    rowl0 m0a   vdd vss nand2
xm0b   gpb   ral0  m0b   vdd vss nand2
xm0    m0a   m0b   an0   vdd vss nand2
xm1a   gp    rowl1 m1a   vdd vss nand2
xm1b   gpb   ral1  m1b   vdd vss nand2
xm1    m1a   m1b   an1   vdd vss nand2
xm2a   gp    rowl2 m2a   vdd vss nand2
xm2b   gpb   ral2  m2b   vdd vss nand2
xm2    m2a   m2b   an2   vdd vss nand2
xm3a   gp    rowl3 m3a   vdd vss nand2
xm3b   gpb   ral3  m3b   vdd vss nand2
xm3    m3a   m3b   an3   vdd vss nand2
xmpa   gp    phll  mpa   vdd vss nand2
xmpb   gpb   rph   mpb   vdd vss nand2
xmp    mpa   mpb   pn    vdd vss nand2
xmw    gp    wel   wn    vdd vss and2

xla0   an0   idle  a0    a0b    vdd vss latch
xla1   an1   idle  a1    a1b    vdd vss latch
xla2   an2   idle  a2    a2b    vdd vss latch
xla3   an3   idle  a3    a3b    vdd vss latch
xlph   pn    idle  phi   phib   vdd vss latch
xlwr   wn    idle  wr    wrb    vdd vss latch

* ph and phb reach 16 wordline drivers, 8 write drivers and the column mux
xphb   phi   phb   vdd vss inv wn=1 wp=2
xph    phb   ph    vdd vss inv wn=1 wp=2

* ------------------------------------------------------------------
* cycle end
* ------------------------------------------------------------------
* A refresh and a port write end with their write pulse, a port read with
* its precharge.
xneed  ownp  wrb   needwb vdd vss and2
xneedi needwb needw vdd vss inv
xdnw   needw  wdone dnw  vdd vss nand2
xdnr   needwb rdone dnr  vdd vss nand2
xdone  dnw   dnr   done  vdd vss nand2

.ends arbiter
