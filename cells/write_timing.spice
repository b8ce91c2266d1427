* ----------------------------------------------------------------------------
* write_timing.spice    write pulse, replica rewrite and data select
* ----------------------------------------------------------------------------

.subckt write_timing go wr ownp s1d ph phb wwenb0 wwenb1 wen0 wen1 rwbl sel selb wdone wrest vdd vss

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
* write wordline of the cycle's phase, then the bitlines
* ------------------------------------------------------------------
* ph reaches only these gates and the column mux, so a phase change no
* longer swings the wordline and write drivers.
xt20b  t20   t20b  vdd vss inv
xwwe   w     t20b  wwenl vdd vss and2
xwwa   wwenl phb   wwenb0 vdd vss nand2 wn=1.26 wp=1.26  $ four write group gates and 40 um
xwwb   wwenl ph    wwenb1 vdd vss nand2 wn=1.26 wp=1.26

* The bitlines are held until the wordline is down. Two inverters keep the
* release as many stages behind the wordline's fall as before the group gates.
xt20d  t20   t20d  vdd vss delay_gate
xt20db t20d  t20db vdd vss inv
xwen   w     t20db wenn  vdd vss nand2
xwen2  wenn  wenl  vdd vss inv
xwen3  wenl  wenb  vdd vss inv
xwen0  wenb  ph    wen0  vdd vss nor2 wn=1 wp=4  $ eight bitline gates and 80 um, about 44 fF
xwen1  wenb  phb   wen1  vdd vss nor2 wn=1 wp=4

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
xsel   ownpb sel   vdd vss inv wn=0.84 wp=1.68
xsel3  sel   selb  vdd vss inv wn=0.84 wp=1.68

xwdn   t20d  wdone vdd vss delay_gate
xwrst  w     wdone wrest vdd vss nor2

.ends write_timing
