* ----------------------------------------------------------------------------
* wl_driver.spice    read and write wordline drivers of one row
* ----------------------------------------------------------------------------
* The output stages use L 0.25 to keep their idle pfets from leaking (about
* 0.6 nA/um at L 0.15 and 37 C). The group enables sit on input a, next to the
* output, and the low select on input b.

.subckt wl_driver l re wa wb rwl wwa wwb wwr vdd vss

* read wordline
XRN  re   l    rwlb    vdd vss nand2 wn=1.0  wp=1.0  l=0.2
XRD  rwlb rwl          vdd vss inv   wn=1.5  wp=4.0  l=0.25  $ 21 read gates and 75 um, about 57 fF

* write wordline, phase 0
XAN  wa   l    wwab    vdd vss nand2 wn=1.0  wp=0.84 l=0.2
XAD  wwab wwa          vdd vss inv   wn=1.0  wp=3.0  l=0.25  $ 12 L 2 write gates and 75 um, about 100 fF

* write wordline, phase 1
XBN  wb   l    wwbb    vdd vss nand2 wn=1.0  wp=0.84 l=0.2
XBD  wwbb wwb          vdd vss inv   wn=1.0  wp=3.0  l=0.25  $ matches wwa

* replica write wordline, up with either write wordline
XRW  wwab wwbb wwr     vdd vss nand2 wn=0.84 wp=1.0  l=0.25  $ 3 L 2 write gates and 12 um, about 12 fF

.ends wl_driver
