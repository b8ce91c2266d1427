* ----------------------------------------------------------------------------
* read_timing.spice    read wordline, strobe and port register load
* ----------------------------------------------------------------------------

.subckt read_timing go wr ownp tim rwenb pcb iso sae rd ld s1d rdone rrest vdd vss

xwrb   wr    wrb   vdd vss inv
xrgo   go    wrb   rgo   vdd vss and2
xgob   go    gob   vdd vss inv

* ------------------------------------------------------------------
* strobe from the timing replica, or from the time-out
* ------------------------------------------------------------------
* detector trip near vdd/2, set by the timing replica column's sizing
xdet   tim   det   vdd vss inv wn=0.42 wp=0.84
* The time-out ramp runs only while the wordline is up, so it stops at the
* strobe and costs no energy for the rest of the cycle.
xtout  rwenl tout  vdd vss delay_rc rl=295 cw=3
xtrig  det   tout  trig  vdd vss or2
xs1s   rgo   trig  s1set vdd vss and2
xs1    s1set gob   s1    s1b    vdd vss srlatch

* ------------------------------------------------------------------
* read wordline, up from the start to the strobe
* ------------------------------------------------------------------
xrwn1  rgo   s1b   rwenl vdd vss and2
xrwn2  rwenl rwenb vdd vss inv wn=1 wp=2  $ four read group gates and 40 um
xrd    rwenb rd    vdd vss inv

* ------------------------------------------------------------------
* isolation, then the strobe
* ------------------------------------------------------------------
xiso1  s1    isob  vdd vss inv
xiso2  isob  iso   vdd vss inv wn=0.84 wp=1.68
* sae follows iso by about 0.5 ns, so the mux and reference gates are fully
* open before the latch kicks its inputs
xsae1  iso   sae1  vdd vss inv l=0.95
xsae1b sae1  saedd vdd vss inv l=0.95
xsae2  saedd saeb  vdd vss inv wn=0.84 wp=1.68
xsae3  saeb  sae   vdd vss inv wn=2 wp=4

* ------------------------------------------------------------------
* result settled, precharge, port register load
* ------------------------------------------------------------------
xs1d   sae   s1d   vdd vss delay_gate
xs1db  s1d   s1db  vdd vss inv
xpc    rgo   s1db  pcbl  vdd vss and2
xpc2   pcbl  pcbb  vdd vss inv
xpc3   pcbb  pcb   vdd vss inv wn=1 wp=2

xld    ownp  wrb   s1d   ldn   vdd vss nand3
xld2   ldn   ldl   vdd vss inv
xld3   ldl   ldb   vdd vss inv
xld4   ldb   ld    vdd vss inv wn=1 wp=2

* bitlines back at vdd before the next cycle may start
xrdn   s1d   rdone vdd vss delay_gate
xrrst  s1    rdone rrest vdd vss nor2

.ends read_timing
