rowpath: row decoder and 16 wordline drivers with array loads
* ----------------------------------------------------------------------------
* rowpath.sp    row decoder and wordline drivers under array loads
* ----------------------------------------------------------------------------

.control
set num_threads=1
.endc

* The default gmin adds about 2 pA at every reverse-biased junction, more than
* the idle current of the row path. A tight trtol keeps the sub-ns edges
* accurate to about 1% without a fine fixed step.
.options gmin=1e-15 trtol=1

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
* The row path has its own supply so that its idle current can be read alone.

VCORE vdd  0 PWL(0 0 100n {vdd})
VSTIM vdds 0 PWL(0 0 100n {vdd})

* ----------------------------------------------------------------------------
* stimulus, each through an inverter
* ----------------------------------------------------------------------------
* Idle at row 3 until 400 ns, then rows 5, 10, 0 and 15 for 80 ns each, with a
* read pulse, a phase 0 write pulse and a phase 1 write pulse in every row.

VA0   a0in   0 PWL(0 0 480n 0 480.2n {vdd} 640n {vdd} 640.2n 0)
VA1   a1in   0 PWL(0 0 400n 0 400.2n {vdd} 480n {vdd} 480.2n 0 560n 0 560.2n {vdd} 640n {vdd} 640.2n 0)
VA2   a2in   0 PWL(0 {vdd} 400n {vdd} 400.2n 0 480n 0 480.2n {vdd} 640n {vdd} 640.2n 0)
VA3   a3in   0 PWL(0 {vdd} 480n {vdd} 480.2n 0 560n 0 560.2n {vdd} 640n {vdd} 640.2n 0)
VRWEN rwenin 0 PWL(0 {vdd} 410n {vdd} 410.2n 0 420n 0 420.2n {vdd} 490n {vdd} 490.2n 0 500n 0 500.2n {vdd} 570n {vdd} 570.2n 0 580n 0 580.2n {vdd} 650n {vdd} 650.2n 0 660n 0 660.2n {vdd})
VWWEN wwenin 0 PWL(0 {vdd} 430n {vdd} 430.2n 0 440n 0 440.2n {vdd} 450n {vdd} 450.2n 0 460n 0 460.2n {vdd} 510n {vdd} 510.2n 0 520n 0 520.2n {vdd} 530n {vdd} 530.2n 0 540n 0 540.2n {vdd} 590n {vdd} 590.2n 0 600n 0 600.2n {vdd} 610n {vdd} 610.2n 0 620n 0 620.2n {vdd} 670n {vdd} 670.2n 0 680n 0 680.2n {vdd} 690n {vdd} 690.2n 0 700n 0 700.2n {vdd})
VPH   phin   0 PWL(0 {vdd} 445n {vdd} 445.2n 0 470n 0 470.2n {vdd} 525n {vdd} 525.2n 0 550n 0 550.2n {vdd} 605n {vdd} 605.2n 0 630n 0 630.2n {vdd} 685n {vdd} 685.2n 0 710n 0 710.2n {vdd})

* address latch outputs
XDA0  a0in   a0   vdds 0 inv wn=0.42 wp=0.84 l=0.15
XDA1  a1in   a1   vdds 0 inv wn=0.42 wp=0.84 l=0.15
XDA2  a2in   a2   vdds 0 inv wn=0.42 wp=0.84 l=0.15
XDA3  a3in   a3   vdds 0 inv wn=0.42 wp=0.84 l=0.15

* enable and phase stages of the timing control, 40 um of wire at 0.15 fF/um
XDRW  rwenin rwen   vdds 0 inv   wn=0.42 wp=0.84 l=0.15
XDRB  rwen   rwenb  vdds 0 inv   wn=1.0  wp=2.0  l=0.15
XDWW  wwenin wwen   vdds 0 inv   wn=0.42 wp=0.84 l=0.15
XDPH  phin   ph     vdds 0 inv   wn=1.0  wp=2.0  l=0.15
XDPB  ph     phb    vdds 0 inv   wn=1.0  wp=2.0  l=0.15
XDWA  wwen   phb    wwenb0 vdds 0 nand2 wn=1.26 wp=1.26 l=0.15
XDWB  wwen   ph     wwenb1 vdds 0 nand2 wn=1.26 wp=1.26 l=0.15
CRW   rwenb  0 6f
CWA   wwenb0 0 6f
CWB   wwenb1 0 6f

