# ----------------------------------------------------------------------------
# restore_sdc.tcl    constraints read again after global routing
# ----------------------------------------------------------------------------

# The stock global route step redefines the clock to write its reference SDC
# and drops the waveform, so every later step would time a 50% duty cycle.
# Reading the constraints again puts the 25 ns high time back.
read_sdc $::env(EISTOR_SDC)
set_propagated_clock [all_clocks]
