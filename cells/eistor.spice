* ----------------------------------------------------------------------------
* eistor.spice    Eistor macro, 32-byte gain-cell eDRAM
* ----------------------------------------------------------------------------

.include timing_ctrl.spice

.subckt eistor d0 d1 d2 d3 d4 d5 d6 d7 we address_reset SRAM_clock ra0 ra1 ra2 ra3 refresh test fail_out vdd vss

* ------------------------------------------------------------------
* pointer and self-test logic, as RTL through d_cosim
* ------------------------------------------------------------------
* Bridge edges and the logic's delay stand for a small standard-cell block.
* The self-test reads the pads through the same bridges as the pins.
aload  [SRAM_clock address_reset test we d7 d6 d5 d4 d3 d2 d1 d0] [lclk lrst ltst lwe ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] eistor_sense
alogic [lclk lrst ltst lwe ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] [lrow3 lrow2 lrow1 lrow0 lphase ltwe ltdat lup ldn linh lhold lfail] eistor_logic
adrive [lrow3 lrow2 lrow1 lrow0 lphase ltwe ltdat lup ldn linh lhold lfail] [row3 row2 row1 row0 phase twe tdat up_l dn_l inh_l hold_l fail] eistor_drive
.model eistor_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model eistor_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=150p t_fall=150p
.model eistor_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/eistor_ctrl.vvp"] delay=300p

* fail_out pad driver
xfo1 fail    failb    vdd vss inv
xfo2 failb   fail_out vdd vss inv wn=1 wp=2

* ------------------------------------------------------------------
* timing control
* ------------------------------------------------------------------
xctrl SRAM_clock we refresh ra0 ra1 ra2 ra3 test row0 row1 row2 row3 phase twe tdat up_l dn_l inh_l
+ tim a0 a1 a2 a3 ph phb rwenb wwenb0 wwenb1 pcb iso sae wen0 wen1 sel selb ld cap rwbl up dn rd web tsto tdo vdd vss timing_ctrl

* write bitline hold of the self-test, gated by the test pin
xhg1 hold_l test holdn vdd vss nand2
xhg2 holdn  hold       vdd vss inv wn=1 wp=2  $ 16 bitline gates and 80 um, about 84 fF

* ------------------------------------------------------------------
* row path
* ------------------------------------------------------------------
xdec a0 a1 a2 a3 rwenb wwenb0 wwenb1 l0 l1 l2 l3 re0 re1 re2 re3 wa0 wa1 wa2 wa3 wb0 wb1 wb2 wb3 vdd vss row_decoder
xwl0  l0 re0 wa0 wb0 rwl0  wwa0  wwb0  wwr0  vdd vss wl_driver
xwl1  l1 re0 wa0 wb0 rwl1  wwa1  wwb1  wwr1  vdd vss wl_driver
xwl2  l2 re0 wa0 wb0 rwl2  wwa2  wwb2  wwr2  vdd vss wl_driver
xwl3  l3 re0 wa0 wb0 rwl3  wwa3  wwb3  wwr3  vdd vss wl_driver
xwl4  l0 re1 wa1 wb1 rwl4  wwa4  wwb4  wwr4  vdd vss wl_driver
xwl5  l1 re1 wa1 wb1 rwl5  wwa5  wwb5  wwr5  vdd vss wl_driver
xwl6  l2 re1 wa1 wb1 rwl6  wwa6  wwb6  wwr6  vdd vss wl_driver
xwl7  l3 re1 wa1 wb1 rwl7  wwa7  wwb7  wwr7  vdd vss wl_driver
xwl8  l0 re2 wa2 wb2 rwl8  wwa8  wwb8  wwr8  vdd vss wl_driver
xwl9  l1 re2 wa2 wb2 rwl9  wwa9  wwb9  wwr9  vdd vss wl_driver
xwl10 l2 re2 wa2 wb2 rwl10 wwa10 wwb10 wwr10 vdd vss wl_driver
xwl11 l3 re2 wa2 wb2 rwl11 wwa11 wwb11 wwr11 vdd vss wl_driver
xwl12 l0 re3 wa3 wb3 rwl12 wwa12 wwb12 wwr12 vdd vss wl_driver
xwl13 l1 re3 wa3 wb3 rwl13 wwa13 wwb13 wwr13 vdd vss wl_driver
xwl14 l2 re3 wa3 wb3 rwl14 wwa14 wwb14 wwr14 vdd vss wl_driver
xwl15 l3 re3 wa3 wb3 rwl15 wwa15 wwb15 wwr15 vdd vss wl_driver