* ----------------------------------------------------------------------------
* row path
* ----------------------------------------------------------------------------

XDEC a0 a1 a2 a3 rwenb wwenb0 wwenb1
+ l0 l1 l2 l3 re0 re1 re2 re3 wa0 wa1 wa2 wa3 wb0 wb1 wb2 wb3
+ vdd 0 row_decoder
XWL0  l0 re0 wa0 wb0 rwl0  wwa0  wwb0  wwr0  vdd 0 wl_driver
XWL1  l1 re0 wa0 wb0 rwl1  wwa1  wwb1  wwr1  vdd 0 wl_driver
XWL2  l2 re0 wa0 wb0 rwl2  wwa2  wwb2  wwr2  vdd 0 wl_driver
XWL3  l3 re0 wa0 wb0 rwl3  wwa3  wwb3  wwr3  vdd 0 wl_driver
XWL4  l0 re1 wa1 wb1 rwl4  wwa4  wwb4  wwr4  vdd 0 wl_driver
XWL5  l1 re1 wa1 wb1 rwl5  wwa5  wwb5  wwr5  vdd 0 wl_driver
XWL6  l2 re1 wa1 wb1 rwl6  wwa6  wwb6  wwr6  vdd 0 wl_driver
XWL7  l3 re1 wa1 wb1 rwl7  wwa7  wwb7  wwr7  vdd 0 wl_driver
XWL8  l0 re2 wa2 wb2 rwl8  wwa8  wwb8  wwr8  vdd 0 wl_driver
XWL9  l1 re2 wa2 wb2 rwl9  wwa9  wwb9  wwr9  vdd 0 wl_driver
XWL10 l2 re2 wa2 wb2 rwl10 wwa10 wwb10 wwr10 vdd 0 wl_driver
XWL11 l3 re2 wa2 wb2 rwl11 wwa11 wwb11 wwr11 vdd 0 wl_driver
XWL12 l0 re3 wa3 wb3 rwl12 wwa12 wwb12 wwr12 vdd 0 wl_driver
XWL13 l1 re3 wa3 wb3 rwl13 wwa13 wwb13 wwr13 vdd 0 wl_driver
XWL14 l2 re3 wa3 wb3 rwl14 wwa14 wwb14 wwr14 vdd 0 wl_driver
XWL15 l3 re3 wa3 wb3 rwl15 wwa15 wwb15 wwr15 vdd 0 wl_driver

* ----------------------------------------------------------------------------
* array loads
* ----------------------------------------------------------------------------
* Each rwl carries 21 lvt read gates of W 1, each wwa 8 data and 4 replica
* write gates and each wwb 8 data write gates (W 0.42 L 2). The load channels
* sit at vss, which gives the largest gate capacitance. Every line has 75 um
* of wire at 0.15 fF/um.

