* ----------------------------------------------------------------------------
* srlatch.spice    set-reset latch with active-high inputs
* ----------------------------------------------------------------------------

.subckt srlatch s r q qb vdd vss
xq   r   qb  q   vdd vss nor2
xqb  s   q   qb  vdd vss nor2
.ends srlatch
