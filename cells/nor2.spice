* ----------------------------------------------------------------------------
* nor2.spice    two-input NOR
* ----------------------------------------------------------------------------
* Input a is next to the output.

.subckt nor2 a b y vdd vss wn=0.42 wp=1.26 l=0.15
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMPA y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.15} pd={2*wp+0.58} ps={wp+0.3}
XMPB mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.15} as={wp*0.29} pd={wp+0.3} ps={2*wp+0.58}
.ends nor2
