io: data port bit and write driver
* ----------------------------------------------------------------------------
* io.sp    data port bit against a host, and one write driver
* ----------------------------------------------------------------------------

.control
set num_threads=1
.endc

* Tight truncation error control for the sub-ns pad and bitline edges, and a
* small gmin so the hold-off current through the host resistor is readable.
.options gmin=1e-15 trtol=1

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------

VCORE vdd  0 PWL(0 0 100n {vdd})
VSTIM vdds 0 PWL(0 0 100n {vdd})

* ----------------------------------------------------------------------------
* stimulus, each through an inverter
* ----------------------------------------------------------------------------
* 150-240 ns   captures of a pad one, a pad zero and test data
* 250-360 ns   register loads with the driver off and the host on the pad
* 370-445 ns   host released, pad driven after web and after ld
* 470-690 ns   write bitlines, both phases and both data values
* 690-730 ns   both write bitlines held low by the self-test's hold

VHDAT  hdatin  0 PWL(0 {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd} 200n {vdd} 200.2n 0 215n 0 215.2n {vdd} 300n {vdd} 300.2n 0 350n 0 350.2n {vdd} 545n {vdd} 545.2n 0)
VHEN   henin   0 PWL(0 0 370n 0 370.2n {vdd} 445n {vdd} 445.2n 0)
VCAP   capin   0 PWL(0 {vdd} 160n {vdd} 160.2n 0 161.5n 0 161.7n {vdd} 190n {vdd} 190.2n 0 191.5n 0 191.7n {vdd} 225n {vdd} 225.2n 0 226.5n 0 226.7n {vdd} 470n {vdd} 470.2n 0 471.5n 0 471.7n {vdd} 550n {vdd} 550.2n 0 551.5n 0 551.7n {vdd})
VTST   tstin   0 PWL(0 {vdd} 220n {vdd} 220.2n 0 240n 0 240.2n {vdd})
VTDAT  tdatin  0 PWL(0 {vdd} 220n {vdd} 220.2n 0 240n 0 240.2n {vdd})
VQ     qin     0 PWL(0 {vdd} 250n {vdd} 250.2n 0 300n 0 300.2n {vdd} 350n {vdd} 350.2n 0 400n 0 400.2n {vdd} 420n {vdd} 420.2n 0)
VLD    ldin    0 PWL(0 {vdd} 255n {vdd} 255.2n 0 260n 0 260.2n {vdd} 305n {vdd} 305.2n 0 310n 0 310.2n {vdd} 355n {vdd} 355.2n 0 360n 0 360.2n {vdd} 405n {vdd} 405.2n 0 410n 0 410.2n {vdd} 425n {vdd} 425.2n 0 430n 0 430.2n {vdd})
VWEB   webin   0 PWL(0 0 380n 0 380.2n {vdd} 440n {vdd} 440.2n 0)
VSEL   selin   0 PWL(0 0 615n 0 615.2n {vdd})
VDS    dsin    0 PWL(0 {vdd} 645n {vdd} 645.2n 0)
VWEN   wenin   0 PWL(0 {vdd} 490n {vdd} 490.2n 0 510n 0 510.2n {vdd} 520n {vdd} 520.2n 0 540n 0 540.2n {vdd} 560n {vdd} 560.2n 0 580n 0 580.2n {vdd} 590n {vdd} 590.2n 0 610n 0 610.2n {vdd} 620n {vdd} 620.2n 0 640n 0 640.2n {vdd} 650n {vdd} 650.2n 0 670n 0 670.2n {vdd})
VPH    phin    0 PWL(0 {vdd} 515n {vdd} 515.2n 0 555n 0 555.2n {vdd} 585n {vdd} 585.2n 0 615n 0 615.2n {vdd} 645n {vdd} 645.2n 0)
VHOLD  holdin  0 PWL(0 0 695n 0 695.2n {vdd})

XSCAP   capin   cap   vdds 0 inv wn=0.42 wp=0.84 l=0.15
XSTST   tstin   tst   vdds 0 inv wn=0.42 wp=0.84 l=0.15
XSTDAT  tdatin  tdat  vdds 0 inv wn=0.42 wp=0.84 l=0.15
XSQ     qin     q     vdds 0 inv wn=0.42 wp=0.84 l=0.15
XSLD    ldin    ld    vdds 0 inv wn=0.42 wp=0.84 l=0.15
XSWEB   webin   web   vdds 0 inv wn=0.42 wp=0.84 l=0.15
XSSEL   selin   sel   vdds 0 inv wn=0.42 wp=0.84 l=0.15
XSDS    dsin    ds    vdds 0 inv wn=0.42 wp=0.84 l=0.15
XSWEN   wenin   wen   vdds 0 inv wn=0.42 wp=0.84 l=0.15
XSPH    phin    ph    vdds 0 inv wn=0.42 wp=0.84 l=0.15
XSHOLD  holdin  holdb vdds 0 inv wn=0.84 wp=1.68 l=0.15

