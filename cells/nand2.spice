* ----------------------------------------------------------------------------
* nand2.spice    two-input NAND
* ----------------------------------------------------------------------------
* Input a is next to the output.

.subckt nand2 a b y vdd vss wn=0.64 wp=0.84 l=0.15
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={wn+0.3}
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.15} as={wn*0.29} pd={wn+0.3} ps={2*wn+0.58}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends nand2
