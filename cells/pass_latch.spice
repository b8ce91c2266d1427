* ----------------------------------------------------------------------------
* pass_latch.spice    pass-gate latch with a clocked feedback gate
* ----------------------------------------------------------------------------
* Transparent while en is high and enb low. Both enables are shared by every
* latch on them. q drives the feedback gate too, so it takes light loads.

.subckt pass_latch d en enb q qb vdd vss wn=0.42 wp=0.84
xin   d   s   en  enb vdd vss tgate
xqb   s   qb  vdd vss inv wn={wn} wp={wp}
xq    qb  q   vdd vss inv
xfb   q   s   enb en  vdd vss tgate
.ends pass_latch