XLR0  0 rwl0  0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA0  0 wwa0  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB0  0 wwb0  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR0  rwl0  0 11.25f
CWA0  wwa0  0 11.25f
CWB0  wwb0  0 11.25f
CWQ0  wwr0  0 10f   $ three replica write gates and 12 um
XLR1  0 rwl1  0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA1  0 wwa1  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB1  0 wwb1  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR1  rwl1  0 11.25f
CWA1  wwa1  0 11.25f
CWB1  wwb1  0 11.25f
CWQ1  wwr1  0 10f   $ three replica write gates and 12 um
XLR2  0 rwl2  0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA2  0 wwa2  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB2  0 wwb2  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR2  rwl2  0 11.25f
CWA2  wwa2  0 11.25f
CWB2  wwb2  0 11.25f
CWQ2  wwr2  0 10f   $ three replica write gates and 12 um
XLR3  0 rwl3  0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA3  0 wwa3  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB3  0 wwb3  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR3  rwl3  0 11.25f
CWA3  wwa3  0 11.25f
CWB3  wwb3  0 11.25f
CWQ3  wwr3  0 10f   $ three replica write gates and 12 um
XLR4  0 rwl4  0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA4  0 wwa4  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB4  0 wwb4  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR4  rwl4  0 11.25f
CWA4  wwa4  0 11.25f
CWB4  wwb4  0 11.25f
CWQ4  wwr4  0 10f   $ three replica write gates and 12 um
XLR5  0 rwl5  0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA5  0 wwa5  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB5  0 wwb5  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR5  rwl5  0 11.25f
CWA5  wwa5  0 11.25f
CWB5  wwb5  0 11.25f
CWQ5  wwr5  0 10f   $ three replica write gates and 12 um
XLR6  0 rwl6  0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA6  0 wwa6  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB6  0 wwb6  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR6  rwl6  0 11.25f
CWA6  wwa6  0 11.25f
CWB6  wwb6  0 11.25f
CWQ6  wwr6  0 10f   $ three replica write gates and 12 um
XLR7  0 rwl7  0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA7  0 wwa7  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB7  0 wwb7  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR7  rwl7  0 11.25f
CWA7  wwa7  0 11.25f
CWB7  wwb7  0 11.25f
CWQ7  wwr7  0 10f   $ three replica write gates and 12 um
XLR8  0 rwl8  0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA8  0 wwa8  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB8  0 wwb8  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR8  rwl8  0 11.25f
CWA8  wwa8  0 11.25f
CWB8  wwb8  0 11.25f
CWQ8  wwr8  0 10f   $ three replica write gates and 12 um
XLR9  0 rwl9  0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA9  0 wwa9  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB9  0 wwb9  0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR9  rwl9  0 11.25f
CWA9  wwa9  0 11.25f
CWB9  wwb9  0 11.25f
CWQ9  wwr9  0 10f   $ three replica write gates and 12 um
XLR10 0 rwl10 0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA10 0 wwa10 0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB10 0 wwb10 0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR10 rwl10 0 11.25f
CWA10 wwa10 0 11.25f
CWB10 wwb10 0 11.25f
CWQ10  wwr10  0 10f   $ three replica write gates and 12 um
XLR11 0 rwl11 0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA11 0 wwa11 0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB11 0 wwb11 0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR11 rwl11 0 11.25f
CWA11 wwa11 0 11.25f
CWB11 wwb11 0 11.25f
CWQ11  wwr11  0 10f   $ three replica write gates and 12 um
XLR12 0 rwl12 0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA12 0 wwa12 0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB12 0 wwb12 0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR12 rwl12 0 11.25f
CWA12 wwa12 0 11.25f
CWB12 wwb12 0 11.25f
CWQ12  wwr12  0 10f   $ three replica write gates and 12 um
XLR13 0 rwl13 0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA13 0 wwa13 0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB13 0 wwb13 0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR13 rwl13 0 11.25f
CWA13 wwa13 0 11.25f
CWB13 wwb13 0 11.25f
CWQ13  wwr13  0 10f   $ three replica write gates and 12 um
XLR14 0 rwl14 0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA14 0 wwa14 0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB14 0 wwb14 0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR14 rwl14 0 11.25f
CWA14 wwa14 0 11.25f
CWB14 wwb14 0 11.25f
CWQ14  wwr14  0 10f   $ three replica write gates and 12 um
XLR15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=21
XLA15 0 wwa15 0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XLB15 0 wwb15 0 0 sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
CWR15 rwl15 0 11.25f
CWA15 wwa15 0 11.25f
CWB15 wwb15 0 11.25f
CWQ15  wwr15  0 10f   $ three replica write gates and 12 um

* ----------------------------------------------------------------------------
* highest line of each row, for the unselected check
* ----------------------------------------------------------------------------

