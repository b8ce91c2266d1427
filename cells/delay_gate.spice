* ----------------------------------------------------------------------------
* delay_gate.spice    rising edge delayed, falling edge at once
* ----------------------------------------------------------------------------

.subckt delay_gate in out vdd vss
x1   in  n1  vdd vss inv wn=0.42 wp=0.84 l=0.3
x2   n1  n2  vdd vss inv wn=0.42 wp=0.84 l=0.3
xn   in  n2  outb vdd vss nand2
xo   outb out vdd vss inv
.ends delay_gate
