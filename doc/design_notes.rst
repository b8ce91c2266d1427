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

1.4 Wrong reads with coarse time steps across the strobe
    In the whole macro a zero read back as a one (short four-byte deck, tt) while the column bench
    read it correctly. The sampled amplifier inputs are small, and the latch's kickback moves them
    by about 0.8 V when sae rises. With the d_cosim logic in the circuit ngspice holds trtol at 1;
    with that override raised to 3 or 7 a single step spanned the strobe and the latch resolved on
    a wrong waveform. Fix: trtol stays at 1 in the whole-macro decks, and sae now follows iso by
    about 0.5 ns (four slow inverters) instead of two gate delays, so the mux and reference gates
    are open before the latch fires. Device bypass and reltol = 3e-3 keep the run time down and
    read every byte of the short deck correctly.

1.5 Write pulse spread over the corners
    The first write delay line (a long-channel PMOS charging a MIM capacitor) gave 19.0 ns at tt,
    11.9 ns at ff_hot and 38.2 ns at ss_cold (sign-off run of commit ba644ab), because the PMOS
    current follows process and supply. A refresh then took 48.9 ns from its edge at ss_cold.
    Fix: the write pulse, the replica discharge and the read time-out are timed by delay_rc, a
    res_high_po resistor charging a MIM plate. Its detector trips near vdd - abs(Vtp), which sits
    lower at the slow corner and higher at the fast one and so offsets part of the resistor and
    MIM spread (1.8:1 between ss_cold and ff_hot). With a 200 um resistor the ctrl bench gave
    18.2 ns at tt, 20.7 ns at ss_cold, 15.7 ns at ff_hot, 15.0 ns at sf_cold and 22.0 ns at
    fs_hot, a spread of 1.47:1 (schematic, signoff sim of the ctrl bench at each corner on the
    tree later committed as e31de98). The trip also rises with temperature, so ss at 70 C gave
    23.1 ns.

1.6 Port row lost between the capture latch and the cycle register
    In the cycle bench at tt (schematic, signoff sim on the tree later committed as f0b40bf) every
    port cycle after the second used the row of the cycle before.
    Cause: a cycle started about 0.3 ns after its grant, and the cycle registers closed before the
    newly captured row had passed the port/refresh mux. Fix: the start waits about 0.5 ns after
    the grant (a four-inverter chain), as the first cut had done.

1.7 A refresh ran twice
    In the cycle bench at tt (schematic, same tree) the first refresh of the sequence ran
    two cycles. Cause: the cycle
    started while the refresh edge pulse that set its request was still high, and the clear pulse
    at the start (0.5 ns) ended before it, so the request was set again. Fix: the clear pulse comes
    from a chain longer than the edge pulse's.

1.8 Clear pulse missing for a cycle that starts right after the last
    In the cycle bench at ss_cold and 70 C (schematic, tree later committed as 9aa692d) each
    refresh that waited behind a port write ran twice.
    Cause: the clear pulse was go AND NOT (go delayed by four inverters), and the refresh's go rose
    2.2 ns after the port cycle's go fell, while the delayed copy was still high, so no pulse came.
    Fix: a chain of NAND stages that each take go as an input, so the whole chain falls with go.

1.9 Latches settled in a wrong state with long time steps
    In the first cycle bench (2 ns step limit, device bypass, reltol 3e-3) a refresh wrote twice at
    tt. Across the single 1 ns step in which the write pulse's detector tripped, the strobe, request
    and result latches all fell together, which no circuit path allows. The same happened without
    bypass at 2 ns, at 0.5 ns with the default truncation error at sf_cold and ff_hot, and in the
    whole-macro access deck at ss_cold, whose 50 ns step limit let a refresh run twice and gave
    35.8 ns of access (signoff sim of the access bench). Fix: the cycle bench runs with trtol = 1
    and a 0.5 ns step limit, and every whole-macro deck carries a dummy PWL source whose corners
    hold the step to 0.5 ns for 45 ns after each clock and refresh edge. The access deck then gave
    13.5 ns at 0 C and 11.4 ns at 70 C at ss_cold (sign-off run of commit f3d801b, extracted
    array).

1.10 Longest cycle at ss and 70 C
    The cycle bench gave 39.5 ns (schematic, tree later committed as 9aa692d) for a refresh whose
    strobe comes from the time-out at ss_cold and 70 C: 10.9 ns of read wordline and a 23.3 ns write pulse. Fix: the write resistor from 200 to
    185 um and the time-out resistor from 85 to 75 um.

1.11 Waiting refresh written on the port write's phase
    With the lean input block and arbiter of 6.2.5 and the row groups of 6.2.4, the cycle bench at
    ff_hot and 70 C wrote the refresh of row 10, which waits behind the port write of row 2, on
    row 10's phase-1 wordline for its whole pulse (signoff sim at commit c5e9ec2, one cycle run
    wrong and 13.97 ns of stray write). A copy of the same deck that saved more nodes ran clean, and
    so did the deck with a 0.1 ns step limit (wrong_cycles 0, 0.0003 ns of stray write), so the
    phase register settled in a state that no circuit path allows, across a step of up to 0.5 ns
    in which a delay detector tripped, as in 6.2.1. Fix: the cycle bench and the cycle_energy bench
    run with a 0.1 ns step limit throughout (L4 of the design review), which doubled the CPU time
    of a cycle run at ff_hot and 70 C on a loaded machine (4.2 against about 2 CPU minutes).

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

3. Column
---------

3.1 REF could not reach three data bitlines
    The eight amplifier inputs and their reference gates put about 100 fF on REF against a 21 fF
    bare data bitline. Fix: a 23.8 fF MIM plate on every read bitline (44 fF in all at tt) and the
    REF plate trimmed to 26 fF, for a ratio of 2.98 at tt, 2.91 at ss_cold and 3.06 at ff_hot.

3.2 Zeros read as ones at ss_cold in the column bench
    A single 1 ns step spanned both iso and sae. Fix: trtol=1 in every column bench, so the strobe
    edges get their own time points.

3.3 Margins distorted by kickback
    Measured at the 50% point of sae, the sampled pair had already been pulled down about 0.6 V by
    the latch, unevenly between the two sides. Fix: the margin is read at the foot of the sae edge
    (10% of vdd).

3.4 Slow column benches
    A 0.05 ns print step limited the time step, and a separate wordline source added breakpoints
    to every read (149 s for 290 ns of column). Fix: a 1 ns print step with 20 us allowed during
    holds, and the bench's read wordline follows pcb through a delay and a NAND gate.

3.5 Up step too small
    The up step was 34 mV at tt and 22 mV at sf_cold. The switch near 2/3 VDD measured 25 kOhm at
    sf_cold, and REF's fall dragged the slow 12 kOhm ladder through Cc. Fix: about 7 kOhm segments,
    100 to 200 fF tap reservoirs, a 12 um PMOS on the up switch, a 4 um NMOS on the down switch and
    a 4 um header. Steps are 50 to 68 mV at all five corners (shift bench).

3.6 Stored zero below vss after a write
    The channel charge of the L = 2 um write device goes onto the node when the write wordline
    falls, so a zero starts near -0.3 V. It recovers through its own write device within
    microseconds. No change, and the retention droop is counted from the first read.

3.7 Offset of 50 mV from unequal input capacitance
    The first offset run (offset bench, tt, no mismatch) found no amplifier that flipped within
    48 mV of REF. A copy of the bench with a 400 mV ramp put the threshold 49 mV below REF. Cause:
    each data input carries two mux gates, the selected one and the off one of the other phase,
    while each reference input carried one gate. When sae rises, the latch pulls both isolated
    inputs down by about 0.75 V, and the smaller reference node falls further. Fix: an off dummy
    gate from REF on every reference input, and the REF plate cut from 3.45 to 2.5 um to keep the
    REF swing at the strobe (231.6 mV before, 230.5 mV after and 233.4 mV with the Cc of 3.9,
    margin bench at tt and 1.8 V). The wide copy then gave 1.9 mV. The dummies were later cut
    with the mux and reference gates to a 0.42 um PMOS (6.4), so the match holds.

3.8 Hysteresis of the result latch
    With the offset bench's common mode set to REF at the strobe (vdd - 0.23 V, from the margin
    bench at tt), the amplifier without mismatch flipped at +26.6 mV on the rising ramp and at
    -40.4 mV on the falling one, 67 mV of hysteresis (offset bench at commit 67b54dc, tt). A 30 ns
    strobe period gave the same, so the bench's sources had settled. Cause: outb and outr drove
    the gates of the NAND result latch, whose input capacitance depends on the level of the other
    input, so the stored bit loaded the two sides unequally. Fix: each latch output drives one
    inverter, and the inverters set a NOR result latch. The nominal offset at tt is then -0.82 mV
    with 0.28 mV of hysteresis. The larger memory later seen at ff_hot was a folded transfer with
    another cause (6.4).

3.9 Down step over 80 mV with the MIM plates high
    The design review's shift run at ff, 1.98 V and 70 C with the MIM plates at their high corner
    gave a down step of 81.45 mV at commit d3f24a3, and 81.55 mV with the dummies of 3.7. The step
    follows Cc over the rest of REF, and the plates move with the MIM corner while REF's junction
    and gate capacitance do not. Fix: Cc cut from 3.7 to 3.6 um, which gives 79.90 mV there and an
    up step of 44.76 mV at ss, 1.62 V and 0 C with the plates low (commit c9812d7). The high side
    keeps only 0.1 mV, so the steps are still to be centred (6.3).

3.10 Column benches slow on the extracted array
    With the extracted array (about 5,900 coupling capacitors) the margin bench took 125 s at tt
    against 25 s on the schematic. Cause: ngspice's default Sparse 1.3 solver. Fix: KLU in every
    column bench, which gave 34.6 s (signoff sim of the margin bench at tt, extracted array).

