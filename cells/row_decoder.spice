* ----------------------------------------------------------------------------
* row_decoder.spice    2+2 predecoded active-low row selects
* ----------------------------------------------------------------------------
* Every gate uses L 0.2 because the pfet_01v8 at L 0.15 leaks about 0.6 nA/um
* at 37 C and 30 nA/um at ff and 70 C, and nearly every pfet here is off while
* the macro idles.

.subckt row_decoder a0 a1 a2 a3
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ vdd vss

* address complements
XA0  a0  a0b  vdd vss inv wn=0.42 wp=0.84 l=0.2
XA1  a1  a1b  vdd vss inv wn=0.42 wp=0.84 l=0.2
XA2  a2  a2b  vdd vss inv wn=0.42 wp=0.84 l=0.2
XA3  a3  a3b  vdd vss inv wn=0.42 wp=0.84 l=0.2

* ----------------------------------------------------------------------------
* predecode
* ----------------------------------------------------------------------------

* a1 a0, each line to four selects and 50 um of wire
XL0N a1b a0b l0b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XL1N a1b a0  l1b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XL2N a1  a0b l2b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XL3N a1  a0  l3b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XL0I l0b l0   vdd vss inv   wn=0.84 wp=1.68 l=0.2
XL1I l1b l1   vdd vss inv   wn=0.84 wp=1.68 l=0.2
XL2I l2b l2   vdd vss inv   wn=0.84 wp=1.68 l=0.2
XL3I l3b l3   vdd vss inv   wn=0.84 wp=1.68 l=0.2

* a3 a2, the same loads
XH0N a3b a2b h0b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XH1N a3b a2  h1b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XH2N a3  a2b h2b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XH3N a3  a2  h3b  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XH0I h0b h0   vdd vss inv   wn=0.84 wp=1.68 l=0.2
XH1I h1b h1   vdd vss inv   wn=0.84 wp=1.68 l=0.2
XH2I h2b h2   vdd vss inv   wn=0.84 wp=1.68 l=0.2
XH3I h3b h3   vdd vss inv   wn=0.84 wp=1.68 l=0.2

* predecode wire, 50 um at 0.15 fF/um
CL0  l0  vss 7.5f
CL1  l1  vss 7.5f
CL2  l2  vss 7.5f
CL3  l3  vss 7.5f
CH0  h0  vss 7.5f
CH1  h1  vss 7.5f
CH2  h2  vss 7.5f
CH3  h3  vss 7.5f

* ----------------------------------------------------------------------------
* row selects
* ----------------------------------------------------------------------------

XS0  l0 h0 selb0  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XS1  l1 h0 selb1  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XS2  l2 h0 selb2  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XS3  l3 h0 selb3  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XS4  l0 h1 selb4  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XS5  l1 h1 selb5  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XS6  l2 h1 selb6  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XS7  l3 h1 selb7  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XS8  l0 h2 selb8  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XS9  l1 h2 selb9  vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XS10 l2 h2 selb10 vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XS11 l3 h2 selb11 vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XS12 l0 h3 selb12 vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XS13 l1 h3 selb13 vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XS14 l2 h3 selb14 vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XS15 l3 h3 selb15 vdd vss nand2 wn=0.42 wp=0.42 l=0.2

.ends row_decoder
