* ----------------------------------------------------------------------------
* write_driver.spice    write bitline pair driver of one bit
* ----------------------------------------------------------------------------
* Every gate uses L 0.2 to keep the pfets that are off while the bitlines park
* from leaking (the pfet_01v8 at L 0.15 leaks about 0.6 nA/um at 37 C).

.subckt write_driver dp ds sel wen ph holdb wbl0 wbl1 vdd vss

XSB  sel  selb            vdd vss inv   wn=0.42 wp=0.84 l=0.2
XPB  ph   phb             vdd vss inv   wn=0.42 wp=0.84 l=0.2

* data select, port data or sensed bit
XMP  dp   sel  dpb        vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XMS  ds   selb dsb        vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XMO  dpb  dsb  data       vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XZ   data zero            vdd vss inv   wn=0.42 wp=0.84 l=0.2

* ----------------------------------------------------------------------------
* bitline drivers
* ----------------------------------------------------------------------------
* A bitline falls while wen is high, its phase is selected and the data is a
* zero, and for as long as the self-test's hold pulls holdb low. Otherwise it
* is held at vdd.

XN0  wen  phb  zero  x0   vdd vss nand3 wn=0.84 wp=0.42 l=0.2
XI0  x0   holdb y0        vdd vss nand2 wn=0.84 wp=0.84 l=0.2  $ series pair as strong as the inverter it replaced
XD0  y0   wbl0            vdd vss inv   wn=1.0  wp=2.0  l=0.2  $ 18 drains and 55 um, about 18 fF

XN1  wen  ph   zero  x1   vdd vss nand3 wn=0.84 wp=0.42 l=0.2
XI1  x1   holdb y1        vdd vss nand2 wn=0.84 wp=0.84 l=0.2
XD1  y1   wbl1            vdd vss inv   wn=1.0  wp=2.0  l=0.2  $ same as wbl0

.ends write_driver
