* ----------------------------------------------------------------------------
* timing_ctrl.spice    self-timed cycle control of Eistor
* ----------------------------------------------------------------------------

.subckt timing_ctrl clk we refr ra0 ra1 ra2 ra3 tst row0 row1 row2 row3 phl twe tdl upl dnl inhl
+ tim a0 a1 a2 a3 ph phb rwenb wwenb0 wwenb1 pcb iso sae wen0 wen1 sel selb ld cap rwbl up dn rd web tsto tdo vdd vss

xinput clk we refr ra0 ra1 ra2 ra3 tst row0 row1 row2 row3 phl twe tdl upl dnl inhl
+ pclk pref cap wel rowl0 rowl1 rowl2 rowl3 phll ral0 ral1 ral2 ral3 rph inhc up dn web tsto tdo vdd vss ctrl_input

xarb   pclk pref inhc sae wel rowl0 rowl1 rowl2 rowl3 phll ral0 ral1 ral2 ral3 rph
+ rdone wdone rrest wrest go ownp wr a0 a1 a2 a3 ph phb vdd vss arbiter

xread  go wr ownp tim rwenb pcb iso sae rd ld s1d rdone rrest vdd vss read_timing

xwrite go wr ownp s1d ph phb wwenb0 wwenb1 wen0 wen1 rwbl sel selb wdone wrest vdd vss write_timing

* wires between the blocks, about 30 um at 0.15 fF/um
cw_go   go   vss 4.5f
cw_wr   wr   vss 4.5f
cw_ownp ownp vss 4.5f
cw_s1d  s1d  vss 4.5f
cw_sae  sae  vss 4.5f

.ends timing_ctrl