* ------------------------------------------------------------------
* array and column
* ------------------------------------------------------------------
xarray wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwa0 wwa1 wwa2 wwa3 wwa4 wwa5 wwa6 wwa7 wwa8 wwa9 wwa10 wwa11 wwa12 wwa13 wwa14 wwa15
+ wwb0 wwb1 wwb2 wwb3 wwb4 wwb5 wwb6 wwb7 wwb8 wwb9 wwb10 wwb11 wwb12 wwb13 wwb14 wwb15
+ wwr0 wwr1 wwr2 wwr3 wwr4 wwr5 wwr6 wwr7 wwr8 wwr9 wwr10 wwr11 wwr12 wwr13 wwr14 wwr15 ref tim rwbl vss gc_array
xcol rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 ref tim pcb ph iso
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7 vdd vss col_periph
xladder ref up dn rd vdd vss ref_ladder
xsa0  bl0 rf0 sae q0 qb0 vdd vss sense_amp
xsa1  bl1 rf1 sae q1 qb1 vdd vss sense_amp
xsa2  bl2 rf2 sae q2 qb2 vdd vss sense_amp
xsa3  bl3 rf3 sae q3 qb3 vdd vss sense_amp
xsa4  bl4 rf4 sae q4 qb4 vdd vss sense_amp
xsa5  bl5 rf5 sae q5 qb5 vdd vss sense_amp
xsa6  bl6 rf6 sae q6 qb6 vdd vss sense_amp
xsa7  bl7 rf7 sae q7 qb7 vdd vss sense_amp
xwd0  dl0 q0 sel selb wen0 wen1 hold wbl0 wbl1 vdd vss write_driver
xwd1  dl1 q1 sel selb wen0 wen1 hold wbl2 wbl3 vdd vss write_driver
xwd2  dl2 q2 sel selb wen0 wen1 hold wbl4 wbl5 vdd vss write_driver
xwd3  dl3 q3 sel selb wen0 wen1 hold wbl6 wbl7 vdd vss write_driver
xwd4  dl4 q4 sel selb wen0 wen1 hold wbl8 wbl9 vdd vss write_driver
xwd5  dl5 q5 sel selb wen0 wen1 hold wbl10 wbl11 vdd vss write_driver
xwd6  dl6 q6 sel selb wen0 wen1 hold wbl12 wbl13 vdd vss write_driver
xwd7  dl7 q7 sel selb wen0 wen1 hold wbl14 wbl15 vdd vss write_driver
xio0  d0 q0 ld cap tsto tdo web dl0 vdd vss data_io
xio1  d1 q1 ld cap tsto tdo web dl1 vdd vss data_io
xio2  d2 q2 ld cap tsto tdo web dl2 vdd vss data_io
xio3  d3 q3 ld cap tsto tdo web dl3 vdd vss data_io
xio4  d4 q4 ld cap tsto tdo web dl4 vdd vss data_io
xio5  d5 q5 ld cap tsto tdo web dl5 vdd vss data_io
xio6  d6 q6 ld cap tsto tdo web dl6 vdd vss data_io
xio7  d7 q7 ld cap tsto tdo web dl7 vdd vss data_io

* ------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------
* Control lines run along the 80 um column periphery, address lines 40 um
* to the decoder, at 0.15 fF/um.
cw_pcb   pcb   vss 12f
cw_iso   iso   vss 12f
cw_sae   sae   vss 12f
cw_ph    ph    vss 12f
cw_wen0  wen0  vss 12f
cw_wen1  wen1  vss 12f
cw_sel   sel   vss 12f
cw_selb  selb  vss 12f
cw_ld    ld    vss 12f
cw_cap   cap   vss 12f
cw_web   web   vss 12f
cw_tsto  tsto  vss 12f
cw_tdo   tdo   vss 12f
cw_hold  hold  vss 12f
cw_rwenb  rwenb  vss 6f
cw_wwenb0 wwenb0 vss 6f
cw_wwenb1 wwenb1 vss 6f
cw_a0    a0    vss 6f
cw_a1    a1    vss 6f
cw_a2    a2    vss 6f
cw_a3    a3    vss 6f
cw_rd    rd    vss 6f
cw_up    up    vss 6f
cw_dn    dn    vss 6f
* sense outputs reach the write driver and the port register, 20 um
cw_q0   q0    vss 3f
cw_dl0  dl0   vss 3f
cw_q1   q1    vss 3f
cw_dl1  dl1   vss 3f
cw_q2   q2    vss 3f
cw_dl2  dl2   vss 3f
cw_q3   q3    vss 3f
cw_dl3  dl3   vss 3f
cw_q4   q4    vss 3f
cw_dl4  dl4   vss 3f
cw_q5   q5    vss 3f
cw_dl5  dl5   vss 3f
cw_q6   q6    vss 3f
cw_dl6  dl6   vss 3f
cw_q7   q7    vss 3f
cw_dl7  dl7   vss 3f

.ends eistor
