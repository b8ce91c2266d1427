.. ----------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------------

Eistor design notes
===================

Each entry is a failure met while the blocks were designed, with its cause and the fix that
went in. Figures come from schematic runs of the benches named.

1. Timing control
-----------------

1.1 Strobe stuck high from power-up
    The first cut of timing_ctrl drove sae through an odd number of inverters from iso, so sae
    was the complement of the strobe and the cycle-done chain held the control busy from power-up
    (ctrl bench, tt). Cause: one inverter too few in the sae chain. Fix: a fourth stage, so sae
    follows iso by four gate delays.

1.2 A waiting refresh repeated its read without writing back
    With a port read and a refresh edge 0.3 ns apart (ctrl bench, tt), the refresh that followed
    ran four read-only cycles before its write-back. Cause: the latch that records which request
    owns the cycle was transparent only for the few gate delays between idle and the next start,
    too short to capture the new grant, so the refresh ran as the port read it followed and was
    never cleared. Fix: a cycle starts 0.5 ns after idle, and the owner latch is transparent over
    that time.

1.3 Cleared request of the next cycle
    In the first arbitration scheme the end-of-cycle signal cleared the request of whichever grant
    was high. When a held request was granted within a gate delay of the end, the new grant was
    cleared by the old cycle's end before it ran. Fix: the request is cleared by the latched owner
    of the cycle, and a new cycle starts only from idle. This was found by working through the
    netlist before simulation.

2. Row path and port
--------------------

2.1 Idle current of the row path
    The first cut of the decoder and wordline drivers drew 54.5 nA (98 nW) at tt while idle
    (rowpath bench). Cause: pfet_01v8 at L 0.15 um leaks about 0.58 nA/um at 37 C. Fix: the row
    path's gates at L 0.2 um and the wordline output stages at L 0.25 um, widened to keep their
    edges, which gives 0.35 nA.

2.2 Edges too slow with a coarse time step
    With a 0.5 ns time step and ngspice's default truncation control the wordline rise read 15%
    long (0.256 against 0.221 ns). Fix: trtol=1 in the block benches, within 1% of a fixed 20 ps
    step at about a seventh of its CPU time.

3. Logic
--------

3.1 Self-test outputs unknown from power-up
    The logic bench found the self-test outputs unknown after power-up with test low. Cause: the
    registers were cleared only by a falling edge of test, and a pin held low from power-up gives
    no edge. Fix: the outputs are also gated by test, so they are low while test is low whatever
    the registers hold.

4. Benches
----------

4.1 Host sources referred to a node as a parameter
    The first generated whole-macro decks wrote the host's PWL levels in terms of vhost, which is a
    node, not a parameter, and ngspice refused them. Fix: the levels are written in terms of vdd.
