* ----------------------------------------------------------------------------
* sense_amp.spice    StrongARM sense amplifier with result latch
* ----------------------------------------------------------------------------

.subckt sense_amp bl rf sae q qb vdd vss

* reset, while sae is low
XMRSB  outb  sae   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRSR  outr  sae   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRXB  xb    sae   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRXR  xr    sae   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail
* Kept weak on purpose. With a 1 um tail the x nodes bottomed out before the
* latch regenerated, and at ff_hot the decision folded within 100 mV of REF.
XMT    tail  sae   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair: 1.5 um2 each for the offset budget
XMIB   xb    bl    tail  vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.5  ad=0.45  as=0.45  pd=3.3  ps=3.3
XMIR   xr    rf    tail  vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.5  ad=0.45  as=0.45  pd=3.3  ps=3.3

* cross-coupled pair
* The NMOS pair refers to the input at a quarter of its mismatch, so it gets
* the long channel. The PMOS pair refers at a twentieth and stays small.
XMNB   outb  outr  xb    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5  ad=0.365 as=0.189 pd=3.1  ps=1.56
XMNR   outr  outb  xr    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5  ad=0.365 as=0.189 pd=3.1  ps=1.56
XMPB   outb  outr  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPR   outr  outb  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output buffers
* The latch outputs drive only these inverters, whose load does not depend on
* the stored bit. Driving the result latch's gates directly loaded outb and
* outr by its state and gave 67 mV of hysteresis at the read's common mode.
Xbufr  outr  setq        vdd vss inv   wn=0.42 wp=0.84
Xbufb  outb  resetq      vdd vss inv   wn=0.42 wp=0.84

* result latch: outr falls for a one (rf above bl) and sets q
Xset   resetq qb   q     vdd vss nor2  wn=0.64 wp=1.68
Xreset setq   q    qb    vdd vss nor2  wn=0.64 wp=1.68

.ends sense_amp
