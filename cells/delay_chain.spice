* ----------------------------------------------------------------------------
* delay_chain.spice    four slow inverters
* ----------------------------------------------------------------------------

.subckt delay_chain in out vdd vss l=0.5
x1   in  n1  vdd vss inv wn=0.42 wp=0.84 l={l}
x2   n1  n2  vdd vss inv wn=0.42 wp=0.84 l={l}
x3   n2  n3  vdd vss inv wn=0.42 wp=0.84 l={l}
x4   n3  out vdd vss inv wn=0.42 wp=0.84 l={l}
.ends delay_chain