3.11 Column benches slow with the macro's own control
    The first column fixture held the timing control, row decoder, sixteen wordline drivers, eight
    write drivers and the host's standard cells beside the array and column, 3,198 MOSFETs
    against about 1,300 in the column benches of the sign-off. Its margin run took 426 s, its
    shift run 438 s and its retention run 1,034 s (ff_hot, 1.62 V, extracted array). The present
    fixture (benches/column_fixture.inc) holds only the macro's read_timing, write_timing and the
    wordline driver of row 7, driven on go and wr by the host's standard cells, with the fifteen
    other drivers and the arbiter as estimated loads, about 1,660 MOSFETs. At ff_hot, 1.62 V and
    nominal devices its margin run took 155 s against 44 s for the stand-in strobe, and its
    retention run 346 s against 108 s (signoff sim of benches/review.toml, extracted array).
    Over the 120 mismatch runs of margin and retention that is about 350 CPU minutes more, which
    CI's 120-minute limit does not hold, so margin and retention keep the stand-in in the sign-off
    and run on the fixture as fixture_margin and fixture_retention outside it (column_fixture in
    the open items). The shift bench, five runs, uses the fixture. The time points of 5.7 bring
    the fixture to about twice the stand-in's CPU (100 s against 48 s for margin, 301 s against
    141 s for retention), which still leaves about 210 CPU minutes more over those runs.

3.12 No pin sequence holds a one's write bitline low
    The write drivers park both bitlines of every bit at vdd between writes, so the worst bias
    for a stored one (its write bitline at vss for the whole hold) cannot come from the macro's
    own drivers. In the column benches each one's write bitline is driven by a bench inverter that
    falls 35 ns after the write starts, so the one is written by the write pulse and held at vss
    afterwards. The
    self-test's bitline hold will give the macro an input for this.

3.13 Ladder current measure with no time point
    With a 20 ns step limit the fixture shift bench took no time point inside the 9 ns window over
    which it averages the ladder current, and the measure failed. Fix: a 5 ns step limit.

3.14 Retention reported as a bound
    The retention bench stopped at 640 us, where no read had crossed the 40 mV trip level at
    ff_hot, so retention_us was a lower bound. Fix: reads continue to 20.48 ms, and the post script
    fails where the reads do not bracket the crossing. At ff_hot and 1.62 V the one crosses
    between 1.28 and 2.56 ms and retention_us is 2,499 us (signoff sim of the retention bench,
    nominal devices, extracted array, 110 s of CPU).