BMX0  top0  0 V=max(max(v(rwl0),v(wwa0)),v(wwb0))
BMX1  top1  0 V=max(max(v(rwl1),v(wwa1)),v(wwb1))
BMX2  top2  0 V=max(max(v(rwl2),v(wwa2)),v(wwb2))
BMX3  top3  0 V=max(max(v(rwl3),v(wwa3)),v(wwb3))
BMX4  top4  0 V=max(max(v(rwl4),v(wwa4)),v(wwb4))
BMX5  top5  0 V=max(max(v(rwl5),v(wwa5)),v(wwb5))
BMX6  top6  0 V=max(max(v(rwl6),v(wwa6)),v(wwb6))
BMX7  top7  0 V=max(max(v(rwl7),v(wwa7)),v(wwb7))
BMX8  top8  0 V=max(max(v(rwl8),v(wwa8)),v(wwb8))
BMX9  top9  0 V=max(max(v(rwl9),v(wwa9)),v(wwb9))
BMX10 top10 0 V=max(max(v(rwl10),v(wwa10)),v(wwb10))
BMX11 top11 0 V=max(max(v(rwl11),v(wwa11)),v(wwb11))
BMX12 top12 0 V=max(max(v(rwl12),v(wwa12)),v(wwb12))
BMX13 top13 0 V=max(max(v(rwl13),v(wwa13)),v(wwb13))
BMX14 top14 0 V=max(max(v(rwl14),v(wwa14)),v(wwb14))
BMX15 top15 0 V=max(max(v(rwl15),v(wwa15)),v(wwb15))

.tran 0.5n 720n

.save i(vcore) v(a3) v(xdec.h2b) v(rwen) v(wwen) v(ph) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4)
.save v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14)
.save v(rwl15) v(wwa0) v(wwa1) v(wwa2) v(wwa3) v(wwa4) v(wwa5) v(wwa6) v(wwa7) v(wwa8) v(wwa9)
.save v(wwa10) v(wwa11) v(wwa12) v(wwa13) v(wwa14) v(wwa15) v(wwb0) v(wwb1) v(wwb2) v(wwb3)
.save v(wwb4) v(wwb5) v(wwb6) v(wwb7) v(wwb8) v(wwb9) v(wwb10) v(wwb11) v(wwb12) v(wwb13)
.save v(wwb14) v(wwb15) v(top0) v(top1) v(top2) v(top3) v(top4) v(top5) v(top6) v(top7) v(top8)
.save v(top9) v(top10) v(top11) v(top12) v(top13) v(top14) v(top15)

* ----------------------------------------------------------------------------
* idle current, all enables low
* ----------------------------------------------------------------------------

.meas tran idle_i       avg i(vcore) from=200n to=400n
.meas tran idle_na      param='-idle_i*1e9'
.meas tran idle_nw      param='-idle_i*vdd*1e9'

* ----------------------------------------------------------------------------
* edges and delays, row 5
* ----------------------------------------------------------------------------

.meas tran rwl_rise   trig v(rwl5) val={0.1*vdd} rise=1 td=405n targ v(rwl5) val={0.9*vdd} rise=1 td=405n
.meas tran rwl_fall   trig v(rwl5) val={0.9*vdd} fall=1 td=405n targ v(rwl5) val={0.1*vdd} fall=1 td=405n
.meas tran rwl_on     trig v(rwen) val={0.5*vdd} rise=1 td=405n targ v(rwl5) val={0.5*vdd} rise=1 td=405n
.meas tran rwl_off    trig v(rwen) val={0.5*vdd} fall=1 td=405n targ v(rwl5) val={0.5*vdd} fall=1 td=405n
.meas tran rwl_rise_ns param='rwl_rise*1e9'
.meas tran rwl_fall_ns param='rwl_fall*1e9'
.meas tran rwl_on_ns   param='rwl_on*1e9'
.meas tran rwl_off_ns  param='rwl_off*1e9'

.meas tran wwa_rise   trig v(wwa5) val={0.1*vdd} rise=1 td=425n targ v(wwa5) val={0.9*vdd} rise=1 td=425n
.meas tran wwa_fall   trig v(wwa5) val={0.9*vdd} fall=1 td=425n targ v(wwa5) val={0.1*vdd} fall=1 td=425n
.meas tran wwa_on     trig v(wwen) val={0.5*vdd} rise=1 td=425n targ v(wwa5) val={0.5*vdd} rise=1 td=425n
.meas tran wwa_off    trig v(wwen) val={0.5*vdd} fall=1 td=425n targ v(wwa5) val={0.5*vdd} fall=1 td=425n
.meas tran wwa_rise_ns param='wwa_rise*1e9'
.meas tran wwa_fall_ns param='wwa_fall*1e9'
.meas tran wwa_on_ns   param='wwa_on*1e9'
.meas tran wwa_off_ns  param='wwa_off*1e9'

