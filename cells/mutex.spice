* ----------------------------------------------------------------------------
* mutex.spice    mutual exclusion element with metastability filter
* ----------------------------------------------------------------------------
* Each grant is pulled up only from the other NAND output, so neither grant
* rises while the two NAND outputs sit together near the middle.

.subckt mutex r1 r2 g1 g2 vdd vss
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
.ends mutex
