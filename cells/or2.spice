* ----------------------------------------------------------------------------
* or2.spice    two-input OR
* ----------------------------------------------------------------------------

.subckt or2 a b y vdd vss
xn   a   b   yb  vdd vss nor2
xi   yb  y   vdd vss inv
.ends or2
