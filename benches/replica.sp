* replica one after 1000 rewrites, with and without the discharge at the start of each write
.control
set num_threads=1
.endc
.include ../cells/gc3t.spice

* ----------------------------------------------------------------------------
* supply and drivers
* ----------------------------------------------------------------------------
vdd  vdd 0 pwl 0 0 50n {vdd}
vss  vss 0 0

* write wordline: 20 ns pulses every 50 ns, through a wordline-sized inverter
vwl  wls  0 pulse {vdd} 0 100n 0.2n 0.2n 20n 50n
xwl  wls  wwl vdd vss inv wn=1 wp=3 l=0.25
* replica write bitline: low for the first 3 ns of each pulse, as timing_ctrl drives it
vbl  bls  0 pulse 0 {vdd} 100n 0.2n 0.2n 3n 50n
xbl  bls  rwbl vdd vss inv wn=1 wp=2
* the same cell written with its bitline held high, as without the discharge
xbh  vss  rwblh vdd vss inv wn=1 wp=2

* ----------------------------------------------------------------------------
* replica cells, read devices off, with the load of a replica bitline
* ----------------------------------------------------------------------------
xfresh  rwbl  wwl ref  vss vss gc3t
xsteady rwblh wwl refh vss vss gc3t
cwbl  rwbl  0 20f
cwblh rwblh 0 20f
rref  ref  vdd 1meg
rrefh refh vdd 1meg

.options gmin=1e-15 trtol=1
.tran 1n 50.2u 0 5n
.save v(xfresh.store) v(xsteady.store)

* levels 5 ns after the first and the thousandth pulse
.meas tran first     find v(xfresh.store)  at=125.2n
.meas tran last      find v(xfresh.store)  at=50025.2n
.meas tran first_hi  find v(xsteady.store) at=125.2n
.meas tran last_hi   find v(xsteady.store) at=50025.2n
.meas tran replica_drift_mv      param='1000*(last-first)'
.meas tran undischarged_drift_mv param='1000*(last_hi-first)'
.end
