* ----------------------------------------------------------------------------
* and2.spice    two-input AND
* ----------------------------------------------------------------------------

.subckt and2 a b y vdd vss
xn   a   b   yb  vdd vss nand2
xi   yb  y   vdd vss inv
.ends and2
