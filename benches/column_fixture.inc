* ----------------------------------------------------------------------------
* column_fixture.inc    column on the macro's own read and write timing
* ----------------------------------------------------------------------------

* The deck drives go_s and wr_s (a port cycle of row 7 each time go rises),
* up and dn, wwother (the other rows' write wordlines), the write bitlines,
* and places an xtp instance at each rising edge of go.

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------

Vsup  vdd   0 pwl(0 0 100n {vdd})
Vhost vhost 0 pwl(0 0 100n {vdd})

* ----------------------------------------------------------------------------
* array: row 7 under test
* ----------------------------------------------------------------------------

Xarray
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ 0 0 0 0 0 0 0 rwl7 0 0 0 0 0 0 0 0
+ wwother wwother wwother wwother wwother wwother wwother wwa7 wwother wwother wwother wwother wwother wwother wwother wwother
+ wwother wwother wwother wwother wwother wwother wwother wwb7 wwother wwother wwother wwother wwother wwother wwother wwother
+ wwother wwother wwother wwother wwother wwother wwother wwr7 wwother wwother wwother wwother wwother wwother wwother wwother
+ ref tim rwbl 0 gc_array

* ----------------------------------------------------------------------------
* column periphery, amplifiers, ladder
* ----------------------------------------------------------------------------

Xperiph
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ ref tim pcb 0 iso
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7 vdd 0 col_periph

Xsa0 bl0 rf0 sae q0 qb0 vdd 0 sense_amp
Xsa1 bl1 rf1 sae q1 qb1 vdd 0 sense_amp
Xsa2 bl2 rf2 sae q2 qb2 vdd 0 sense_amp
Xsa3 bl3 rf3 sae q3 qb3 vdd 0 sense_amp
Xsa4 bl4 rf4 sae q4 qb4 vdd 0 sense_amp
Xsa5 bl5 rf5 sae q5 qb5 vdd 0 sense_amp
Xsa6 bl6 rf6 sae q6 qb6 vdd 0 sense_amp
Xsa7 bl7 rf7 sae q7 qb7 vdd 0 sense_amp

* ladder supply through an ammeter
Vladder vdd vdd_ladder 0
Xladder ref up dn rd vdd_ladder 0 ref_ladder

* ----------------------------------------------------------------------------
* read and write timing, row 7 wordline driver
* ----------------------------------------------------------------------------

* Port cycles only (ownp high), phase 0, row 7 selected by the decoder.
xhgo go_s 0 0 vhost vhost go sky130_fd_sc_hd__buf_2
xhwr wr_s 0 0 vhost vhost wr sky130_fd_sc_hd__buf_2

Xread  go wr vdd tim rwenb pcb iso sae rd ld s1d rdone rrest vdd 0 read_timing
Xwrite go wr vdd s1d 0 vdd wwenb0 wwenb1 wen0 wen1 rwbl sel selb wdone wrest vdd 0 write_timing

* the decoder's gates of row group 1, then row 7's driver
Xre1   rwenb  0 re1 vdd 0 nor2 wn=0.42 wp=1.68 l=0.2
Xwa1   wwenb0 0 wa1 vdd 0 nor2 wn=0.42 wp=1.68 l=0.2
Xwb1   wwenb1 0 wb1 vdd 0 nor2 wn=0.42 wp=1.68 l=0.2
Xwl7   vdd re1 wa1 wb1 rwl7 wwa7 wwb7 wwr7 vdd 0 wl_driver

* ----------------------------------------------------------------------------
* next-stage loads
* ----------------------------------------------------------------------------

* port register inputs
Cq0  q0   0 10f
Cq1  q1   0 10f
Cq2  q2   0 10f
Cq3  q3   0 10f
Cq4  q4   0 10f
Cq5  q5   0 10f
Cq6  q6   0 10f
Cq7  q7   0 10f
Cqb0 qb0  0 10f
Cqb1 qb1  0 10f
Cqb2 qb2  0 10f
Cqb3 qb3  0 10f
Cqb4 qb4  0 10f
Cqb5 qb5  0 10f
Cqb6 qb6  0 10f
Cqb7 qb7  0 10f

* The other three groups' gates load the enables, and the group's other
* three drivers load its gated enables.
Cl_rwenb  rwenb  0 20f
Cl_wwenb0 wwenb0 0 20f
Cl_wwenb1 wwenb1 0 20f
Cl_re1    re1    0 16f
Cl_wa1    wa1    0 16f
Cl_wb1    wb1    0 16f
Cl_wen0  wen0  0 44f
Cl_wen1  wen1  0 44f
Cl_sel   sel   0 32f
Cl_selb  selb  0 32f
Cl_ld    ld    0 40f
Cl_rdone rdone 0 10f
Cl_rrest rrest 0 10f
Cl_wdone wdone 0 10f
Cl_wrest wrest 0 10f

* estimated control wires
Cw_s1d s1d 0 4.5f
Cw_pcb pcb 0 12f
Cw_iso iso 0 12f
Cw_sae sae 0 12f

* ----------------------------------------------------------------------------
* simulator time points
* ----------------------------------------------------------------------------

* Corners every 1 ns for 45 ns from t0 hold the time step near 0.5 ns across
* the self-timed events of a cycle, because ngspice restarts the step at a
* tenth of the spacing after each corner. No circuit load.
.subckt tpoints t0=0
vstep step 0 pwl(0 0 {t0-1n} 0 {t0+0n} 0 {t0+1n} 1m {t0+2n} 0 {t0+3n} 1m {t0+4n} 0 {t0+5n} 1m {t0+6n} 0 {t0+7n} 1m {t0+8n} 0 {t0+9n} 1m
+ {t0+10n} 0 {t0+11n} 1m {t0+12n} 0 {t0+13n} 1m {t0+14n} 0 {t0+15n} 1m {t0+16n} 0 {t0+17n} 1m {t0+18n} 0 {t0+19n} 1m {t0+20n} 0 {t0+21n} 1m
+ {t0+22n} 0 {t0+23n} 1m {t0+24n} 0 {t0+25n} 1m {t0+26n} 0 {t0+27n} 1m {t0+28n} 0 {t0+29n} 1m {t0+30n} 0 {t0+31n} 1m {t0+32n} 0 {t0+33n} 1m
+ {t0+34n} 0 {t0+35n} 1m {t0+36n} 0 {t0+37n} 1m {t0+38n} 0 {t0+39n} 1m {t0+40n} 0 {t0+41n} 1m {t0+42n} 0 {t0+43n} 1m {t0+44n} 0 {t0+45n} 1m {t0+46n} 0)
rstep step 0 1meg
.ends tpoints
