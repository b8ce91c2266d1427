* ----------------------------------------------------------------------------
* ref_ladder.spice    reference shift ladder and coupling capacitor
* ----------------------------------------------------------------------------

.subckt ref_ladder ref up dn rd vdd vss

* select decode
Xidle    up    dn    idle   vdd vss nor2
Xmid     idle  rd    mid    vdd vss nor2
Xmidb    mid   midb  vdd    vss inv
Xraise   up    rd    raiseb vdd vss nand2
Xraiseon raiseb raise vdd   vss inv
Xlower   dn    rd    lowerb vdd vss nand2
Xloweron lowerb lower vdd   vss inv

* header, off while no shift is selected
XMH      top   idle  vdd    vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* six segments of about 7 kohm with the heads
* tap3 to tap4 is shorter, because the up path gave the larger step.
XR6      top   tap5  vss    sky130_fd_pr__res_high_po w=0.35 l=6
XR5      tap5  tap4  vss    sky130_fd_pr__res_high_po w=0.35 l=6
XR4      tap4  tap3  vss    sky130_fd_pr__res_high_po w=0.35 l=5.6
XR3      tap3  tap2  vss    sky130_fd_pr__res_high_po w=0.35 l=6
XR2      tap2  tap1  vss    sky130_fd_pr__res_high_po w=0.35 l=6
XR1      tap1  vss   vss    sky130_fd_pr__res_high_po w=0.35 l=6

* tap switches onto S
* The upper tap sits where both halves of a gate are weak at 1.62 V and 0 C,
* so its PMOS is wide, and the lower tap's NMOS likewise.
Xswmid   tap3  s     mid    midb   vdd vss tgate wn=1.68 wp=1.68
Xswup    tap4  s     raise  raiseb vdd vss tgate wn=1.68 wp=12.0
Xswdn    tap2  s     lower  lowerb vdd vss tgate wn=4.0  wp=1.68

* tap reservoirs
* They hold the taps while S steps and while REF pulls on S through Cc
* during the read, which the ladder alone is too slow to follow.
XCT2     tap2  vss   sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
XCT3     tap3  vss   sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
XCT4     tap4  vss   sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0

* S held at vss while idle
XMG      s     idle  vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* coupling capacitor Cc
* Sized to centre both steps in 40 to 80 mV on the macro's own strobe.
XCC      s     ref   sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

.ends ref_ladder