.meas tran wwb_rise   trig v(wwb5) val={0.1*vdd} rise=1 td=445n targ v(wwb5) val={0.9*vdd} rise=1 td=445n
.meas tran wwb_fall   trig v(wwb5) val={0.9*vdd} fall=1 td=445n targ v(wwb5) val={0.1*vdd} fall=1 td=445n
.meas tran wwb_on     trig v(wwen) val={0.5*vdd} rise=1 td=445n targ v(wwb5) val={0.5*vdd} rise=1 td=445n
.meas tran wwb_off    trig v(wwen) val={0.5*vdd} fall=1 td=445n targ v(wwb5) val={0.5*vdd} fall=1 td=445n
.meas tran wwb_rise_ns param='wwb_rise*1e9'
.meas tran wwb_fall_ns param='wwb_fall*1e9'
.meas tran wwb_on_ns   param='wwb_on*1e9'
.meas tran wwb_off_ns  param='wwb_off*1e9'

* decoder, a3 rising to the new group, row 5 to row 10
.meas tran dec        trig v(a3) val={0.5*vdd} rise=1 td=475n targ v(xdec.h2b) val={0.5*vdd} fall=1 td=475n
.meas tran dec_ns     param='dec*1e9'

* ----------------------------------------------------------------------------
* selected peaks and unselected lines, every window
* ----------------------------------------------------------------------------

.meas tran pkr0  max v(rwl5) from=410n to=422n
.meas tran pka0  max v(wwa5) from=430n to=442n
.meas tran pkb0  max v(wwb5) from=450n to=462n
.meas tran pkr1  max v(rwl10) from=490n to=502n
.meas tran pka1  max v(wwa10) from=510n to=522n
.meas tran pkb1  max v(wwb10) from=530n to=542n
.meas tran pkr2  max v(rwl0) from=570n to=582n
.meas tran pka2  max v(wwa0) from=590n to=602n
.meas tran pkb2  max v(wwb0) from=610n to=622n
.meas tran pkr3  max v(rwl15) from=650n to=662n
.meas tran pka3  max v(wwa15) from=670n to=682n
.meas tran pkb3  max v(wwb15) from=690n to=702n
.meas tran sel_peak_pct  param='100*min(min(min(min(min(min(min(min(min(min(min(pkr0,pka0),pkb0),pkr1),pka1),pkb1),pkr2),pka2),pkb2),pkr3),pka3),pkb3)/vdd'

.meas tran un0 max par('max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(top0),v(top1)),v(top2)),v(top3)),v(top4)),v(top6)),v(top7)),v(top8)),v(top9)),v(top10)),v(top11)),v(top12)),v(top13)),v(top14)),v(top15))') from=400n to=480n
.meas tran un1 max par('max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(top0),v(top1)),v(top2)),v(top3)),v(top4)),v(top5)),v(top6)),v(top7)),v(top8)),v(top9)),v(top11)),v(top12)),v(top13)),v(top14)),v(top15))') from=480n to=560n
.meas tran un2 max par('max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(top1),v(top2)),v(top3)),v(top4)),v(top5)),v(top6)),v(top7)),v(top8)),v(top9)),v(top10)),v(top11)),v(top12)),v(top13)),v(top14)),v(top15))') from=560n to=640n
.meas tran un3 max par('max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(top0),v(top1)),v(top2)),v(top3)),v(top4)),v(top5)),v(top6)),v(top7)),v(top8)),v(top9)),v(top10)),v(top11)),v(top12)),v(top13)),v(top14))') from=640n to=720n
.meas tran unsel_peak_mv  param='1000*max(max(max(un0,un1),un2),un3)'
.meas tran unsel_peak_pct param='100*max(max(max(un0,un1),un2),un3)/vdd'

.end
