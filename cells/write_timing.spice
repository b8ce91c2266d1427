* ----------------------------------------------------------------------------
* write_timing.spice    write pulse, replica rewrite and data select
* ----------------------------------------------------------------------------

.subckt write_timing go wr ownp s1d wwen wen rwbl sel wdone wrest vdd vss

* ------------------------------------------------------------------
* write start
* ------------------------------------------------------------------
* A port write starts with its cycle, a refresh once its read has settled.
xownb  ownp  ownpb vdd vss inv
xrfw   ownpb s1d   rfw   vdd vss and2
xneed  wr    rfw   wneed vdd vss or2
xw     go    wneed w     vdd vss and2

* ------------------------------------------------------------------
* pulse lengths
* ------------------------------------------------------------------
* The write pulse is about 16 ns at tt. Its poly resistor and MIM plate
* keep it within 13 to 20 ns over the corners, where a chain of
* long-channel inverters would follow the transistors by 3:1.
* The resistor's own capacitance carries much of the ramp, so a small plate
* on a long resistor gives the same delay for about two thirds of the charge.
xt20   w     t20   vdd vss delay_rc rl=580 cw=3
xt3    w     t3    vdd vss delay_rc rl=75 cw=2 ldet=4

* ------------------------------------------------------------------
* write wordline, then the bitlines
* ------------------------------------------------------------------
xt20b  t20   t20b  vdd vss inv
xwwe   w     t20b  wwenl vdd vss and2
xwwe2  wwenl wwenb vdd vss inv
xwwe3  wwenb wwen  vdd vss inv wn=1.5 wp=3

* the bitlines are held until the wordline is down
xt20d  t20   t20d  vdd vss delay_gate
xt20db t20d  t20db vdd vss inv
xwen   w     t20db wenl  vdd vss and2
xwen2  wenl  wenb  vdd vss inv
xwen3  wenb  wen   vdd vss inv wn=1 wp=2

* ------------------------------------------------------------------
* replica write bitline
* ------------------------------------------------------------------
* The replicas are discharged for the first 3 ns of every write and
* rewritten for the rest, so their one never grows past a fresh one.
xt3b   t3    t3b   vdd vss inv
xrwb   w     t3b   rwbn  vdd vss nand2
xrwb2  rwbn  rwbb  vdd vss inv
xrwb3  rwbb  rwbl  vdd vss inv wn=1 wp=2

* ------------------------------------------------------------------
* port data or sensed data, and cycle end
* ------------------------------------------------------------------
xsel1  ownp  selb  vdd vss inv
xsel2  selb  sel   vdd vss inv wn=1 wp=2

xwdn   t20d  wdone vdd vss delay_gate
xwrst  w     wdone wrest vdd vss nor2

.ends write_timing