* ----------------------------------------------------------------------------
* host, 1 kOhm source that can let go of the pad
* ----------------------------------------------------------------------------

XHD    hdatin  hout  vdds 0 inv   wn=1.0 wp=2.0 l=0.15
XHENI  henin   hen   vdds 0 inv   wn=0.42 wp=0.84 l=0.15
XHENB  hen     henb  vdds 0 inv   wn=0.42 wp=0.84 l=0.15
XHG    hout    hsw   hen  henb vdds 0 tgate wn=2.0 wp=4.0 l=0.15
RHOST  hsw     pad   1k

* pad load, 50 fF and an hd inv_1 input
CPAD   pad     0     50f
XRCV   pad     rcvo  vdds 0 inv wn=0.65 wp=1.0 l=0.15

* ----------------------------------------------------------------------------
* port bit and write driver
* ----------------------------------------------------------------------------

XIO  pad q ld cap tst tdat web dl vdd 0 data_io
CDL  dl  0 4.5f    $ 30 um at 0.15 fF/um
XWD  dl ds sel selb wen0 wen1 hold wbl0 wbl1 vdd 0 write_driver

* output stages of the write timing and the hold gate
XSSB  sel   selb  vdds 0 inv  wn=0.84 wp=1.68 l=0.15
XSWB  wen   wenb  vdds 0 inv  wn=0.42 wp=0.84 l=0.15
XSPB  ph    phb   vdds 0 inv  wn=0.42 wp=0.84 l=0.15
XSW0  wenb  ph    wen0 vdds 0 nor2 wn=1 wp=4 l=0.15
XSW1  wenb  phb   wen1 vdds 0 nor2 wn=1 wp=4 l=0.15
XSHD  holdb hold  vdds 0 inv  wn=1 wp=2 l=0.15

* write bitlines, 16 cell and 2 dummy write drains with the wordlines off, and
* 55 um of wire at 0.15 fF/um
XLW0 wbl0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=18
XLW1 wbl1 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=18
CW0  wbl0 0 8.25f
CW1  wbl1 0 8.25f

.tran 0.5n 730n

.save i(vcore) v(pad) v(hsw) v(dl) v(web) v(ld) v(wen) v(wbl0) v(wbl1) v(holdb) v(xio.pg) v(xio.ng)

* ----------------------------------------------------------------------------
* idle current of both blocks, pad held low by the host
* ----------------------------------------------------------------------------

.meas tran idle_i   avg i(vcore) from=120n to=145n
.meas tran idle_na  param='-idle_i*1e9'

* ----------------------------------------------------------------------------
* receiver, each capture held while the pad moves the other way
* ----------------------------------------------------------------------------

.meas tran dl_one_v   find v(dl) at=185n
.meas tran dl_zero_v  find v(dl) at=212n
.meas tran dl_tdat_v  find v(dl) at=237n

* ----------------------------------------------------------------------------
* driver off while web is high
* ----------------------------------------------------------------------------
* The host current is read across its resistor, as a magnitude. The register
* holds a one against a host zero, then a zero against a host one.

.meas tran hz_one_v   avg par('v(pad)-v(hsw)') from=270n to=290n
.meas tran hz_zero_v  avg par('v(hsw)-v(pad)') from=320n to=340n
.meas tran hiz_one_pa  param='abs(hz_one_v)*1e9'
.meas tran hiz_zero_pa param='abs(hz_zero_v)*1e9'

* ----------------------------------------------------------------------------
* pad drive
* ----------------------------------------------------------------------------

