* ----------------------------------------------------------------------------
* column_fixture.inc    column, row path and timing control from pins
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* supply
* ----------------------------------------------------------------------------

vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0

* ----------------------------------------------------------------------------
* host, through standard cells on their own supply
* ----------------------------------------------------------------------------

* The deck gives the pin waveforms on clk_s, we_s, row0_s to row3_s, phl_s,
* tst_s, upl_s and dnl_s.
vhost vhost 0 pwl(0 0 100n {vdd})
xhclk  clk_s  vss vss vhost vhost clk  sky130_fd_sc_hd__buf_2
xhwe   we_s   vss vss vhost vhost we   sky130_fd_sc_hd__buf_2
xhrow0 row0_s vss vss vhost vhost row0 sky130_fd_sc_hd__buf_2
xhrow1 row1_s vss vss vhost vhost row1 sky130_fd_sc_hd__buf_2
xhrow2 row2_s vss vss vhost vhost row2 sky130_fd_sc_hd__buf_2
xhrow3 row3_s vss vss vhost vhost row3 sky130_fd_sc_hd__buf_2
xhph   phl_s  vss vss vhost vhost phl  sky130_fd_sc_hd__buf_2
xhtst  tst_s  vss vss vhost vhost tst  sky130_fd_sc_hd__buf_2
xhup   upl_s  vss vss vhost vhost upl  sky130_fd_sc_hd__buf_2
xhdn   dnl_s  vss vss vhost vhost dnl  sky130_fd_sc_hd__buf_2
xhlo   vss    vss vss vhost vhost lo   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* timing control and row path
* ----------------------------------------------------------------------------

* no refresh edges, no test writes, no inhibit
xctrl clk we lo lo lo lo lo tst row0 row1 row2 row3 phl lo lo upl dnl lo
+ tim a0 a1 a2 a3 ph phb rwen wwen pcb iso sae wen sel ld cap rwbl up dn rd web tsto tdo vdd vss timing_ctrl

xdec a0 a1 a2 a3
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ vdd vss row_decoder

xwl0  selb0  rwen wwen ph phb rwl0  wwa0  wwb0  wwr0  vdd vss wl_driver
xwl1  selb1  rwen wwen ph phb rwl1  wwa1  wwb1  wwr1  vdd vss wl_driver
xwl2  selb2  rwen wwen ph phb rwl2  wwa2  wwb2  wwr2  vdd vss wl_driver
xwl3  selb3  rwen wwen ph phb rwl3  wwa3  wwb3  wwr3  vdd vss wl_driver
xwl4  selb4  rwen wwen ph phb rwl4  wwa4  wwb4  wwr4  vdd vss wl_driver
xwl5  selb5  rwen wwen ph phb rwl5  wwa5  wwb5  wwr5  vdd vss wl_driver
xwl6  selb6  rwen wwen ph phb rwl6  wwa6  wwb6  wwr6  vdd vss wl_driver
xwl7  selb7  rwen wwen ph phb rwl7  wwa7  wwb7  wwr7  vdd vss wl_driver
xwl8  selb8  rwen wwen ph phb rwl8  wwa8  wwb8  wwr8  vdd vss wl_driver
xwl9  selb9  rwen wwen ph phb rwl9  wwa9  wwb9  wwr9  vdd vss wl_driver
xwl10 selb10 rwen wwen ph phb rwl10 wwa10 wwb10 wwr10 vdd vss wl_driver
xwl11 selb11 rwen wwen ph phb rwl11 wwa11 wwb11 wwr11 vdd vss wl_driver
xwl12 selb12 rwen wwen ph phb rwl12 wwa12 wwb12 wwr12 vdd vss wl_driver
xwl13 selb13 rwen wwen ph phb rwl13 wwa13 wwb13 wwr13 vdd vss wl_driver
xwl14 selb14 rwen wwen ph phb rwl14 wwa14 wwb14 wwr14 vdd vss wl_driver
xwl15 selb15 rwen wwen ph phb rwl15 wwa15 wwb15 wwr15 vdd vss wl_driver

* ----------------------------------------------------------------------------
* array, column periphery, amplifiers and ladder
* ----------------------------------------------------------------------------

xarray
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwa0 wwa1 wwa2 wwa3 wwa4 wwa5 wwa6 wwa7 wwa8 wwa9 wwa10 wwa11 wwa12 wwa13 wwa14 wwa15
+ wwb0 wwb1 wwb2 wwb3 wwb4 wwb5 wwb6 wwb7 wwb8 wwb9 wwb10 wwb11 wwb12 wwb13 wwb14 wwb15
+ wwr0 wwr1 wwr2 wwr3 wwr4 wwr5 wwr6 wwr7 wwr8 wwr9 wwr10 wwr11 wwr12 wwr13 wwr14 wwr15
+ ref tim rwbl vss gc_array

xcol
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ ref tim pcb ph iso
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7 vdd vss col_periph

xsa0 bl0 rf0 sae q0 qb0 vdd vss sense_amp
xsa1 bl1 rf1 sae q1 qb1 vdd vss sense_amp
xsa2 bl2 rf2 sae q2 qb2 vdd vss sense_amp
xsa3 bl3 rf3 sae q3 qb3 vdd vss sense_amp
xsa4 bl4 rf4 sae q4 qb4 vdd vss sense_amp
xsa5 bl5 rf5 sae q5 qb5 vdd vss sense_amp
xsa6 bl6 rf6 sae q6 qb6 vdd vss sense_amp
xsa7 bl7 rf7 sae q7 qb7 vdd vss sense_amp

* ladder supply through an ammeter
vladder vdd vdd_ladder 0
xladder ref up dn rd vdd_ladder vss ref_ladder

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------

* port register inputs on q, eight port bits on ld, cap, tsto, tdo and web
cq0  q0  vss 10f
cq1  q1  vss 10f
cq2  q2  vss 10f
cq3  q3  vss 10f
cq4  q4  vss 10f
cq5  q5  vss 10f
cq6  q6  vss 10f
cq7  q7  vss 10f
cl_ld   ld   vss 40f
cl_cap  cap  vss 40f
cl_tsto tsto vss 30f
cl_tdo  tdo  vss 30f
cl_web  web  vss 40f

* estimated control wires
cw_pcb  pcb  vss 12f
cw_iso  iso  vss 12f
cw_sae  sae  vss 12f
cw_ph   ph   vss 12f
cw_phb  phb  vss 12f
cw_wen  wen  vss 12f
cw_sel  sel  vss 12f
cw_rwen rwen vss 7f
cw_wwen wwen vss 7f
