* ----------------------------------------------------------------------------
* latch.spice    gated D latch, transparent while en is high
* ----------------------------------------------------------------------------

.subckt latch d en q qb vdd vss
xdb  d   db  vdd vss inv
xs   d   en  sn  vdd vss nand2
xr   db  en  rn  vdd vss nand2
xq   sn  qb  q   vdd vss nand2
xqb  rn  q   qb  vdd vss nand2
.ends latch