.meas tran web_pad    trig v(web) val={0.5*vdd} fall=1 td=375n targ v(pad) val={0.5*vdd} rise=1 td=375n
.meas tran pad_rise   trig v(pad) val={0.1*vdd} rise=1 td=375n targ v(pad) val={0.9*vdd} rise=1 td=375n
.meas tran ld_pad_f   trig v(ld)  val={0.5*vdd} rise=1 td=400n targ v(pad) val={0.5*vdd} fall=1 td=400n
.meas tran pad_fall   trig v(pad) val={0.9*vdd} fall=1 td=400n targ v(pad) val={0.1*vdd} fall=1 td=400n
.meas tran ld_pad_r   trig v(ld)  val={0.5*vdd} rise=1 td=420n targ v(pad) val={0.5*vdd} rise=1 td=420n
.meas tran release    trig v(web) val={0.5*vdd} rise=1 td=435n targ v(xio.pg) val={0.9*vdd} rise=1 td=435n
.meas tran web_pad_ns      param='web_pad*1e9'
.meas tran pad_rise_ns     param='pad_rise*1e9'
.meas tran ld_pad_fall_ns  param='ld_pad_f*1e9'
.meas tran pad_fall_ns     param='pad_fall*1e9'
.meas tran ld_pad_rise_ns  param='ld_pad_r*1e9'
.meas tran release_ns      param='release*1e9'
.meas tran pad_host_low_v  find v(pad) at=460n

* ----------------------------------------------------------------------------
* write bitlines
* ----------------------------------------------------------------------------
* Port zero on phase 0 then 1, port one on both, sensed zero on phase 0 and
* sensed one on phase 1.

.meas tran wbl0_f     trig v(wbl0) val={0.9*vdd} fall=1 td=485n targ v(wbl0) val={0.1*vdd} fall=1 td=485n
.meas tran wbl0_r     trig v(wbl0) val={0.1*vdd} rise=1 td=485n targ v(wbl0) val={0.9*vdd} rise=1 td=485n
.meas tran wbl1_f     trig v(wbl1) val={0.9*vdd} fall=1 td=515n targ v(wbl1) val={0.1*vdd} fall=1 td=515n
.meas tran wen_wbl    trig v(wen)  val={0.5*vdd} rise=1 td=485n targ v(wbl0) val={0.5*vdd} fall=1 td=485n
.meas tran wbl0_sf    trig v(wbl0) val={0.9*vdd} fall=1 td=615n targ v(wbl0) val={0.1*vdd} fall=1 td=615n
.meas tran wbl0_fall_ns   param='wbl0_f*1e9'
.meas tran wbl0_rise_ns   param='wbl0_r*1e9'
.meas tran wbl1_fall_ns   param='wbl1_f*1e9'
.meas tran wbl_delay_ns   param='wen_wbl*1e9'
.meas tran wbl_sense_fall_ns param='wbl0_sf*1e9'

* written zeros at the end of each pulse
.meas tran z0  max v(wbl0) from=500n to=510n
.meas tran z1  max v(wbl1) from=530n to=540n
.meas tran z2  max v(wbl0) from=630n to=640n
.meas tran wbl_zero_mv param='1000*max(max(z0,z1),z2)'

* lines that must stay at vdd through a pulse, and parked lines
.meas tran h0  min v(wbl1) from=490n to=512n
.meas tran h1  min v(wbl0) from=520n to=542n
.meas tran h2  min v(wbl0) from=560n to=582n
.meas tran h3  min v(wbl1) from=560n to=582n
.meas tran h4  min v(wbl0) from=590n to=612n
.meas tran h5  min v(wbl1) from=590n to=612n
.meas tran h6  min v(wbl1) from=620n to=642n
.meas tran h7  min v(wbl0) from=650n to=672n
.meas tran h8  min v(wbl1) from=650n to=672n
.meas tran wbl_held_min_pct param='100*min(min(min(min(min(min(min(min(h0,h1),h2),h3),h4),h5),h6),h7),h8)/vdd'
.meas tran p0  min par('min(v(wbl0),v(wbl1))') from=470n to=489n
.meas tran p1  min par('min(v(wbl0),v(wbl1))') from=545n to=559n
.meas tran p2  min par('min(v(wbl0),v(wbl1))') from=675n to=690n
.meas tran wbl_park_v param='min(min(p0,p1),p2)'

* bitlines held low by the self-test
.meas tran hold_f     trig v(holdb) val={0.5*vdd} fall=1 td=690n targ v(wbl1) val={0.1*vdd} fall=1 td=690n
.meas tran hold_fall_ns param='hold_f*1e9'
.meas tran hl  max par('max(v(wbl0),v(wbl1))') from=710n to=730n
.meas tran wbl_hold_mv param='1000*hl'

.end
