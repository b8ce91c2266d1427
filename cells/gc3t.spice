* ----------------------------------------------------------------------------
* gc3t.spice    three-transistor gain cell
* ----------------------------------------------------------------------------

.subckt gc3t wbl wwl rbl rwl vss

* write device: long channel for low leakage off the storage node
XMW   wbl   wwl   store vss sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.122 as=0.122 pd=1.42 ps=1.42

* storage device: 2.5 um2 of gate holds about 20 fF
XMS   stack store vss   vss sky130_fd_pr__nfet_01v8     w=1.0  l=2.5 ad=0.15  as=0.29  pd=1.3  ps=2.58

* read device: lvt keeps the stack current up at a low stored one
XMR   rbl   rwl   stack vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72

.ends gc3t
