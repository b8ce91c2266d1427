* ----------------------------------------------------------------------------
* aoi21.spice    AND-OR-invert, y = not (a1 a2 + b)
* ----------------------------------------------------------------------------
* Input a1 is next to the output.

.subckt aoi21 a1 a2 b y vdd vss wn=0.42 wp=0.84 l=0.15
XMNA1 y   a1 mid vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={wn+0.3}
XMNA2 mid a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.15} as={wn*0.29} pd={wn+0.3} ps={2*wn+0.58}
XMNB  y   b  vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMPA1 top a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMPA2 top a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB  y   b  top vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.15} pd={2*wp+0.58} ps={wp+0.3}
.ends aoi21
