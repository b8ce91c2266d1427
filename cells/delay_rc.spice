* ----------------------------------------------------------------------------
* delay_rc.spice    rising-edge delay from a poly resistor and MIM
* ----------------------------------------------------------------------------
* out follows in up after the delay and falls with it at once. The ramp is
* detected near vdd - |Vtp|, which sits lower at the slow corner and higher at
* the fast one, so it offsets part of the resistor and MIM corner spread.

.subckt delay_rc in out vdd vss rl=100 cw=7 ldet=1

xinb  in    inb   vdd vss inv

* ramp, cleared while in is low
XMS   top   inb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR    top   ramp  vss      sky130_fd_pr__res_high_po w=0.35 l={rl}
XC    ramp  vss   sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
XMR   ramp  inb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* detector: a strong pfet against a long nfet trips near vdd - |Vtp|
XMDP  det   ramp  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN  det   ramp  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l={ldet} ad=0.122 as=0.122 pd=1.42 ps=1.42

xout  inb   det   out  vdd vss nor2
.ends delay_rc
