* ----------------------------------------------------------------------------
* write_driver.spice    write bitline pair driver of one bit
* ----------------------------------------------------------------------------
* Every gate uses L 0.2 to keep the pfets that are off while the bitlines park
* from leaking (the pfet_01v8 at L 0.15 leaks about 0.6 nA/um at 37 C).

.subckt write_driver dp ds sel selb wen0 wen1 hold wbl0 wbl1 vdd vss

* port data or sensed bit, high for a zero
XM   dp   sel  ds   selb zero  vdd vss aoi22 wn=0.42 wp=0.84 l=0.2

* ----------------------------------------------------------------------------
* bitline drivers
* ----------------------------------------------------------------------------
* A bitline falls while its phase's enable is high and the data is a zero,
* and for as long as the self-test's hold is high. Otherwise it is held at
* vdd.

XD0  wen0 zero hold wbl0  vdd vss aoi21 wn=1.0 wp=1.26 l=0.2  $ 18 drains and 55 um, about 18 fF
XD1  wen1 zero hold wbl1  vdd vss aoi21 wn=1.0 wp=1.26 l=0.2  $ same as wbl0

.ends write_driver
