* ----------------------------------------------------------------------------
* wl_driver.spice    read and write wordline drivers of one row
* ----------------------------------------------------------------------------
* The output stages use L 0.25 to keep their idle pfets from leaking (about
* 0.6 nA/um at L 0.15 and 37 C). The enables sit on input a, next to the output.

.subckt wl_driver selb rwen wwen ph phb rwl wwa wwb wwr vdd vss

XSEL selb sel          vdd vss inv   wn=0.42 wp=0.84 l=0.2

* read wordline
XRN  rwen sel rwlb     vdd vss nand2 wn=1.0  wp=1.0  l=0.2
XRD  rwlb rwl          vdd vss inv   wn=1.5  wp=4.0  l=0.25  $ 21 read gates and 75 um, about 57 fF

* write wordline, phase 0
XAN  wwen sel phb wwab vdd vss nand3 wn=1.0  wp=0.84 l=0.2
XAD  wwab wwa          vdd vss inv   wn=1.0  wp=3.0  l=0.25  $ 12 L 2 write gates and 75 um, about 100 fF

* write wordline, phase 1
XBN  wwen sel ph  wwbb vdd vss nand3 wn=1.0  wp=0.84 l=0.2
XBD  wwbb wwb          vdd vss inv   wn=1.0  wp=3.0  l=0.25  $ matches wwa

* replica write wordline, either phase
XRWN wwen sel wwrb     vdd vss nand2 wn=0.42 wp=0.42 l=0.2
XRWD wwrb wwr          vdd vss inv   wn=0.42 wp=1.0  l=0.25  $ 3 L 2 write gates and 12 um, about 12 fF

.ends wl_driver