3.15 Margins on the macro's own strobe
    On the column fixture at ff_hot, 1.62 V and nominal devices the margins are 461 mV for a one
    and 218 mV for a zero, against 410 mV and 190 mV with the stand-in strobe, and retention is
    2,343 us against 2,499 us (signoff sim of fixture_margin, fixture_retention and margin,
    extracted array, commit 09f707f, before the amplifier's resize of 6.4). With the resized
    amplifier and Cc of 3.5 um, fixture_margin gives 425 mV and 230 mV and reads every bit,
    shifted reads included, and fixture_retention gives 2,198 us (signoff sim at ff_hot, 1.62 V, nominal devices, extracted array, at the
    commit that moved their measures into benches/margin_reads.inc and retention_reads.inc). The macro's strobe follows the read wordline by 3.6 ns against 2.6 ns for
    the stand-in, so the bitlines develop further, while its 14.7 ns write pulse leaves the one
    24 mV lower than the stand-in's 20 ns pulse. The stand-in is therefore the pessimistic bench
    for margin, while for retention it gives about 7% more than the fixture (2,366 us against
    2,198 us), far above the 100 us limit. The shifted reads read every bit on both.

3.16 Shift steps on the macro's own strobe
    On the fixture the shift steps are 59.5 to 70.2 mV up and 55.8 to 68.5 mV down over the five
    corners, against 50.1 to 55.1 mV and 57.9 to 66.3 mV with the stand-in strobe (signoff sim of
    shift, extracted array, commit 09f707f, before the amplifier's resize of 6.4). The up step grew most, by 15 mV at ss_cold, where the macro's strobe
    comes latest after rd rises. Both stay within 40 to 80 mV. At the review corners with the MIM
    plates low and high (6.3) the fixture gives 58.4 and 71.8 mV up and 53.5 and 73.5 mV down
    (signoff sim of benches/review.toml, commit 09f707f, extracted array). The present steps, on
    the lean control, are given in section 4 of the README.

3.17 Up step over 80 mV at the MIM-high review corner
    With the column fixture and the resized sense amplifier (6.4) the shift bench gave 61.9 to
    73.7 mV up and 61.5 to 69.4 mV down at the five corners, and 81.2 mV up and 81.4 mV down at
    the review corner mim_high (ff, 1.98 V, 70 C, MIM plates high), over the 80 mV limit there
    (signoff sim of shift, commit ca0ef38, extracted array). Cc was cut from 3.6 um to 3.5 um. The
    steps are now 59.5 to 71.3 mV up and 58.9 to 65.6 mV down at the five corners (sign-off run of
    commit acc97b7), 58.6 and 53.9 mV at mim_low, and 80.4 mV up and 76.0 mV down at mim_high
    (signoff sim of benches/review.toml at commit 5b058c5, extracted array). The down step
    followed Cc, but the up step at mim_high fell by only 0.8 mV, so it is set by the ladder's up
    path rather than by Cc.

    Fix: the segment between tap3 and tap4 was shortened from 6 to 5.6 um, which cuts the tap
    difference of the up path by about 6% and raises that of the down path by about 1%. The steps
    are then 56.6 to 68.4 mV up and 59.5 to 66.7 mV down at the five corners, 56.2 and 53.7 mV at
    mim_low, and 77.2 mV up and 76.4 mV down at mim_high (signoff sim of the shift bench at each
    corner of signoff/eistor.toml and benches/review.toml at commit 387aae0, extracted array,
    schematic periphery). With the time points of 5.7 the steps at mim_high are 74.7 mV up and
    77.9 mV down.

3.18 Margin and retention on the fixture in the sign-off
    The sign-off runs fixture_margin and fixture_retention with nominal devices at ff_hot and both
    supply ends, as own rows with the limits of the margin and retention rows, while the 60
    mismatch runs of those rows stay on the stand-in strobe. Both strobes are compared with
    nominal devices in the following table (signoff sim at ff_hot, commits 09f973d and 1f50c1a,
    whose netlists are the same, extracted array, schematic periphery, row groups of 6.2.4).

    ============  ============  ============  ============  ============
    Supply        Strobe        Margin one    Margin zero   Retention
                                (mV)          (mV)          (us)
    ============  ============  ============  ============  ============
    1.62 V        stand-in      376           203           2,366
    1.62 V        fixture       425           230           2,198
    1.98 V        stand-in      480           275           4,008
    1.98 V        fixture       592           340           3,916
    ============  ============  ============  ============  ============

    The fixture's margins are 49 and 27 mV larger at 1.62 V and 112 and 65 mV larger at 1.98 V,
    because its strobe comes later after the read wordline (3.15). Its retention is 7.1% shorter
    at 1.62 V and 2.3% shorter at 1.98 V, because its shorter write pulse leaves a lower one. The
    mismatch rows' worst figures on the stand-in (section 4 of the README) are therefore
    pessimistic for margin and about 7% optimistic for retention, which leaves the worst sample
    about 16 times the 100 us limit at 1.62 V.

4. Logic
--------

4.1 Self-test outputs unknown from power-up
    The logic bench found the self-test outputs unknown after power-up with test low. Cause: the
    registers were cleared only by a falling edge of test, and a pin held low from power-up gives
    no edge. Fix: the outputs are also gated by test, so they are low while test is low whatever
    the registers hold.

4.2 Leaky write device passed with the bitlines parked at vdd
    With every write bitline parked at vdd through the self-test's wait, the write device of a
    stored one is reverse biased, so a leaky write device discharges nothing and its cell passes
    the screen (design review, C2). Fix: the logic's wbl_low output, gated in the core by the test
    pin (nand2 with the pin, then two inverters to holdb), pulls every write bitline to vss
    through its driver for one wait of each pattern. In write_driver the inverter ahead of each
    bitline's output stage became a nand2 with holdb, with its series pair at twice the width, so
    a write's edges are nearly unchanged. The io bench at tt (signoff sim, schematic, commit e96f939) gives a wen
    to bitline delay of 0.229 ns against 0.202 ns before (commit 89c713b), a bitline fall of
    0.095 ns against 0.092 ns, 0.24 ns from holdb to a held bitline, and 0.01 mV on a held line.
    At the four crossings of section 8 the hold takes 0.18 to 0.33 ns and leaves at most 0.02 mV,
    a written zero at most 0.02 mV, and the wen to bitline delay is 0.17 to 0.33 ns (the io bench
    of make crossings, run alone).
    The macro gains 40 MOSFETs (3,586 in the flattened netlist, benches/area_estimate.py).

4.3 Self-test passed every weak cell without the vss hold
    With wbl_low tied low in a copy of the logic, the logic bench's die with six planted weak
    cells (leak_scale 100, 50 and 30, cap_scale 0.3, 0.2 and 0.4, one row each) came out with an
    all-zero fail map (Icarus, cell model at ff_hot, logic of commit 58cd404). Cause: with the bitlines at vdd a one's write
    device is reverse biased, and at the 2 ms wait a small capacitance alone does not lose enough.
    Fix: the bitlines are held at vss through the waits of the first and third rounds, from the
    falling edge of the first wait clock, one clock after the last write, because that write's
    cycle can run up to 15 ns past its falling edge. The same die then shows exactly the six rows
    (logic bench in the sign-off run of commit 5d28fe1, model).

4.4 Reset test blind to one output bit
    The reset test counted 11 of the 12 output bits, so row[3] was never checked. Cause: the
    count's vector was one bit short after the bitline hold was added. Fix: 12 bits, and the test
    clocks twice with we and d unknown before it counts.

4.5 Self-test registers unknown with test held low from time zero
    Testbenches that declared test low at time zero left the self-test's registers unknown,
    because Icarus sees no falling edge of a variable initialised to 0. The clear is level
    sensitive in silicon, so the RTL was left as it is, and the benches start test unknown and
    drop it at power-up.

4.6 Cell model slow in the logic bench
    One leakage evaluation of the cell model takes about 33 us in Icarus, and each zero, written
    at -0.34 V, relaxes through about 340 steps of 1 mV, so the 512 zeros of one self-test cost
    about 10 s. The logic bench therefore clocks the self-test at 1 MHz and the wait at 100 kHz
    (a count of 200 is a 2 ms wait), and a whole run of the bench took 49 s in the sign-off run of
    commit 5d28fe1.

4.7 Self-test that never started on transistors
    The first run of make selftest-transistors (schematic, tt, commit 683199d, 13,728 s of
    analysis) gave a fail map of 65535 where row 9 alone was expected. fail_out stood at 1.755 V
    from the start of the test, every pad read gave 1.8 V, the window meant for row 9's test write
    showed none, and the refresh edges inside the first wait were carried out. Cause: d_cosim hands the logic
    the pins' first levels without an edge, so the self-test registers stayed unknown, as in 4.5.
    With test high the outputs that it gates were unknown as well (0.9 V from the bridges), the
    sequence never left its first step and the inhibit never came on. A second fault lay in the
    deck alone. It labelled the reads and the window of row 9's write as if the test's first
    write were byte 0, while the pointer is not reset when the test starts, so rising edge k
    reaches byte k mod 32 and the first test write is byte 2. Fix: before test rises, the deck's
    host gives one port read with test low between two address_reset pulses, and the read labels
    and the write window follow the pointer. The deck of commit 3f35aef cut at 2.7 us, with its
    measures replaced by probes (signoff sim, schematic, tt), then gave the test write enable and the
    inhibit at 1.8 V at 1 us, fail_out below 1 uV, and row 9's replica wordline at 2.05 V before
    2,390 ns.

    The whole run of make selftest-transistors at commit ca33be2 (schematic, tt, wait count 2, 414
    clocks, the weak cell planted in a copy, 7,279 s of analysis and 7,388 s in all) gave a fail map
    of 512, row 9 alone, as expected. fail_out stayed below 1 uV outside the report, and row 9's bit
    of the report was 1.800 V. Row 9's replica wordline reached 2.043 V in the window of its test
    write and at most 3.9 mV after the two refresh edges, so both were dropped. Rounds 0 and 1
    (checkerboard, write bitlines held at vss and at vdd) read every cell as written, shifted down
    and shifted up. Rounds 2 and 3 (inverse pattern) read the weak cell, row 9 column 6, wrong at
    both shifts and every other cell as written. The weak cell holds a one in rounds 0 and 1, and
    its leak pulls it toward its write bitline, which sits at vdd except in the 200 ns hold, so it
    can fail only where it holds a zero.

5. Benches
----------

5.1 Host sources referred to a node as a parameter
    The first generated whole-macro decks wrote the host's PWL levels in terms of vhost, which is a
    node, not a parameter, and ngspice refused them. Fix: the levels are written in terms of vdd.

5.2 Whole-macro runs far over the CPU budget
    A four-byte deck of the whole macro (about 3,300 MOSFETs, 1.2 us) took 1,400 s of CPU. Its
    time step was held to 1 ns in idle stretches, and every timepoint costs about 0.15 to 0.2 s.
    Fix: device bypass, reltol = 3e-3 and a 5 ns step limit in idle stretches, which gave 700 s
    for the same deck. The full sine deck is still the longest run of the sign-off.

5.3 Host driving the pad in the power and energy decks
    The first energy run gave -55 pJ per read. Cause: the host's tristate drivers stayed enabled
    while we was low, so they fought the macro's pad drivers in both the idle and the busy window.
    Fix: the host releases d from 1 ns on in the power and energy decks, as it does before the
    reads of the sine and access decks.

5.4 Sine run killed for memory
    In the clean-clone run of .ci/run of commit d25838e the kernel killed the sine run at ff_hot
    for lack of memory, while two extra whole-macro runs were started by hand beside the sign-off.
    Cause: each whole-macro ngspice run holds about 3 GB, and eight of them at once exceed the
    machine's 24 GB. Fix: make check runs the sign-off with six jobs at a time.

5.5 Offset runs voided by one amplifier outside the ramp
    The first mismatch run of the offset bench (tt, 30 samples, commit c9812d7) gave no row
    figure, because in sample 30 amplifier 5 never flipped within its 48 mV ramp and the failed
    measure voided the whole run. The samples that did run gave a spread near 20 mV, far wider
    than the ramp was drawn for. Fix: the ramp covers 120 mV each side of REF in 5 mV steps, each
    direction ends in a strobe forced 400 mV beyond it, and an amplifier whose flip falls outside
    the ramp is counted in missed_events instead of failing a measure.

5.6 Sign-off run near CI's time limit
    The sign-off run of commit acc97b7 took 117.1 minutes of wall time and 697 core minutes on
    a clean clone. Its five sine runs took 3,553 to 3,736 s of CPU, against 2,942 to 3,179 s in
    the run of commit f3d801b, and its 60 retention runs 125 to 223 s, against 97 to 170 s. The
    retention deck holds no timing control, so the sense amplifier and column gates of 6.4 are
    the one change that both decks hold. Which of their devices costs the extra time steps has
    not been found. The macro's configuration runs on six cores because a
    whole-macro run holds about 3.1 GB (18.5 GB was seen with six at once). signoff takes the rows
    in order, so at most six whole-macro runs can meet, and a seventh core would hold a column or
    control run. That setting has not been run as a whole.

5.7 Time points spent after each breakpoint
    The dummy source of 1.9 had a corner every 0.5 ns. After each corner ngspice restarts the time
    step at a tenth of the corner spacing, so the 45 ns after each edge took about 515 time points
    with steps of at most 0.26 ns, where 0.5 ns was meant (first microsecond of the sine deck at tt,
    extracted array, commit 6e4b908, 4,388 time points). These windows held most of the 43,252 time
    points of a whole sine run. Fix: a corner every 1 ns in the whole-macro decks and in the column
    fixture. The same windows then take about 320 time points, with steps of at most 0.52 ns and a
    median of 0.08 ns, and the first microsecond of the sine deck takes 3,018 time points. The whole
    sine run at tt took 29,330 time points and 2,691 s of CPU, against 43,252 and 3,658 s in the
    sign-off run of commit acc97b7, and read back with no bit error. At the other four corners the
    sine runs took 2,525 to 2,685 s and read back with no error (signoff sim at commit 8980486). The
    longer steps take more Newton iterations each, so the CPU time falls by less than the count of
    time points. The access bench at ss_cold gave 13.86 ns at 0 C and 11.61 ns at 70 C, the powerup
    bench at tt read byte 1 back with no error, and the shift bench on the fixture moved by at most
    1.8 mV at the five corners and 2.5 mV at the review corners (signoff sim, extracted array). On
    the fixture, margin at ff_hot and 1.62 V (nominal devices) took 1,951 time points and 100 s
    against 48 s with the stand-in strobe, and gave 426 / 230 mV against 425 / 230 mV with the old
    corners. Retention there took 6,536 time points and 301 s against 141 s, and gave 2,198 us as
    before.

    The sign-off run of commit 96cf7f1 on a clean clone took 98.0 minutes of wall time and
    586 core minutes, against 117.1 minutes and 697 core minutes for commit acc97b7 (5.6). Its
    five sine runs took 2,565 to 2,718 s. The shift steps came to 56.4 to 68.2 mV up and 59.4 to
    66.4 mV down with the ladder trim of 3.17 and the control before the lean rework of 6.2.4 and
    6.2.5, power to 5.05 uW against 5.03 uW and read energy
    to 6.91 pJ against 6.93 pJ, and every other row gave the figure of that run. The budget of
    300 core minutes is still far off, because each time point of a whole-macro run costs about
    90 ms of CPU (2,691 s for 29,330 time points, signoff sim of the sine at tt).

5.8 Sign-off runs slower on a loaded host
    With the model bench, the logic's flow and two more planted faults added, the sign-off was
    started with the macro's configuration on all eight cores, so that the array's two cores
    would not stand idle after its first minutes (clean clone of commit e14e5d2). signoff starts
    the runs in the order of the rows, so the five sine runs shared the machine with three
    retention runs. The eleven retention runs that were read took 204 to 250 s each (225 s on
    average), against 108 to 175 s (136 s on average) for the 60 runs of the sign-off run of
    commit 96cf7f1 with six runs at once. That run was stopped after 34 minutes and started
    again on six cores (commit 59cb4a8), where the first two retention runs took 250 and 335 s.

    The machine, a virtual one, showed 20 to 23% of its processor time stolen with six runs at
    once. A CPU-bound Python loop took 4.41 s alone, 6.27 s with six copies at once and 8.33 s
    with eight, so the machine gave about 4.2 processors' work in both cases, and the slower
    runs of that day came from the host, not from the count of runs. The macro's configuration
    therefore takes every core again (JOBS in the Makefile). The sign-off's length follows the
    host's load, which the project cannot set.

    The sign-off run of commit 5d28fe1 on a clean clone, on eight cores, took 7,543 s of wall
    time (125.7 minutes) and 951 core minutes, over CI's limit of 120 minutes. Its five sine
    runs took 3,795 to 4,037 s and its 60 retention runs 166 to 254 s, against 2,565 to 2,718 s
    and 108 to 175 s in the run of commit 96cf7f1, and the macro's three faults took 442 s after
    its rows. The benches added with the model, the self-test and the flow (model, its fault,
    flow, logic and its fault) cost about 25 minutes of single-run CPU time, so most of the
    growth came from the slower host. Every row met in the run of commit 96cf7f1 was met again,
    power gave 5.07 uW against 5.05 uW, and the three faults of the macro's configuration and
    the array's layout fault were caught.

5.9 Set-up time of the whole-macro runs
    Each whole-macro run spends about 270 s of CPU in ngspice's subcircuit and parameter
    expansion before its first time point (the self-test deck cut to 1 ns, schematic, tt, run
    alone with ngspice on the deck that signoff wrote), against 19 s for a retention run
    (ff_hot, 1.62 V). The kit's fet subcircuits carry their binned model cards, and the expansion
    grows faster than the device count: 1,000 nfet_01v8 instances took 8.9 s and 2,000 took 48 s
    in a flat deck. Setting ng_nomodcheck changed the macro's expansion by less than the spread
    between two runs. Every device taken out of the macro therefore saves set-up time in each of
    the eleven whole-macro runs of the sign-off as well as time in each step. The offset bench
    now uses KLU, which gave the same 10,629 time points and the same figures as the default
    solver in 23.2 s of analysis against 26.2 s (tt, sample 1, and the same figures in samples 2
    to 4, signoff sim).

5.10 Retention runs ended at the crossing
    A retention run that ended after the first read under the trip would save about a third of
    its time steps, because the crossing lies near 2 ms and the holds run to 20.48 ms. With the
    reads measured in a control loop that paused the run after each read and resumed it, the
    reads after the first pause gave other bitline levels (ff_hot, 1.62 V, sample 1, signoff
    sim). With pauses only halfway through the holds from 1.28 ms on, reads 1 to 8 matched the
    uninterrupted run, but read 9 gave a zero's margin of 78.5 mV against 200.0 mV and a
    retention of 2,153 us against 2,099 us, with the storage node 0.05 mV apart. A resumed run
    takes other time steps, and the read's bitline levels follow them more than the stored
    level does. The bench therefore still runs every hold to its end. How far the read levels
    move with the step has not been measured.

6. Open misses
--------------

6.1 Readback at ss_cold
    The first cut's sine run at ss_cold (sign-off run of commit ba644ab) read five zero bits as
    ones, in bytes 10 and 22. Cause: a port write took about 71 ns at ss_cold and the request
    latch merged the next edge into the running cycle (V1 of the design review). With the reworked
    timing control the sine run reads back exactly at all five corners, ss_cold included (sign-off
    run of commit f3d801b, extracted array).

6.2 Supply power at tt
    The power bench gives 4.77 uW at tt against the 4 uW limit (signoff sim of the power bench at
    commit 4779933, extracted array, sinusoid preset by .ic). The same deck gave 5.15 uW before
    the timing control was cut, and 4.96 uW with the sinusoid written through the port (sign-off
    run of commit f3d801b). The power is the idle current (93.5 nA, about 0.17 uW) and 32 refresh
    phases in the 50 us window, so the limit allows about 6.0 pJ per refresh phase, and the
    macro spent about 7.8 pJ before the cut. The first cut's power bench gave 4.28 uW with an
    empty array.

    The energy of each leaf block of the timing control and of the row path in one refresh phase
    is given in the following table, before the cut (commit 0d6fefb) and after each of three
    attempts. Each column is one run of the cycle_energy bench (the cycle bench with each leaf
    block of the timing control on its own supply, signoff sim of benches/review.toml at tt,
    schematic, 37 C, 1.8 V, windows of 47 ns from each edge, the array's estimated wordline loads).
    The last line is the power bench at the same commit, except in the first column, whose 5.15 uW
    comes from commit 230f1c9. Its cells are those of 0d6fefb, and its deck differs only in
    timing-replica presets that ngspice ignored.

    ==================  ===========  ===========  ===========  ===========
    Block               0d6fefb      b992ee2      77d39ce      4779933
    ==================  ===========  ===========  ===========  ===========
    ctrl_input          0.38 pJ      0.37 pJ      0.36 pJ      0.33 pJ
    arbiter             1.37 pJ      1.37 pJ      1.33 pJ      1.24 pJ
    read_timing         1.37 pJ      1.25 pJ      1.26 pJ      1.23 pJ
    write_timing        1.65 pJ      1.38 pJ      1.34 pJ      1.38 pJ
    timing control      4.77 pJ      4.37 pJ      4.29 pJ      4.17 pJ
    row path            0.52 pJ      0.51 pJ      0.49 pJ      0.50 pJ
    power bench         5.15 uW      4.88 uW      4.84 uW      4.77 uW
    ==================  ===========  ===========  ===========  ===========

    The energy of each block in one cycle of each kind at commit 4779933 is given in the
    following table (the same run of cycle_energy).

    ==================  ===============  ============  ===========
    Block               Refresh phase    Port write    Port read
    ==================  ===============  ============  ===========
    ctrl_input          0.33 pJ          0.52 pJ       0.52 pJ
    arbiter             1.24 pJ          1.36 pJ       1.31 pJ
    read_timing         1.23 pJ          0.03 pJ       1.42 pJ
    write_timing        1.38 pJ          1.46 pJ       0.13 pJ
    row path            0.50 pJ          0.58 pJ       0.53 pJ
    ==================  ===============  ============  ===========

    Attempt 1 (commit b992ee2) cut the delay elements and the output buffers. A standalone run
    of delay_rc at the five corners showed that the res_high_po's own capacitance, about 0.11 fF
    per um, already carries much of the ramp, so a small plate on a long resistor gives the same
    delay for less charge. The write pulse moved from a 7 um plate on 185 um to a 3 um plate on
    600 um, the time-out from 7 um on 75 um to 3 um on 295 um, and the replica discharge from 4 um
    on 30 um to 2 um on 75 um. Each delay stayed within 0.5 ns of the old one at every corner,
    and the energy of a write pulse fell from 0.38 to 0.25 pJ. Both stages of the buffers of
    rwen, pcb, ld, wen, rwbl and sel were halved, and the last stage of wwen's went from 2 to
    1.5 um. read_timing fell by 0.12 pJ and write_timing by 0.27 pJ per refresh phase.

    Attempt 2 (commit 77d39ce) replaced the four-stage delays of the arbiter (idle to start and
    grant to start) and of the strobe (iso to sae) with two inverters at L 0.95 um, and the
    clear chain's eight stages at L 0.5 um with four at L 0.8 um. Standalone, two long stages
    give the delay of four short ones for 60% of the charge, but their larger input moved part of
    the saving into the gates that drive them, and the arbiter fell by only 0.04 pJ. The cycle
    bench at ss_cold gave 39.35 ns at 70 C, 0.75 ns longer than before. In the standalone run
    the small plate's write pulse is 0.33 ns longer at ss_cold, which accounts for part of it
    (ctrl bench, write pulse 13.80 to 20.23 ns over the corners).

    Attempt 3 (commit 4779933) built the clear chain from narrow devices (0.42 um each, L 0.9 um)
    with an inverter as its first stage, made the refresh edge delay of ctrl_input two narrow
    inverters at L 1.5 um in place of a four-stage chain at L 1 um, and trimmed the write resistor
    from 600 to 580 um to win back the slow corner's cycle. The timing figures of this commit are
    given in 6.2.1.

    Nearly all that is left in the output buffers is load. A copy of the cycle_energy deck with
    the buffers, delay elements and chains on their own supplies gave 1.44 pJ for the buffers of
    read_timing and write_timing at commit 77d39ce, and the gate areas of their loads account for
    about 1.39 pJ of it. rwen and wwen reach the gates of all 16 wordline drivers (about 64 fF and
    131 fF), and pcb, sae, iso, wen and rwbl reach the column. ph and phb, which change with each
    refresh phase, take 0.28 pJ of the arbiter. The largest cut still open is an enable that
    reaches only the selected rows' drivers, which would save about 0.45 pJ per phase by the same
    estimate, in the row path. The control alone cannot close the gap of about 1.8 pJ per phase.
    The .ic deck adds to it, because the timing replica starts empty and the first refresh phase
    of each row strobes on the time-out.

    The sign-off run of commit acc97b7, which adds the sense amplifier of 6.4 to the control of
    attempt 3, gives 5.03 uW, and 94.7 nA of idle current in the energy bench. The sign-off run
    of commit 96cf7f1, with the time points of 5.7, gives 5.05 uW and 93.1 nA.

6.2.1 Timing of the cut control
    The timing of commit 4779933 is given in the following table (signoff sim of the ctrl bench at
    each corner, schematic).

    ============  ============  ============  ============  ============  ============
    Corner        Write pulse   Replica low   Read strobe   Refresh       Collision
                  (ns)          (ns)          (ns)          (ns)          gap (ns)
    ============  ============  ============  ============  ============  ============
    tt            16.17         2.50          4.11          21.43         5.01
    ss_cold       18.71         3.41          6.95          27.37         7.38
    ff_hot        13.90         2.17          3.06          17.84         3.85
    sf_cold       13.25         2.71          5.77          20.48         6.59
    fs_hot        19.41         2.97          5.58          26.41         6.14
    ============  ============  ============  ============  ============  ============

    The write pulse spans 13.25 to 19.41 ns, 1.47:1, against 13.95 to 20.36 ns before. The
    arbitration, arbitration_order and refresh_address_latched rows hold at the five corners. The
    access bench gave 13.77 ns at 0 C and 11.43 ns at 70 C at ss_cold (signoff sim, extracted
    array), against 13.5 and 11.4 ns before.

    The cycle bench at commit 4779933 is given in the following table (signoff sim of the cycle
    bench at each corner and temperature, schematic). No cycle was lost or ran twice.

    ============  ================  ================  ================
    Corner        Temperature (C)   Longest cycle     Stray write
                                    (ns)              (ns)
    ============  ================  ================  ================
    tt            0                 26.71             0.000
    tt            70                30.34             0.001
    ss_cold       0                 34.97             0.001
    ss_cold       70                38.24             0.000
    ff_hot        0                 21.00             0.000
    ff_hot        70                24.00             0.310
    sf_cold       0                 26.20             0.001
    sf_cold       70                28.59             0.000
    fs_hot        0                 30.56             0.001
    fs_hot        70                34.36             0.001
    ============  ================  ================  ================

    The stray write at ff_hot and 70 C is the time step of 1.9. Across the single 0.48 ns step
    in which the write pulse's detector tripped, at the end of a port write on row 2, the cycle
    registers moved to row 10 and phase 0 while idle was low, which no circuit path allows. Both
    of row 10's write wordlines then rose to about 1.5 V for 0.7 ns. The same deck without device
    bypass, with reltol 1e-3 and a 0.1 ns step limit gave 0.00004 ns of stray write and a longest
    cycle of 23.96 ns. The row holds with the bench's own settings, but its margin there is
    numerical.

6.2.2 Plan of the lean control
    The three attempts of 6.2 trimmed delays and buffers and kept the structure, so the control
    still spends 4.17 pJ a refresh phase against the 2.4 pJ of the Eistor architecture, section 4,
    and holds 928 of the macro's 3,546 MOSFETs. The lean control takes all three means of that
    section. rwen and wwen reach only the four wordline drivers of the selected row group, the
    wordline and write drivers get one write enable for each phase, so ph reaches the column mux
    alone, and the edge pulses, request latches, mutual exclusion and start chain use as few
    stages as their hazards allow. The function, the two-stage requests of section 3 and the pin
    timing of section 1 stay as they are.

    Every latch of the control becomes a pass-gate latch of 8 MOSFETs (input gate, two inverters,
    feedback gate) whose enable and its complement are shared by all latches on it, in place of
    the 18-MOSFET NAND latch. The row and phase latches take the logic's outputs straight from the
    pin bridges, and ra is latched straight from its pins, so only SRAM_clock, refresh, we and
    test keep receivers. Delays that only order two events become two inverters. The three
    res_high_po delays (write pulse, replica discharge, read time-out) stay, because their spread
    over the corners sets the cycle budget.

    The stages from each edge are listed in the following table. Gate names are those of the
    netlists, and a latch counts as one stage.

    ===========  ==========================================================================
    Path         Stages
    ===========  ==========================================================================
    port edge    two receivers, NAND of ck and ck delayed by three inverters (about 1 ns),
                 two buffers to cap and capb; cap sets the port request and closes the
                 port latches (we or test write, row, phase)
    refresh      two receivers, AOI22 of rf, rfb and their copies delayed by two long
    edge         inverters (a pulse on both edges), two buffers to pref and prefb; pref
                 closes the ra and phase latches and, with the inhibit off, sets the
                 refresh request
    grant        NAND mutex with its filter, one inverter to each grant, NAND to gany
    start        NAND of gany and idle, its copy delayed by two long inverters, NOR of the
                 two to start (about 0.5 ns after the later of grant and idle), NOR latch
                 to go; idle is a NAND3 of read at rest, write at rest and not go, with
                 one inverter
    registers    pass-gate mux of port and refresh latches by the grant, cycle latch open
                 while idle: a3..a0 and their complements, ph and its complement, wr
    clear        NAND of go and go delayed by two long inverters, gated by the owner into
                 the port or the refresh request, about 1.5 ns, falling with go
    read         NOR of not go and wr to rgo, NAND with not s1 to rwenb, one inverter to
                 rwen; in the row decoder a NAND of rwen and the row group, one inverter,
                 and in the selected row's driver a NAND with its low address and the
                 output inverter to rwl
    strobe       detector inverter on tim, NOR with the time-out, NOR with not rgo, NOR
                 latch to s1; two inverters to iso; two long inverters and one buffer to
                 sae (about 0.5 ns after iso)
    result       two inverters and a NAND after sae to s1d; pcb from a NAND of rgo and not
                 s1d, ld from a NAND3 of the owner, not wr and s1d; rdone two inverters
                 after s1d
    write        one complex gate of go, wr, the owner and s1d to w; delay_rc to t20 and
                 t3; NAND of w and not t20, then a NOR with ph or its complement to wwen0
                 and wwen1; the same with t20 delayed by two inverters to wen0 and wen1;
                 NAND of w and not t3 to rwbl; wdone two inverters after t20 delayed
    end          AOI21 of rdone with the owner and wdone, one inverter to done, which
                 resets go
    ===========  ==========================================================================

    The row decoder predecodes a1 a0 into four low selects and a3 a2 into four row groups, and
    gates rwen, wwen0 and wwen1 with each group, so an enable swings the inputs of four drivers
    instead of sixteen. A row's driver is a NAND and an inverter for each of its read and two
    write wordlines, and its replica write wordline is the NAND of the two write wordlines'
    inverted drives, so it pulses on a write of either phase. Each write driver selects port or
    sensed data with one AOI22 and drives each of its bitlines with an AOI21 of its phase's enable,
    the zero and the self-test hold. data_io takes the complements of cap, ld, test and the test
    data from the control instead of making its own.

    The energy and device budget of each leaf block is given in the following table, at tt,
    1.8 V and 37 C, for one refresh phase of the cycle_energy bench. The device counts are those
    of the flattened netlist.

    ================  ==============  ==============  ===========  ===========
    Block             Energy now      Energy budget   MOSFETs now  MOSFETs budget
    ================  ==============  ==============  ===========  ===========
    ctrl_input        0.33 pJ         0.20 pJ         344          140
    arbiter           1.24 pJ         0.55 pJ         368          180
    read_timing       1.23 pJ         0.85 pJ         114          75
    write_timing      1.38 pJ         0.80 pJ         102          55
    timing control    4.17 pJ         2.40 pJ         928          450
    row path          0.50 pJ         0.50 pJ         600          460
    write drivers     (column)        (column)        336          160
    data_io           (port)          (port)          368          280
    ================  ==============  ==============  ===========  ===========

    The cycle budget of section 4 holds unchanged. Each cycle must end within 40 ns at ss_cold at
    0 and 70 C (38.24 ns today for a refresh that times out at 70 C), and the lean paths have
    fewer stages from each edge to the wordline, so no step may grow. The start keeps its 0.5 ns
    after the later of the grant and idle, so the granted row and phase have passed the mux before
    the cycle latches close (1.6), and the clear pulse keeps its 1.5 ns, longer than either edge
    pulse (1.7), and falls with go (1.8). The inhibit latch stays transparent only while sae is
    low.

    The power bench then presets all 32 timing replica nodes as the reference replicas are (L5 of
    the design review), and the power budget is 0.17 uW of idle current and 32 phases of 5.4 pJ
    in 50 us, 3.63 uW in all.

6.2.3 Timing replicas preset in the power bench
    The power bench presets the storage nodes of the data cells and reference replicas by .ic, but
    the 32 timing replica nodes carry no label in the drawn array, so they started empty and every
    row's phase-0 refresh, half of the bench's phases, strobed on the time-out (L5 of the design
    review). The extraction names those nets by position (net_58_38_Y and net_61_78_Y, with Y the
    row's storage y in um), and the power and energy decks now preset them to a written one by
    those names. ngspice drops an .ic on a node that does not exist without a word, so each deck
    measures every one of the 32 nodes 2 ns after the start and its figure depends on that
    measure, and a renamed net fails the row instead of leaving the replica empty. With the
    control of commit 4779933 and the sense amplifier of 6.4, the power bench gave 4.75 uW
    against 5.07 uW in the sign-off run of commit 96f790b (signoff sim at commit 43c1c25, tt),
    with every timing node at 0.999 V after 2 ns.

6.2.4 Row groups and one write enable for each phase
    The fourth attempt at the power takes the first two means of the Eistor architecture,
    section 4, in the row path and the write path. The row decoder keeps its 2+2 predecode and
    gates rwen and the two write enables with each row group, so an enable swings the inputs of
    four wordline drivers instead of sixteen. The timing control drives the enables active low
    (rwenb, wwenb0, wwenb1), and each group gate is a NOR of the enable and the group's active-low
    predecode, so the gated paths have as many stages from go to the wordline as before. A
    driver is a NAND and an inverter for each wordline, with the low select on the NAND's other
    input, and its replica write wordline is the NAND of its two write wordlines' inverted drives.
    write_timing makes one bitline enable for each phase (wen0, wen1) and the select's
    complement, and each write driver is an AOI22 that selects port or sensed data and one AOI21
    for each bitline, of its phase's enable, the zero and the self-test's hold. ph reaches only
    the column mux and four gates of write_timing. The bitline enables end after t20 delayed by
    delay_gate and five more stages, against six stages from t20 to the wordline's fall (P4 of
    the design review).

    The row path fell from 600 to 448 MOSFETs and the write drivers from 336 to 160, and the
    timing control grew from 928 to 936. The energy of each block in one refresh phase, from the
    cycle_energy bench at tt (signoff sim of benches/review.toml, schematic), is given in the
    following table beside that of commit 4779933 (6.2). The group gates belong to the row path,
    so part of the enables' charge moved into it from the control.

    ==================  ===========  ===========  ===========
    Block               4779933      739a721      09f973d
    ==================  ===========  ===========  ===========
    ctrl_input          0.33 pJ      0.33 pJ      0.35 pJ
    arbiter             1.24 pJ      1.10 pJ      1.14 pJ
    read_timing         1.23 pJ      1.18 pJ      1.16 pJ
    write_timing        1.38 pJ      1.22 pJ      1.20 pJ
    timing control      4.17 pJ      3.84 pJ      3.84 pJ
    row path            0.50 pJ      0.62 pJ      0.61 pJ
    ==================  ===========  ===========  ===========

    Commit 09f973d narrows the group gates. ctrl_input and the arbiter did not change between the
    three columns, so their spread of about 0.03 pJ is what the fixed 47 ns window takes of edges
    that moved with the row path's timing. The power bench gave 4.38 uW at commit 739a721 with the
    timing replicas preset (signoff sim, tt), against 4.75 uW before the change, because the
    phase line no longer swings the write drivers' gates and the wordline drivers' enables. The
    read and write wordlines alone take about 0.43 pJ of the row path's 0.61 pJ in the bench.

    The timing of commit 739a721 is given in the following table (signoff sim of the ctrl bench
    and the cycle bench, schematic). The arbitration rows and refresh_address_latched hold at the
    five corners, and no cycle was lost, ran twice or wrote outside its own row and phase.

    ============  ============  ============  ============  ============
    Corner        Collision     Order         Longest       Longest
                  gap (ns)      (ns)          cycle 0 C     cycle 70 C
    ============  ============  ============  ============  ============
    tt            4.95          6.41          not run       not run
    ss_cold       7.27          10.32         34.99         38.39
    ff_hot        3.79          4.80          21.01         23.90
    sf_cold       6.44          8.82          not run       not run
    fs_hot        6.12          8.42          not run       not run
    ============  ============  ============  ============  ============

    With the narrower group gates of commit 09f973d the longest cycle at ss_cold and 70 C is 38.29
    ns (signoff sim of the cycle bench), and the cycle_energy bench at tt gives 28.53 ns. The shift
    bench on the column fixture gave steps of 61.5 mV up and 61.8 mV down at tt, and the fixture's
    margin bench 425 mV for a one and 230 mV for a zero at ff_hot and 1.62 V, against 426 and 230 mV
    before (signoff sim at commit 09f973d).

6.2.5 Lean input block and arbiter
    The fifth attempt rebuilt ctrl_input and the arbiter with their ports unchanged. Every latch
    is a pass-gate latch (pass_latch, 8 MOSFETs) whose enable pair is shared: cap and capb for the
    port latches, pref and prefb for the refresh latches, idle and its complement for the cycle
    registers and the owner. In ctrl_input only SRAM_clock, refresh, we and test keep a
    receiver. The port pulse is a NOR of the inverted clock and its copy through one long, narrow
    stage (about 1.0 ns at tt, 1.75 ns at ss_cold and 0.73 ns at ff_hot), and the refresh pulse on
    either edge comes from two transmission gates, steered by the pin and its complement, that
    pass a delayed copy to prefb. The self-test lines pass through a transmission gate while test
    is high and are held at vss by an nfet while it is low. In the arbiter the requests are
    cross-coupled AOI21 and NOR gates, with the owner's clear and the inhibit inside the latch
    gates, the mutex keeps its filter, the start is an AOI22 of the grants and idle with a delayed
    copy through two inverters at L 0.7 (0.57 ns at tt), and the clear is two skewed stages from
    go and a NOR with its complement (1.43 ns at tt), so it falls with go (1.8). The cycle
    registers are transmission-gate muxes by the grant into pass-gate latches, and done is an
    AOI21 and an inverter. The plan's owner bit (P1) and rest signals (P2) stay as the latched
    ownp and today's rrest and wrest.

    ctrl_input fell from 344 to 139 MOSFETs and the arbiter from 368 to 179, so the timing
    control has 542 (read_timing 112, write_timing 112), over the budget of 450 because the two
    timing blocks were not rebuilt. The energy of each block in one refresh phase is given in the
    following table (cycle_energy bench at tt, signoff sim of benches/review.toml, schematic, with
    the 0.1 ns step of 1.11), beside the columns of 6.2.4.

    ==================  ===========  ===========  ===========
    Block               4779933      09f973d      704e1b0
    ==================  ===========  ===========  ===========
    ctrl_input          0.33 pJ      0.35 pJ      0.16 pJ
    arbiter             1.24 pJ      1.14 pJ      0.57 pJ
    read_timing         1.23 pJ      1.16 pJ      1.16 pJ
    write_timing        1.38 pJ      1.20 pJ      1.19 pJ
    timing control      4.17 pJ      3.84 pJ      3.08 pJ
    row path            0.50 pJ      0.61 pJ      0.61 pJ
    ==================  ===========  ===========  ===========

    The control's 3.08 pJ misses its budget of 2.4 pJ. Most of what is left drives the column's
    control nets (sae, iso, pcb, wen0, wen1 and rwbl) and the write delay, as L1 of the design
    review foresaw, and read_timing and write_timing are the next blocks to rebuild. The power
    bench gave 3.82 uW at tt, within the 4 uW limit (signoff sim at commit c5e9ec2, extracted
    array, timing replicas preset), against 4.38 uW with the old input block and arbiter, so the power row has left the list of
    open items.

    Three design failures were met on the way. The first refresh pulse peaked at 1.19 V at tt,
    because the mux drove pref itself from a long stage that had to charge every latch enable, so
    the mux now drives prefb and a short stage ends the pulse. The start first came 0.86 ns after
    the later of grant and idle with the old chains' L 0.95, and with two narrow inverters at
    L 0.6 (0.49 ns) the cycle bench wrote 0.074 ns on row 9's other phase at ff_hot and 70 C, so
    the delay is two inverters at L 0.7. The wide column drivers of ctrl_input leaked most of its
    idle current through their off pfets, and at L 0.2 its static current fell from 9.5 to
    6.5 nA at tt and from 515 to 312 nA at ff_hot (a deck of the block alone).

    The timing of commit 704e1b0 is given in the following table (signoff sim of the ctrl bench
    and of the cycle bench with its 0.1 ns step, schematic). No cycle was lost, ran twice or
    wrote more than 0.0015 ns outside its own row and phase, and no read wordline rose outside its
    cycle for more than 0.0002 ns.

    ============  ============  ============  ============  ============
    Corner        Collision     Order         Longest       Longest
                  gap (ns)      (ns)          cycle 0 C     cycle 70 C
    ============  ============  ============  ============  ============
    tt            4.53          5.98          26.50         30.15
    ss_cold       6.70          9.71          34.58         38.03
    ff_hot        3.45          4.45          20.82         23.87
    sf_cold       5.88          8.24          25.82         28.34
    fs_hot        5.68          7.97          30.33         34.21
    ============  ============  ============  ============  ============

    The access bench gave 13.35 ns at 0 C and 11.02 ns at 70 C at ss_cold (signoff sim at commit
    c5e9ec2, extracted array), against 13.9 and 11.7 ns before, and the powerup bench read byte 1
    back at ss_cold.

6.3 Shift steps at the MIM corners
    With Cc at 3.6 um the down step is 79.90 mV at ff, 1.98 V and 70 C with the MIM plates high,
    against the 80 mV limit, and the up step is 44.76 mV at ss, 1.62 V and 0 C with them low (3.9).
    The down step is the larger at both, so the two steps are to be balanced in the ladder before
    Cc is trimmed again.

6.4 Sense amplifier offset
    The offset bench gave a sigma of 16.84 mV at tt and 15.56 mV at ss_cold for amplifier 0 (30
    samples each, commit 9df7923), against the 8 mV budget behind the 40 mV trip level of the
    retention row, and no figure at ff_hot, where 23 of 30 samples flipped only at a forced strobe
    (sign-off run of commit f3d801b). Every amplifier's falling threshold there lay 75 to 207 mV
    above its rising one, also without mismatch, as if each decision favoured the opposite of the
    one before.

    The ff_hot case is a folded transfer, not a memory. A copy of the bench that saves every
    strobe's decision (signoff sim at ff_hot without mismatch, commit 0d6fefb) gives the same
    decision on the up and the down ramp at each input within one 5 mV step. The amplifier read a
    zero for data 11 to 83 mV below REF and a one for data 29 to 99 mV above it, and was right only
    beyond about 100 mV and in two narrow bands near REF. The bench took the first flip after each
    forced strobe as the threshold, so the fold showed as a rising threshold below REF and a
    falling one above it. The suspects of the earlier note are ruled out by the same run. Before
    strobes that follow opposite decisions, xb, xr, outb and outr agree within 0.1 mV and the tail
    within 2 mV, and only the result latch's own nodes differ, so no charge is left in the
    amplifier. A 100 mV shift on a buffer input moved the offset by less than one bench step
    (below), and the first cut's NAND latch showed the same memory. The bench's sequence is not
    the cause, because both ramps fold alike.

    The cause is the tail device (1 um by 0.15 um). At ff_hot it pulled xb and xr to ground within
    0.3 ns of sae's rise, before outb and outr parted, so the input pair dropped out of
    saturation while the latch still had to decide. The isolated inputs, whose capacitance is
    mostly the input pair's own gate, fell by 0.8 V with the tail, and their difference collapsed
    and reversed (from +53 mV to -8 mV in 0.3 ns for data 75 mV above REF). The latch then
    resolved on that reversed difference and its own imbalance. The runs that separated the cause
    were made without mismatch on copies of the bench and are given in the following table.

    ==========================================  ===========================================
    Variant                                     Transfer at ff_hot
    ==========================================  ===========================================
    first cut                                   folded within about 100 mV of REF
    20 fF on every isolated input               monotonic, threshold +3 mV
    10 fF on every isolated input               folded from -15 to +20 mV
    5 fF on every isolated input                folded
    3 fF from sae to every isolated input       folded
    mux and REF gates closing 1 ns later        folded
    cross-coupled neutralizing devices          folded
    strobe switches in the drains, no tail      folded, and inverted at ss_cold
    tail 0.42 um by 0.5 um                      monotonic, threshold +6 mV
    tail 0.42 um by 1.0 um                      monotonic, threshold +11 mV
    ==========================================  ===========================================

    Input capacitance alone would have needed about 20 fF on each of the 16 isolated inputs, 160
    fF more on REF, so the tail was cut to 0.42 um by 0.5 um instead. The 1.0 um length gave
    outputs 90% apart at most 1.6 ns after sae at ss_cold, against 1.2 ns for 0.5 um and 0.6 ns
    for the first cut. The offset bench now counts an amplifier whose decision turns back within
    a ramp in folded_events and prints no offset for it. On the first cut at ff_hot it counts all
    eight.

    The offset was then sized from its sensitivities, found by a source in series with one gate
    at tt without mismatch (20 or 100 mV, offset bench). The bench resolves an offset in 2.5 mV
    steps, so a share is known to about 0.06 from a 20 mV source and 0.013 from a 100 mV one. The kit draws a threshold mismatch only,
    of 3.356 mV um / sqrt(WL) for the NMOS, multiplied by a geometry factor (2.57 at 0.84 um by
    0.15 um, 1.41 at 1.26 um by 0.5 um), and 5.856 mV um / sqrt(WL) for the PMOS. The shares are
    given in the following table.

    ==========================================  ===========  ==================================
    Device                                      mV per mV    Note
    ==========================================  ===========  ==================================
    input pair                                  1.0
    latch NMOS pair                             0.25         24 mV per device at first size
    latch PMOS pair                             0.05
    outb and outr reset                         0.025
    xb and xr reset, buffers, mux gate          under 0.013
    pass NOR, shared by the eight amplifiers    0.049        55 mV per device at first size
    pass and even inverters                     0.025
    bench's strobe chain, iso to sae            0.042
    ==========================================  ===========  ==================================

    The first cut's latch NMOS thus gave about 8.6 mV beside the input pair's 6.1 mV. The mean of
    the eight amplifiers in one sample spread by a sigma of 5.3 to 5.8 mV in attempts 2 and 3,
    against the 2.3 to 3.0 mV that independent amplifiers would give. That shared part follows the timing from iso
    to sae. As the gates close, REF takes the injection of eight gates and rises by 41 mV, while
    a data plate takes one and rises by 14 mV (tt, without mismatch, attempt 2 below), and the
    isolated inputs follow their plates until the gates are off. Cutting the PMOS of the mux,
    reference and dummy gates from 0.84 to 0.42 um halved that shared part.

    The attempts are listed in the following table. Each figure is the sigma of amplifier 0's
    offset in mV, with the sigma over all eight amplifiers in parentheses and the number of
    samples after it, from signoff sim of the offset bench on the schematic. A commit marked +
    carries the change uncommitted.

    ===  ==========================================  =========  =================  =================  =================
    No.  Change                                      Commit     tt                 ss_cold            ff_hot
    ===  ==========================================  =========  =================  =================  =================
    0    first cut                                   9df7923    16.84 (18.12), 30  15.56 (13.83), 30  folded
    1    tail 0.42 um by 0.5 um                      0d6fefb+   12.76 (13.16), 9
    2    as 1, latch NMOS 0.84 um by 0.5 um          0d6fefb+   10.53 (9.56), 9
    3    as 1, latch NMOS 1.26 um by 0.5 um, gate    8d207d1    8.48 (7.85), 9
         enables 1.26 um and 2.52 um wide
    4    as 3, input pair 3 um by 0.5 um, mux,       bc0ff8a    5.36 (5.61), 9
         reference and dummy gate PMOS 0.42 um       90f6066    5.43 (5.73), 30    5.06 (5.42), 30    5.50 (5.80), 30
    ===  ==========================================  =========  =================  =================  =================

    With attempt 4 the row is met at the three corners, at 5.43 mV at tt, 5.06 mV at ss_cold and
    5.50 mV at ff_hot (30 samples each, commit 90f6066, whose circuit is that of bc0ff8a), with no
    amplifier missed or folded. The part shared by the eight amplifiers of a sample is 2.2 mV at
    tt and 1.8 mV at ss_cold, and too small to separate at ff_hot. Without mismatch the offset is
    -1.9 mV at ff_hot, against +10.9 mV for attempt 3, because the narrower gate PMOS injects
    less.

    The other figures that the amplifier bears on were run on the circuit of commit bc0ff8a and
    are given in the following table. The energy is that of a copy of the offset bench at tt without mismatch, with
    the amplifiers on their own supply, over 20 strobes. The supply of the rest of that bench
    changes only by the column periphery. The figures before are from the README (five corners),
    from 3.9 and R8 of the design review (commit c9812d7), and from copies of the benches with the
    cells of commit 0d6fefb.

    ==========================================  ====================  ====================
    Figure                                      Before                Attempt 4
    ==========================================  ====================  ====================
    shift_up, five corners                      50.1 to 55.1 mV       50.2 to 64.2 mV
    shift_down, five corners                    57.9 to 66.3 mV       52.3 to 65.1 mV
    up step, mim_low (review corner)            44.76 mV              48.13 mV
    down step, mim_high (review corner)         79.90 mV              77.06 mV
    margin_one, ff_hot, 3 samples, both vdd                           337 mV or more
    margin_zero, ff_hot, 3 samples, both vdd                          188 mV or more
    trip shift, threshold bench (R8), tt        2.95 mV               -1.49 mV
    sae to q at ss_cold, without mismatch       0.5 to 0.6 ns         1.2 to 1.7 ns
    energy per decision, tt                     67.1 fJ               87.0 fJ
    rest of the bench per strobe, tt            382 fJ                433 fJ
    ==========================================  ====================  ====================

    A refresh phase thus costs about 0.21 pJ more (eight decisions and one strobe's gate
    enables), about 0.13 uW at the power bench's 32 phases in 50 us. The slower decision comes
    from the weaker tail and the longer latch pair. The port register is transparent while ld is
    high, which is from a delay gate after sae's rise until sae falls, so a later q is still
    loaded, but the access bench has not been rerun with it.

6.5 Ones read as zeros at ss_cold in the fixture shift bench
    At ss_cold the first fixture's shift bench read all four ones as zeros on its first read and
    gave an up step of 86 mV against the 80 mV limit. A rerun with more nodes saved showed ph at 1
    around the strobe although the phase pin was held low. That fixture ran with a 5 ns step limit
    and no time points after its edges, the condition of 1.9. Fix: the present fixture places time
    points every 0.5 ns (1 ns since 5.7) for 45 ns after each rising edge of go, as the whole-macro
    decks do. Its shift bench reads every bit at the five corners, ss_cold included, with an up step
    of 70.2 mV there (3.16).

7. Array layout
---------------

7.1 NPC of the read gate contacts too close in mirrored rows
    The first drawing of gc_array failed the kit's KLayout deck with 171 npc.2 errors (sign-off
    DRC of the first drawing). Rows are mirrored in pairs about the read bitline contact, and the
    nitride cut around each read gate contact came 0.18 um from its twin in the row above, under
    the 0.27 um spacing. Fix: the cut is drawn up to the row edge, so the two merge into one.

7.2 Via2 under the timing plate
    Magic reported capm.8 and via2.4 where the bottom plate's via2 to vss sat under the MIM top
    plate, and via2.4a with KLayout's via2.5 where the met2 below it ended 0.05 um past the via.
    Fix: the via2 moved onto a met3 tab beside the plate, 0.3 um clear of the top plate, and the
    met2 under it runs 0.1 um past the via.

7.3 Via3 outside a smaller timing plate
    When the timing plate went from 3.85 to 3 um, to restore the strobe timing after the extracted
    tim bitline came out 16 fF above its estimate, Magic reported met3.1, via3.5 and met3.3c at the
    plate. Cause: the script drew a fixed 5 by 5 via3 array at a 0.7 um pitch, which ran past the
    smaller plate. Fix: the array's count follows the plate size (3 by 3 at 3 um); DRC and LVS pass
    (signoff run of signoff/gc_array.toml, commit f3d801b).

8. Crossings
------------

Each block's shortest bench was run once at the crossings of the specification's ranges with
`make crossings` (signoff sim of benches/review.toml, schematic periphery, extracted array where
the bench holds it, nominal devices) at commit 8e4d2bd. The corners are cross_slow_cold (ss,
1.62 V, 0 C, nominal passives), cross_fast_hot_low (ff, 1.62 V, 70 C), cross_ss_passives_low (ss,
1.62 V, 0 C, resistors and MIM low) and cross_ff_passives_high (ff, 1.98 V, 70 C, resistors and MIM
high). The main figures are given in the following table.

========================  ===========  ===========  ============  ============  ============  ==========
Corner                    Write        Refresh      Strobe after  Step up       Step down     Trip shift
                          pulse (ns)   (ns, ctrl)   rwl (ns)      (mV)          (mV)          (mV)
========================  ===========  ===========  ============  ============  ============  ==========
cross_slow_cold           15.1         23.6         6.83          54.0          58.8          -1.1
cross_fast_hot_low        19.5         25.0         2.74          51.1          59.5          2.0
cross_ss_passives_low     11.6         20.1         6.52          40.3          57.6          0.1
cross_ff_passives_high    25.8         29.5         1.45          62.5          78.5          0.0
========================  ===========  ===========  ============  ============  ============  ==========

Every own row of the ctrl bench (arbitration, arbitration_order, refresh_address_latched), the
shift rows and the row path's and port bit's benches held at all four. No block stopped working,
so no row was added. Two figures sit near their limits and are noted here.

8.1 Write pulse over the crossings
    The write pulse spans 11.6 to 25.8 ns over the crossings, 2.2:1, against 1.47:1 over the five
    corners (1.5). delay_rc's detector offsets a resistor and MIM corner that moves with the
    transistors, so it adds to the spread where they move apart. The refresh still ends well
    inside 40 ns. At ss with low passives the 11.6 ns pulse writes a one about 60 mV lower than
    a 20 ns pulse would (architecture's cell run at ss_cold), which has not been simulated on the
    margin or retention benches at that crossing.

8.2 Shift steps at the passive crossings
    The up step is 40.3 mV at ss with low passives, 0.3 mV above the 40 mV floor, and the down
    step 78.5 mV at ff with high passives, 1.5 mV under the 80 mV ceiling. Both follow the coupling
    ratio through the MIM corner, as at the review's MIM corners (6.3). On the column fixture,
    with the resized amplifier of 6.4 and the ladder trim of 3.17, the steps are 55.4 mV up and
    53.7 mV down at ss with low passives, and 73.7 mV up and 77.8 mV down at ff with high passives
    (signoff sim of the shift bench at commit 8980486, extracted array).

8.3 Crossings of the lean control
    The benches of the blocks that the lean control changed were run again at the four
    crossings (signoff sim of the ctrl, rowpath, io and shift benches of benches/review.toml at
    commit 704e1b0, nominal devices, extracted array in the shift bench). Their main figures are
    given in the following table.

    ========================  ===========  ===========  ===========  ===========  ===========
    Corner                    Write        Refresh      Collision    Step up      Step down
                              pulse (ns)   (ns, ctrl)   gap (ns)     (mV)         (mV)
    ========================  ===========  ===========  ===========  ===========  ===========
    cross_slow_cold           14.5         22.1         6.70         56.7         54.4
    cross_fast_hot_low        18.5         23.6         4.83         58.8         56.5
    cross_ss_passives_low     10.9         18.5         6.70         50.9         48.5
    cross_ff_passives_high    25.0         28.3         3.44         71.1         76.3
    ========================  ===========  ===========  ===========  ===========  ===========

    The ctrl bench's three rows and the shift rows held at all four. In the row path bench every
    selected line reached 101% of vdd and no other line rose above 0.55 mV, and in the port bit
    bench every held write bitline stayed above 97.7% of vdd and every written zero below 0.09 mV.
    The write pulse at ss with low passives is 0.7 ns shorter than before (8.1).

9. Cell model
-------------

The model bench fits the cell model at each corner and compares its retention with a worst-bias
hold of the extracted array (benches/model). Its figures at commit d5e427f are given in the
following table (signoff sim of the model bench at each corner). Leakage and capacitance come
from the schematic cell, the trip level, gain, steps and transistor retention from the extracted
array with the schematic periphery, and the model's retention from the model in Icarus.

==========  ==========  ===========  ======  =========  ==========  ========  =====  ===========  ======
Corner      Model       Transistors  Error   C at one   Leakage at  v_trip    Gain   Steps down,  CPU
            (us)        (us)         (%)     (fF)       one (fA)    (V)              up (mV)      (s)
==========  ==========  ===========  ======  =========  ==========  ========  =====  ===========  ======
tt          30,485      29,684       2.70    19.41      140.9       0.764     1.51   63.7, 49.8   135
ss_cold     414,220     383,760      7.94    18.63      5.38        0.675     2.63   62.2, 54.1   105
ff_hot      4,060.5     4,048        0.31    19.70      1,629       0.840     1.16   62.7, 45.8   121
sf_cold     86,796      83,438       4.02    19.19      36.7        0.692     2.12   57.4, 45.4   111
fs_hot      7,297       6,904        5.69    18.47      359.3       0.659     1.79   59.0, 46.9   115
==========  ==========  ===========  ======  =========  ==========  ========  =====  ===========  ======

The one sets retention at every corner. No zero crossed its trip level, neither in the transistor
hold (three times the one's retention) nor in the model (100 s). The error comes mainly from the
fresh one, which is 14 to 16 mV lower on the extracted array than on the schematic cell, a larger
share of the droop at the cold corners. A hold of 4,000 steps in place of 1,000 at tt gave
29,654 us against 29,684 us. The trip level is taken against a freshly written replica, so the
replica's own droop through the hold is in neither figure. In the read and hold decks the read
bitlines, REF and the timing bitline are held at vdd through 2 kOhm outside the read, in place of
the idle precharge, and the timing replica's storage nets, which have no names in the extraction,
are written by real pulses rather than preset.

9.1 Leakage of the cold corners set by gmin
    At ss_cold and 0.8 V the storage node's leakage was 6.17, 5.45, 5.38 and 5.37 fA with gmin
    1e-15, 1e-16, 1e-17 and 1e-18 S, so 1e-15 S added 15% there (model bench, schematic cell).
    Fix: every deck of the model bench uses 1e-17 S. A whole run at 1e-18 S moved retention by
    under 0.2% (ss_cold 384,360 us, sf_cold 83,456 us).

9.2 Transient run twice
    A deck with its own control block that ran the transient took 138 s, because batch mode ran
    the analysis a second time. Fix: the decks leave the analysis to batch mode.

9.3 Capacitance below vss
    A fresh zero sits near -0.38 V after the write wordline falls, where a voltage ramp on the
    storage node was swamped by the forward junction current. Fix: the capacitance comes from a
    small-signal analysis at each level, and the table runs from -0.7 V to vdd in vdd/180 steps.

9.4 Read margins noisy far from the trip
    A bitline read at the strobe's foot with a deep swing moved by up to 90 mV with the time
    points, while near the trip the spread was about 2 mV. Fix: only the levels whose margins rise
    steadily through zero are fitted (a monotone cubic), and v_trip and gain are set so that the
    straight line reaches 40 mV on either side exactly where the measured curve does.

9.5 Records on the model
    ``make model-dies`` (run once at commit d5e427f, ff_hot, 200 s of CPU) draws leak_scale and
    cap_scale for 256 cells of each of 200 dies from 64 schematic cell instances with the kit's
    mismatch (fixed seed, spread 0.144 in log leak_scale and 0.02% in cap_scale) and takes each
    die's weakest one. Its retention is 2,268 us at the least, 2,474 us at the 10th percentile,
    2,655 us at the median and 2,916 us at the most, against 4,060 us for the nominal cell. It
    covers ones only, and the retention bench's 30-sample spread was not used for it.

    ``make selftest-screen`` runs the self-test on the model at ff_hot over planted weak cells and
    waits. Its share of weak cells caught at each wait is given in the following table, with a
    10 us clock through the wait (run at commit 58cd404).

    ==========  =====================  =====================  =============
    Wait (us)   leak_scale caught      cap_scale caught       Nominal rows
    ==========  =====================  =====================  =============
    500         10 and above (0.57)    none (0.00)            pass
    1,000       5 and above (0.71)     0.2 (0.14)             pass
    2,000       3 and above (0.86)     0.5 and below (0.43)   pass
    3,000       all (1.00)             0.7 and below (0.71)   pass
    3,500       all (1.00)             0.8 and below (0.86)   pass
    4,000       all                    all                    fail
    ==========  =====================  =====================  =============

    Nominal rows pass up to 3,500 us and fail from 4,000 us, so the logic bench's 2 ms wait has
    about twice the margin of a good die.

10. Logic flow
--------------

10.1 Placeholder RTL refused by the slang reader
    Yosys's slang reader refused the first placeholder logic, whose asynchronous-reset
    always_ff had an if with no else. Fix: the flow keeps the stock flow's own Verilog reader. The
    self-test RTL is read by both.

10.2 Duty cycle lost after global routing
    The stock global-routing step writes the clock back without its waveform, so every later
    step timed a 50% duty cycle and the flow's own report gave 0.56 ns of setup slack where the
    constraints give 5.1 ns. Fix: flow/restore_sdc.tcl reads the constraints again after global
    routing. The flow's own worst slacks then agree with the bench's within 12 ps (1.817 and
    0.251 ns against 1.805 and 0.252 ns, self-test RTL of commit 861489e).

10.3 Constraints of a two-edge block
    No single clock waveform at the 100 ns period holds both the 25 ns high and the 40 ns low
    time, so the constraints use a 65 ns period with 25 ns high and 40 ns low. Every half-cycle
    path then sees its shortest phase, and full-cycle paths are tighter than the port rules. The
    flow reads the period from the constraints by pattern, so it is a literal. test gates the
    self-test outputs directly, and a change 10 ns before a rising edge need settle only 10 ns
    after the falling edge that follows, so that one path has a multicycle of 2. No false path is
    set. The removal of address_reset and test at the rising edge has no rule in the port timing
    and is not checked. The flow bench at the self-test RTL of commit 861489e gave no route
    violation, setup slack 1.805 ns at the slow corner (d[6] to the fail map on the falling edge)
    and 4.178 ns at the fast corner, hold slack 0.811 and 0.252 ns, 477 cells and 4,742 um2 of
    cell area on a 16,701 um2 core (signoff sim of the flow bench, routed layout with OpenRCX
    parasitics, 5% derate). It took 7 min 16 s of wall time and 438 s of CPU on one core.

