* timing control block bench
.control
set num_threads=1
.endc
.include ../cells/timing_ctrl.spice

* ----------------------------------------------------------------------------
* supply and pins
* ----------------------------------------------------------------------------
vdd  vdd 0 pwl 0 0 100n {vdd}
vss  vss 0 0

.param tr=0.2n
* host drivers, inverted by the inv stage
vclk  clks  0 pwl 0 {vdd} 200n {vdd} {200n+tr} 0 250n 0 {250n+tr} {vdd} 300n {vdd} {300n+tr} 0 350n 0 {350n+tr} {vdd}
+ 400n {vdd} {400n+tr} 0 450n 0 {450n+tr} {vdd} 500n {vdd} {500n+tr} 0 550n 0 {550n+tr} {vdd}
vref  refs  0 pwl 0 {vdd} 250n {vdd} {250n+tr} 0 350n 0 {350n+tr} {vdd} {500.3n} {vdd} {500.3n+tr} 0
vwe   wes   0 pwl 0 {vdd} 302n {vdd} {302n+tr} 0 402n 0 {402n+tr} {vdd}
vra0  ra0s  0 pwl 0 {vdd} 240n {vdd} {240n+tr} 0 255n 0 {255n+tr} {vdd}
xhck  clks clk  vdd vss inv
xhrf  refs refr vdd vss inv
xhwe  wes  we   vdd vss inv
xhra0 ra0s ra0  vdd vss inv
xhlo  vdd  lo   vdd vss inv
xhrw0 vdd  row0 vdd vss inv

* ----------------------------------------------------------------------------
* timing replica stand-in: two fresh-one stacks on 30 fF
* ----------------------------------------------------------------------------
XPT  tim  pcb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRD  tim  rwl  mid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XST  mid  sn   vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.25 ad=1.16 as=1.16 pd=8.6 ps=8.6
vsn  sn   0 {vdd-0.8}
ctim tim  0 30f

* ----------------------------------------------------------------------------
* block
* ----------------------------------------------------------------------------
xdut clk we refr ra0 lo lo lo tst row0 lo lo lo lo lo lo lo lo lo
+ tim a0 a1 a2 a3 ph phb rwenb wwenb0 wwenb1 pcb iso sae wen0 wen1 sel selb ld cap rwbl up dn rd web tsto tdo vdd vss timing_ctrl
xhts vdd tst vdd vss inv

* read wordline of any row: the group gate and driver stages of the row path
xrg  rwenb vss  rge  vdd vss nor2 wn=0.42 wp=1.68 l=0.2
xrn  rge   vdd  rwlb vdd vss nand2 wn=1.0 wp=1.0 l=0.2
xrd  rwlb  rwl       vdd vss inv wn=1.5 wp=4.0 l=0.25
cl0  rwl   0 57f

* next-stage loads: the other group gates and their wires
cl1  rwenb  0 20f
cl2  wwenb0 0 26f
cl2b wwenb1 0 26f
cl3 sae  0 50f
cl4 pcb  0 50f
cl5 wen0 0 44f
cl5b wen1 0 44f
cl5s selb 0 32f
cl6 rwbl 0 30f
cl7 ld   0 20f
cl8 cap  0 20f
cl9 ph   0 40f

.options klu trtol=1
.tran 0.1n 600n 0 0.5n
.save v(clk) v(refr) v(xdut.xread.rwenl) v(xdut.xwrite.wwenl) v(sae) v(ld) v(rwbl) v(a0)

* port read at 200 ns
.meas tran read_strobe  trig v(clk) val={vdd/2} td=190n rise=1 targ v(sae) val={vdd/2} td=190n rise=1
.meas tran read_load    trig v(clk) val={vdd/2} td=190n rise=1 targ v(ld) val={vdd/2} td=190n rise=1
.meas tran read_strobe_ns param='1e9*read_strobe'
.meas tran read_load_ns   param='1e9*read_load'

* refresh at 250 ns: ra0 moves back 5 ns after the edge, the write must keep row 1
.meas tran write_pulse  trig v(xdut.xwrite.wwenl) val={vdd/2} td=250n rise=1 targ v(xdut.xwrite.wwenl) val={vdd/2} td=250n fall=1
.meas tran replica_low  trig v(rwbl) val={vdd/2} td=250n fall=1 targ v(rwbl) val={vdd/2} td=250n rise=1
.meas tran refresh      trig v(refr) val={vdd/2} td=240n rise=1 targ v(xdut.xwrite.wwenl) val={vdd/2} td=250n fall=1
.meas tran write_pulse_ns param='1e9*write_pulse'
.meas tran replica_low_ns param='1e9*replica_low'
.meas tran refresh_ns     param='1e9*refresh'
.meas tran row_at_write    find v(a0) when v(xdut.xwrite.wwenl)={vdd/2} td=250n rise=1
.meas tran ra_hold_ratio   param='row_at_write/vdd'

* port read and refresh edge 0.3 ns apart at 500 ns: one cycle after the other
.meas tran first_end   when v(xdut.xread.rwenl)={vdd/2} td=499n fall=1
.meas tran second_start when v(xdut.xread.rwenl)={vdd/2} td=499n rise=2
.meas tran collision_gap_ns param='1e9*(second_start-first_end)'
.meas tran collision_load  when v(ld)={vdd/2} td=499n rise=1
.meas tran collision_write when v(xdut.xwrite.wwenl)={vdd/2} td=499n rise=1
.meas tran collision_order_ns param='1e9*(collision_write-collision_load)'
.end
