* ----------------------------------------------------------------------------
* row_decoder.spice    2+2 predecode and row-group gated enables
* ----------------------------------------------------------------------------
* Every gate uses L 0.2 because the pfet_01v8 at L 0.15 leaks about 0.6 nA/um
* at 37 C and 30 nA/um at ff and 70 C, and nearly every pfet here is off while
* the macro idles.
* The enables reach only the four drivers of the selected group. The address
* may move only while every enable is off, so the group gates never glitch.

.subckt row_decoder a0 a1 a2 a3 rwenb wwenb0 wwenb1
+ l0 l1 l2 l3 re0 re1 re2 re3 wa0 wa1 wa2 wa3 wb0 wb1 wb2 wb3
+ vdd vss

* address complements
XA0  a0  a0b  vdd vss inv wn=0.42 wp=0.84 l=0.2
XA1  a1  a1b  vdd vss inv wn=0.42 wp=0.84 l=0.2
XA2  a2  a2b  vdd vss inv wn=0.42 wp=0.84 l=0.2
XA3  a3  a3b  vdd vss inv wn=0.42 wp=0.84 l=0.2

* ----------------------------------------------------------------------------
* low selects, each to one driver in every group
* ----------------------------------------------------------------------------

XL0N a1b a0b l0b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XL1N a1b a0  l1b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XL2N a1  a0b l2b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XL3N a1  a0  l3b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XL0I l0b l0   vdd vss inv   wn=0.84 wp=1.68 l=0.2  $ 12 driver gates, about 30 fF
XL1I l1b l1   vdd vss inv   wn=0.84 wp=1.68 l=0.2
XL2I l2b l2   vdd vss inv   wn=0.84 wp=1.68 l=0.2
XL3I l3b l3   vdd vss inv   wn=0.84 wp=1.68 l=0.2

* low select wire, 60 um along the driver column at 0.15 fF/um
CL0  l0  vss 9f
CL1  l1  vss 9f
CL2  l2  vss 9f
CL3  l3  vss 9f

* ----------------------------------------------------------------------------
* row groups, active low
* ----------------------------------------------------------------------------

XH0N a3b a2b h0b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XH1N a3b a2  h1b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XH2N a3  a2b h2b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XH3N a3  a2  h3b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2

* ----------------------------------------------------------------------------
* enables of each group
* ----------------------------------------------------------------------------
* The enable sits on input a, next to the output, because it is the input
* that switches. Each output drives four driver gates and 20 um of wire.

XRE0 rwenb  h0b re0 vdd vss nor2 wn=0.42 wp=1.68 l=0.2
XRE1 rwenb  h1b re1 vdd vss nor2 wn=0.42 wp=1.68 l=0.2
XRE2 rwenb  h2b re2 vdd vss nor2 wn=0.42 wp=1.68 l=0.2
XRE3 rwenb  h3b re3 vdd vss nor2 wn=0.42 wp=1.68 l=0.2

XWA0 wwenb0 h0b wa0 vdd vss nor2 wn=0.42 wp=1.68 l=0.2
XWA1 wwenb0 h1b wa1 vdd vss nor2 wn=0.42 wp=1.68 l=0.2
XWA2 wwenb0 h2b wa2 vdd vss nor2 wn=0.42 wp=1.68 l=0.2
XWA3 wwenb0 h3b wa3 vdd vss nor2 wn=0.42 wp=1.68 l=0.2

XWB0 wwenb1 h0b wb0 vdd vss nor2 wn=0.42 wp=1.68 l=0.2
XWB1 wwenb1 h1b wb1 vdd vss nor2 wn=0.42 wp=1.68 l=0.2
XWB2 wwenb1 h2b wb2 vdd vss nor2 wn=0.42 wp=1.68 l=0.2
XWB3 wwenb1 h3b wb3 vdd vss nor2 wn=0.42 wp=1.68 l=0.2

* group enable wire, 20 um at 0.15 fF/um
CRE0 re0 vss 3f
CRE1 re1 vss 3f
CRE2 re2 vss 3f
CRE3 re3 vss 3f
CWA0 wa0 vss 3f
CWA1 wa1 vss 3f
CWA2 wa2 vss 3f
CWA3 wa3 vss 3f
CWB0 wb0 vss 3f
CWB1 wb1 vss 3f
CWB2 wb2 vss 3f
CWB3 wb3 vss 3f

.ends row_decoder
