.. ----------------------------------------------------------------------------
.. design_review.rst    design review findings, fixes and covering runs
.. ----------------------------------------------------------------------------

Eistor design review
====================

1. Method
---------

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below is a failing case that was worked through by hand from the kit's model cards,
with its severity, the fix that the plan carries and the test or run that covers it. A second set
of cases (C1 to C6) was found later by reading the plan and the specification. Runs named here are
schematic runs of the benches in signoff/eistor.toml. A run marked "waits for the corners" is part
of the next step of the work and has not been made.

2. Findings
-----------

The findings of the first review are listed in the following table.

+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| ID | Failing case                             | Severity | Fix                                      | Covering test or run                     |
+====+==========================================+==========+==========================================+==========================================+
| R1 | A fixed delay-line strobe with a ratio   | blocker  | The strobe fires when the timing replica | column bench at tt, ss_cold and ff_hot;  |
|    | reference: at ff, 70 C, 1.98 V the one's |          | bitline (tim) trips its detector, at     | margin and shift benches at ff_hot at    |
|    | current is 10 to 15 times the ss value,  |          | about 0.6 V of fresh-one swing. The read | 1.62 and 1.98 V print V(rbl) and V(ref)  |
|    | RBL and REF both end below Vth and the   |          | wordline falls at the strobe. A delay    | at the strobe (section 5). sine at ff_hot|
|    | shift step is erased.                    |          | line only times out.                     | reads back exactly (sign-off run of      |
|    |                                          |          |                                          | commit 96cf7f1, extracted array).        |
+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| R2 | The sense latch drives d[7:0], so a      | major    | data_io holds a port read register,      | sine: a refresh edge after every eighth  |
|    | legal refresh 40 ns after a read changes |          | loaded by ld only at the end of a port   | read, d sampled 1 ns before the next     |
|    | the pad before the host samples it.      |          | read. Refresh writes back from the sense | rising edge. It reads back exactly at    |
|    |                                          |          | latch.                                   | all five corners (commit 96cf7f1).       |
+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| R3 | we and d reached the core only through   | major    | timing_ctrl latches we and data_io       | sine: d and we change 5 ns after each    |
|    | the logic's falling-edge registers, so   |          | latches d with a 1 ns pulse at the       | rising edge, byte 0 read first after     |
|    | byte k was written with sample k-1.      |          | SRAM_clock rising edge, straight from    | address_reset. ctrl bench: we changes    |
|    |                                          |          | the pins. The logic's write and data act | 2 ns after an edge.                      |
|    |                                          |          | only while test is high. The pad driver  |                                          |
|    |                                          |          | is enabled by the we pin.                |                                          |
+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| R4 | A refresh edge during a port cycle       | major    | A refresh edge sets a request latch; a   | sine: refresh edges on falling edges     |
|    | switched the cycle's address.            |          | mutual-exclusion element grants one      | during writes and reads. ctrl bench: a   |
|    |                                          |          | request at a time and the other waits.   | refresh edge 0.3 ns after a clock edge.  |
+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| R5 | Cc = C_REF/5 gives a coupling ratio of   | major    | Coupling ratio about 0.2, with Cc        | shift bench at all five corners: steps   |
|    | 1/6 and a step under 40 mV at 1.62 V.    |          | counted in the 3:1 reference ratio. Cc   | of 50 to 68 mV before the trim. Runs at  |
|    |                                          |          | trimmed to a 3.6 um plate for the high   | 1.62 V with the MIM plates low and 1.98  |
|    |                                          |          | MIM corner.                              | V with them high in section 4.           |
+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| R6 | Nothing reset the self-test, so shift    | major    | test low clears the self-test registers  | logic bench and reset test in Icarus.    |
|    | could power the ladder from power-up.    |          | and gates its outputs; shift and inhibit | The power bench with the logic forced to |
|    |                                          |          | reach the core gated by the test pin.    | shift and inhibit waits for the          |
|    |                                          |          |                                          | self-test.                               |
+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| R7 | A 2:1 reference and 10 fF give 90 us of  | major    | 3:1 reference, storage gate of 2.5 um2,  | retention bench at ff_hot, both          |
|    | retention, under the 100 us row.         |          | write device L = 2 um.                   | supplies, printing overdrive, droop and  |
|    |                                          |          |                                          | leakage.                                 |
+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| R8 | Eight StrongARM inputs on one REF node   | major    | Just before the strobe, iso opens the    | margin and retention benches with all    |
|    | put eight kicks on REF, a 90 mV error    |          | mux gate and a matched gate on each      | eight amplifiers on REF. Threshold bench |
|    | against the one.                         |          | amplifier's REF input. An off dummy gate | sweeping one column, section 5.          |
|    |                                          |          | on each REF input matches the data       |                                          |
|    |                                          |          | input's second mux gate.                 |                                          |
+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| R9 | ngspice's gmin of 1e-12 S adds about 1   | minor    | The cell, retention, margin and access   | Retention at ff_hot with gmin 1e-12 and  |
|    | pA to the storage node.                  |          | benches set gmin to 1e-15. The retention | 1e-15, section 5. Model bench at ss_cold |
|    |                                          |          | bench takes it as the parameter          | with gmin 1e-15 to 1e-18, and whole runs |
|    |                                          |          | junction_gmin. The model bench sets      | at 1e-18 at ss_cold and sf_cold (signoff |
|    |                                          |          | 1e-17, because 1e-15 still added 15% at  | sim, commit d5e427f).                    |
|    |                                          |          | ss_cold (design notes 9.1).              |                                          |
+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+

3. Later cases
--------------

The cases of the second reading are listed in the following table, with their present state.

+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| ID | Failing case                             | Severity | Fix or state                             | Covering test or run                     |
+====+==========================================+==========+==========================================+==========================================+
| C1 | Repeated write pulses keep charging the  | major    | rwbl is low for the first 3 ns of every  | replica bench, row replica_rewrite: the  |
|    | replica cells in subthreshold, so the    |          | write and high for the rest, so each     | one rises by 0.9 to 7.4 mV over 1000     |
|    | replica one grows stronger than a fresh  |          | write discharges the replicas and        | rewrites at the five corners, against    |
|    | one and REF falls too fast.              |          | rewrites them with one pulse.            | 257 to 313 mV without the discharge.     |
+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| C2 | With the write bitlines parked at vdd    | major    | The logic's wbl_low, gated in the core   | logic bench: weak cells planted in six   |
|    | during the self-test wait, a leaky write |          | by the test pin, holds every write       | rows show exactly those rows, and with   |
|    | device does not discharge a stored one,  |          | bitline at vss through the wait of the   | wbl_low tied low in a copy none shows.   |
|    | so the self-test passes a weak cell.     |          | first and third rounds (design notes 4.2 | io bench: bitlines held at 0.01 mV, at   |
|    |                                          |          | and 4.3).                                | tt and the crossings.                    |
+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| C3 | address_reset pulsed while the clock is  | major    | The falling edge advances the pointer    | logic bench: reset pulsed during clock   |
|    | high, then the falling edge advances the |          | only when a rising edge came after the   | high and released on the falling edge,   |
|    | pointer to byte 1.                       |          | last address_reset. The self-test starts | and a test level with no rising edge     |
|    |                                          |          | only from a rising edge with test high.  | starts nothing.                          |
+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| C4 | ra was not latched, so a refresh could   | major    | ra and the refresh phase are latched by  | sine: ra moves 5 ns after each refresh   |
|    | write one row's data into another.       |          | the refresh edge pulse, before any hold. | edge, while its refresh may still run.   |
+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| C5 | Retention counted a cell readable at     | major    | Retention ends when the margin falls     | retention bench and its post script. The |
|    | zero margin, ignoring the untrimmed      |          | below 40 mV, five sigma of the 8 mV      | offset bench and its row offset_sigma,   |
|    | sense offset.                            |          | offset budget.                           | section 5.                               |
+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| C6 | A refresh edge just after the clock edge | major    | A mutual-exclusion element with a        | ctrl bench: refresh edge 0.3 ns after a  |
|    | can start two cycles at once.            |          | metastability filter grants one request; | clock edge runs the read, then the       |
|    |                                          |          | a cycle starts only from idle.           | refresh.                                 |
+----+------------------------------------------+----------+------------------------------------------+------------------------------------------+

4. Review of the first cut
--------------------------

The first transistor-level cut of the whole macro was reviewed after it landed, by reading its
netlists and benches, by reduced decks of the core at ss_cold and by a profile of the
whole-macro transient. A further reading of the revised plan worked legal pin sequences through
the first-cut netlists at ss_cold (V10 to V16). The findings and their fixes are listed in the
following table. Figures named here come from schematic runs, except where the extracted array
is named.

+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| ID  | Failing case                             | Severity | Fix                                      | Covering test or run                     |
+=====+==========================================+==========+==========================================+==========================================+
| V1  | At ss_cold a port write took about 71 ns | blocker  | timing_ctrl is split into ctrl_input,    | sine at five corners (readback); cycle   |
|     | and a refresh phase about 63 ns, and a   |          | arbiter, read_timing and write_timing.   | bench rows cycles_run and cycle_length   |
|     | request latch cleared at the end of its  |          | A port write has no read. The write      | at every corner, 0 and 70 C.             |
|     | cycle merged the next edge, so bytes 10  |          | pulse comes from delay_rc (poly resistor |                                          |
|     | and 22 were never written.               |          | and MIM). Requests are cleared at the    |                                          |
|     |                                          |          | start of their cycle.                    |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| V2  | A 50 ns refresh high time lost phase 1   | major    | As V1, and refresh high and low times    | cycle bench: refresh high and low for    |
|     | at ss_cold.                              |          | of one clock period.                     | one clock period, both phases of every   |
|     |                                          |          |                                          | refreshed row written back.              |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| V3  | A read 40 ns after a refresh edge of an  | major    | The cycle budget of V1.                  | access bench: the one stored 50 us       |
|     | unwritten row took 45.7 ns (0 C) and     |          |                                          | earlier is read 40 ns after a refresh    |
|     | 49.3 ns (70 C) at ss_cold.               |          |                                          | edge of a row that was never written,    |
|     |                                          |          |                                          | ss_cold at 0 and 70 C.                   |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| V4  | The reference replica was written only   | major    | Every write of a row, in either phase,   | powerup deck at tt and ss_cold: byte 1   |
|     | by phase-0 writes, so a row whose phase  |          | rewrites its replicas (V14).             | written alone and read back, row         |
|     | 0 was never written read against an      |          |                                          | powerup_readback.                        |
|     | empty replica.                           |          |                                          |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| V5  | The power deck had no data in the array, | major    | The power deck writes the sinusoid       | power bench at tt; energy table in the   |
|     | so every strobe timed out, and about 60% |          | through the port first. Delay elements   | design notes from the cycle bench.       |
|     | of 6.5 pJ per refresh phase was control. |          | stop at their event; no chains of        |                                          |
|     |                                          |          | long-channel inverters in the tail.      |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| V6  | The column benches used stand-ins for    | major    | Partly closed. The margin bench reads    | margin bench, row shifted_read_errors;   |
|     | the timing control and read the margin   |          | again after the hold with the reference  | shift bench on the fixture;              |
|     | before the latch's kickback.             |          | shifted against each state (row          | fixture_margin and fixture_retention     |
|     |                                          |          | shifted_read_errors). The column fixture | once outside the sign-off (design notes  |
|     |                                          |          | holds the macro's read and write timing  | 3.11, 3.15). Listed as column_fixture in |
|     |                                          |          | and wordline driver; shift runs on it,   | pending.                                 |
|     |                                          |          | margin and retention on it cost about    |                                          |
|     |                                          |          | twice the stand-in's CPU (notes 5.7).    |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| V7  | The whole-macro transient cost 45 CPU    | major    | Fewer internal edges per cycle, time     | CPU table of the README.                 |
|     | minutes a corner and the sign-off about  |          | points 1 ns apart (notes 5.7); each      |                                          |
|     | 500 core minutes.                        |          | bench's CPU time and the sign-off's core |                                          |
|     |                                          |          | minutes recorded.                        |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| V8  | Retention stopped at 640 us and reported | minor    | Holds run on to 20.48 ms, and the post   | retention bench: 1,760 us worst at       |
|     | a bound, so the model's comparison had   |          | script fails unless the reads bracket    | ff_hot and 1.62 V, measured. model       |
|     | no transistor figure.                    |          | the crossing. The model bench holds the  | bench: transistor retention at all five  |
|     |                                          |          | extracted array until each storage node  | corners, 4,048 us at ff_hot to 383,765   |
|     |                                          |          | reaches its trip level, at every corner. | us at ss_cold (sign-off run of commit    |
|     |                                          |          |                                          | 5d28fe1).                                |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| V9  | The README's main command failed to plot | minor    | make deps installs requirements.txt      | make sine and make check on a fresh      |
|     | on a fresh clone.                        |          | before the first simulation.             | clone with an empty HOME.                |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| V10 | A waiting refresh's row and phase were   | major    | Two stages: the edge captures row,       | cycle bench: refresh edges 5 ns after a  |
|     | reloaded by the next refresh edge while  |          | phase and we; the start copies them into | port write edge, at every corner.        |
|     | it ran.                                  |          | cycle registers held to the end.         |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| V11 | With refresh toggling every 50 ns a      | major    | Refresh high and low times of one clock  | cycle bench; sine and power decks follow |
|     | backlog grew without end.                |          | period.                                  | the rule.                                |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| V12 | After a read the host and the pad driver | major    | we setup 10 ns; the host drives d only   | sine deck: a read of byte 0, then the    |
|     | fought through the whole d setup.        |          | from 5 ns after we rises.                | first write with we 10 ns ahead and d    |
|     |                                          |          |                                          | driven 5 ns ahead.                       |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| V13 | A refresh held during the self-test's    | minor    | A refresh edge that comes while the      | logic bench on the macro model: a        |
|     | inhibit started when test fell, 10 ns    |          | inhibit is on is dropped (arbiter).      | refresh edge during the inhibit is       |
|     | before a read.                           |          |                                          | dropped. On transistors, make            |
|     |                                          |          |                                          | selftest-transistors at commit ca33be2   |
|     |                                          |          |                                          | (schematic, tt) drops both refresh edges |
|     |                                          |          |                                          | of its wait (design notes 4.7).          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| V14 | The replica cells had one write gate, on | major    | A third write wordline per row (wwr)     | powerup deck, as V4.                     |
|     | the phase-0 write wordline.              |          | drives both replica columns.             |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| V15 | The cycle budget did not count a read    | minor    | The read time-out fits the budget at 0   | cycle bench: the phase-0 refresh of each |
|     | ended by the time-out.                   |          | and 70 C.                                | row comes before its timing replica was  |
|     |                                          |          |                                          | ever written, row cycle_length.          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| V16 | address_reset, test and ra had no setup  | minor    | The port timing table of the README.     | logic bench (reset during clock high).   |
|     | and hold at the edges that use them.     |          |                                          |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+

5. Review runs
--------------

The covering runs of R1, R5, R8 and R9 were made once each with ``signoff sim``, one ngspice
thread a run, without mismatch. R1 ran on the extracted array at commit 0f23831, and R5, R8 and
R9 on the schematic at commit c9812d7, and R5 twice more on the column fixture with the extracted
array, at commit 5b058c5 and with the ladder's up path trimmed (CPU time there is ngspice's
elapsed time). Two corners were added for R5 in a
review configuration that includes the sign-off's: mim_low is ss at 1.62 V and 0 C with the MIM
plates low and the resistors high, and mim_high is ff at 1.98 V and 70 C with the plates high and
the resistors low, since the kit moves the two together. CPU time is the user and system time of
the whole command in seconds (for R1, ngspice's elapsed time of the one-thread run). The runs are listed in the following table.

+----+------------------------------------+----------------+------------------------------------------------------+--------+
| ID | Run                                | Corner         | Figures                                              | CPU s  |
+====+====================================+================+======================================================+========+
| R1 | margin bench, sampled inputs at    | ff_hot, 1.62 V | V(RBL) 0.963 V for a one and 1.641 V for a zero,     | 27     |
|    | the strobe (extracted array,       |                | V(REF) 1.443 V, fresh-one swing 657 mV. Margins 410  |        |
|    | commit 0f23831)                    |                | and 190 mV.                                          |        |
+----+------------------------------------+----------------+------------------------------------------------------+--------+
| R1 | as above                           | ff_hot, 1.98 V | V(RBL) 1.049 V and 2.008 V, V(REF) 1.707 V, swing    | 28     |
|    |                                    |                | 931 mV. Margins 529 and 258 mV.                      |        |
+----+------------------------------------+----------------+------------------------------------------------------+--------+
| R1 | as above                           | fs_hot         | V(RBL) 1.087 V and 1.635 V, V(REF) 1.492 V, swing    | 27     |
|    |                                    |                | 533 mV. Margins 361 and 151 mV.                      |        |
+----+------------------------------------+----------------+------------------------------------------------------+--------+
| R5 | shift bench                        | mim_low        | Step up 44.76 mV, step down 51.36 mV, no read        | 55     |
|    |                                    |                | errors.                                              |        |
+----+------------------------------------+----------------+------------------------------------------------------+--------+
| R5 | shift bench                        | mim_high       | Step up 65.52 mV, step down 79.90 mV against the 80  | 59     |
|    |                                    |                | mV limit, no read errors. Before the Cc trim (commit |        |
|    |                                    |                | d3f24a3) the step down was 81.45 mV.                 |        |
+----+------------------------------------+----------------+------------------------------------------------------+--------+
| R5 | shift bench on the column fixture, | mim_low        | Step up 58.65 mV, step down 53.92 mV, no read        | 204    |
|    | Cc 3.5 um (extracted array, commit |                | errors.                                              |        |
|    | 5b058c5)                           |                |                                                      |        |
+----+------------------------------------+----------------+------------------------------------------------------+--------+
| R5 | as above                           | mim_high       | Step up 80.42 mV against the 80 mV limit, step down  | 208    |
|    |                                    |                | 75.96 mV, no read errors.                            |        |
+----+------------------------------------+----------------+------------------------------------------------------+--------+
| R5 | shift bench on the column fixture, | mim_low        | Step up 56.22 mV, step down 53.71 mV, no read        | 140    |
|    | tap3 to tap4 shortened (extracted  |                | errors.                                              |        |
|    | array, design notes 3.17)          |                |                                                      |        |
+----+------------------------------------+----------------+------------------------------------------------------+--------+
| R5 | as above                           | mim_high       | Step up 77.22 mV, step down 76.41 mV, no read        | 141    |
|    |                                    |                | errors.                                              |        |
+----+------------------------------------+----------------+------------------------------------------------------+--------+
| R8 | threshold bench: column 0 ramped,  | tt             | Threshold -6.06 mV beside ones and -3.10 mV beside   | 87     |
|    | the other seven bitlines at a      |                | zeros, a trip shift of 2.95 mV against the 10 mV     |        |
|    | strong one (vdd - 0.7 V), then at  |                | aim.                                                 |        |
|    | a zero (vdd)                       |                |                                                      |        |
+----+------------------------------------+----------------+------------------------------------------------------+--------+
| R9 | retention bench, gmin 1e-15        | ff_hot, 1.98 V | retention_us 640, a lower bound (no read fell below  | 79     |
|    |                                    |                | 40 mV). After 640 us: margin of a one 462.1 mV,      |        |
|    |                                    |                | stored one 1.1563 V.                                 |        |
+----+------------------------------------+----------------+------------------------------------------------------+--------+
| R9 | retention bench, gmin 1e-12        | ff_hot, 1.98 V | retention_us 640, a lower bound. After 640 us:       | 63     |
|    |                                    |                | margin of a one 452.6 mV, stored one 1.1187 V.       |        |
+----+------------------------------------+----------------+------------------------------------------------------+--------+

The commands were the following.

::

    signoff sim benches/review.toml shift --corner mim_low -j 1
    signoff sim benches/review.toml shift --corner mim_high -j 1
    signoff sim signoff/eistor.toml threshold --corner tt -j 1
    signoff sim signoff/eistor.toml retention --corner ff_hot --samples 0 --at vdd=1.98 --at junction_gmin=1e-15 -j 1
    signoff sim signoff/eistor.toml retention --corner ff_hot --samples 0 --at vdd=1.98 --at junction_gmin=1e-12 -j 1

The R5 steps stay inside 40 to 80 mV at both corners, but the high side keeps only 0.1 mV. R9
could not be judged on retention_us, which reached the end of the bench's last hold in both runs.
The margins after 640 us differ by 2.1%, while the droop of the stored one from its fresh
1.2089 V is 52.6 mV with gmin 1e-15 and 90.2 mV with 1e-12, so the benches need the 1e-15
setting.

6. Sense amplifier offset
-------------------------

The offset bench ramps the eight even data bitlines together, each through 60 kOhm, from 120 mV
below REF to 120 mV above it and back in 5 mV steps, with REF held through 20 kOhm at its level
at the strobe in the margin bench (vdd - 0.23 V). Each amplifier sees its own mux gate, REF gate
and dummy gate, the idle ladder on REF, and the gates of its next stage. The offset is the mean of
the rising and the falling threshold, and the hysteresis their difference. The row offset_sigma
judges amplifier 0. The runs were made with ``signoff sim signoff/eistor.toml offset --corner
CORNER --samples 30 -j 2`` on the schematic at commit 9df7923, and their results are given in the
following table, with the eight amplifiers of each sample pooled beside amplifier 0. CPU time is
the user and system time of the 30 samples.

+------------+------------+------------+------------+------------+----------+---------+------------+--------+
| Corner     | Sigma of   | Mean of    | Sigma of   | Mean of    | Largest  | Out of  | Hysteresis | CPU s  |
|            | amplifier  | amplifier  | all eight  | all eight  | (mV)     | ramp    | of         |        |
|            | 0 (mV)     | 0 (mV)     | (mV)       | (mV)       |          |         | amplifier  |        |
|            |            |            |            |            |          |         | 0 (mV)     |        |
+============+============+============+============+============+==========+=========+============+========+
| tt         | 16.84      | 6.84       | 18.12      | 1.83       | 70.0     | 0       | -85.4 to   | 1795   |
|            |            |            |            |            |          |         | 0.5        |        |
+------------+------------+------------+------------+------------+----------+---------+------------+--------+
| ss_cold    | 15.56      | 2.33       | 13.83      | -1.72      | 44.9     | 0       | -4.9 to    | 1737   |
|            |            |            |            |            |          |         | 0.2        |        |
+------------+------------+------------+------------+------------+----------+---------+------------+--------+
| ff_hot (24 | 12.04      | 18.27      | 11.89      | 14.48      | 41.8     | 45      | -206.8 to  | 1782   |
| of 30      |            |            |            |            |          |         | -75.0      |        |
| samples)   |            |            |            |            |          |         |            |        |
+------------+------------+------------+------------+------------+----------+---------+------------+--------+

The sigma is about twice the 8 mV budget at tt and ss_cold, so the row offset_sigma is missed and
the 40 mV trip level of the retention row is not yet covered (design notes, 6.4). Without mismatch
(one run at tt, same commit) the offset is -4.4 mV. At ff_hot the row gives no figure, because in 6
of the 30 samples amplifier 0 flipped only at a forced strobe, as did 45 of the 240 amplifiers. The
ff_hot line holds the amplifiers that flipped inside the ramp. There every amplifier's falling
threshold lies above its rising one, by 75 to 207 mV for amplifier 0, so each decision favours the
opposite of the one before. At tt some amplifiers do the same, by up to 85 mV, and at ss_cold none
by more than 5 mV.

That behaviour was a folded transfer caused by the amplifier's tail device, which at ff_hot
collapsed the isolated inputs before the latch had decided (design notes, 6.4). With the tail at
0.42 um by 0.5 um, the latch NMOS pair at 1.26 um by 0.5 um, the input pair at 3 um by 0.5 um and
the PMOS of the mux, reference and dummy gates at 0.42 um, the offset bench gives a sigma for
amplifier 0 of 5.43 mV at tt, 5.06 mV at ss_cold and 5.50 mV at ff_hot, with no amplifier missed
or folded (``signoff sim`` of the offset bench, 30 samples each, schematic, commit 90f6066). The
row offset_sigma is met at its three corners, and the 40 mV trip level of the retention row is
more than seven sigma. The R8 threshold bench on that circuit (schematic, commit bc0ff8a, tt) gives a trip
shift of -1.49 mV, against 2.95 mV before.

7. Review of the corners' closure
---------------------------------

The findings of the review of the corners' closure are listed in the following table with their
present state.

+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| ID  | Failing case                             | Severity | Fix or state                             | Covering test or run                     |
+=====+==========================================+==========+==========================================+==========================================+
| W1  | The power bench gave 5.05 uW against 4   | major    | Fixed. The timing replicas are preset    | power bench at tt: 3.82 uW in the sign-  |
|     | uW at tt. The control spent 4.17 pJ a    |          | (L5), rwen and the two write enables are | off run of commit 55eb35e (extracted     |
|     | refresh phase, because rwen and wwen     |          | gated by the row group, each phase has   | array, schematic periphery);             |
|     | swung all sixteen wordline drivers, ph   |          | its own write enables so ph reaches only | cycle_energy table of design notes       |
|     | and phb reached every driver and the     |          | the column mux, and the input block and  | 6.2.5.                                   |
|     | mux, and its latches and chains toggled  |          | arbiter were rebuilt with pass-gate      |                                          |
|     | some 2.2 pJ.                             |          | latches and fewer stages (design notes   |                                          |
|     |                                          |          | 6.2.3 to 6.2.5).                         |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| W2  | The sign-off took 98 minutes and 586     | major    | Not fixed. The sign-off run of commit    | README, CPU table and sign-off wall time |
|     | core minutes on eight cores, 82% of CI's |          | 55eb35e took 106.9 minutes and 807 core  | on a clean clone.                        |
|     | 120, before the model and the flow added |          | minutes. Fewer devices shorten every     |                                          |
|     | theirs.                                  |          | whole-macro run, but the cycle bench's   |                                          |
|     |                                          |          | 0.1 ns step (L4) and the fixture rows    |                                          |
|     |                                          |          | (W3) added about 40 CPU minutes, and the |                                          |
|     |                                          |          | host ran slower than in the run of       |                                          |
|     |                                          |          | commit 96f790b.                          |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| W3  | The margin and retention rows ran on the | major    | Partly fixed. fixture_margin and         | rows fixture_margin_one,                 |
|     | bench's own strobe in CI, and the        |          | fixture_retention run in the sign-off    | fixture_margin_zero and                  |
|     | fixture with the macro's own timing only |          | with nominal devices at ff_hot and both  | fixture_retention.                       |
|     | outside it.                              |          | supplies as own rows with the            |                                          |
|     |                                          |          | specification's limits, and design notes |                                          |
|     |                                          |          | 3.18 compare the two strobes. The other  |                                          |
|     |                                          |          | four corners are not run on the fixture  |                                          |
|     |                                          |          | yet.                                     |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| W4  | gc_array's margin_zero row cannot be     | minor    | Open until the column periphery is       | gc_array.toml's margin_zero on extracted |
|     | judged on extracted netlists, because    |          | drawn. The 'tool:' row in                | netlists.                                |
|     | its bench holds the schematic column     |          | signoff/pending stands with its printed  |                                          |
|     | periphery, amplifiers and ladder.        |          | figure.                                  |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| W5  | Two stray files were committed at the    | minor    | Removed (commit 971744f), and a build    | A look at the root of the clean clone.   |
|     | repository's root.                       |          | log committed later in the same work as  |                                          |
|     |                                          |          | well.                                    |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| W6  | The datasheet's shift rows gave steps    | minor    | Fixed. They give the latest sign-off     | shift rows, sign-off run of commit       |
|     | from before the lean rework, above the   |          | run's steps and name its byte of         | adb9781.                                 |
|     | present up step.                         |          | alternating bits.                        |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| L1  | A control budget of 1.5 pJ and 4.0 pJ a  | major    | The budget is 2.4 pJ for the control and | cycle_energy and power benches.          |
|     | phase cannot be reached, because the     |          | 5.4 pJ a phase. The control now takes    |                                          |
|     | column's control nets and the write      |          | about 3.1 pJ a refresh phase in the      |                                          |
|     | delay take about 1.0 pJ and the column   |          | cycle_energy bench, over its 2.4 pJ,     |                                          |
|     | itself about 2.1 pJ.                     |          | while the whole phase fits the power row |                                          |
|     |                                          |          | (design notes 6.2.5).                    |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| L2  | A macro of 2,500 MOSFETs cannot hold the | major    | The budget is 2,700 for the macro and    | benches/area_estimate.py on the          |
|     | array's 1,026 and a periphery of about   |          | 450 for the control. The macro has 2,870 | flattened netlist.                       |
|     | 1,200 with a control of 450.             |          | MOSFETs (1,026 in the array and 1,844 in |                                          |
|     |                                          |          | the periphery, from 2,560) and the       |                                          |
|     |                                          |          | control 542 (from 928), counted per      |                                          |
|     |                                          |          | block in the flattened netlist (README). |                                          |
|     |                                          |          | read_timing, write_timing and data_io    |                                          |
|     |                                          |          | are not yet rebuilt.                     |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| L3  | A budget of 300 core minutes cannot hold | blocker  | The budget is 60 minutes of wall time on | the README's CPU table on a clean clone. |
|     | the sign-off's own runs.                 |          | eight cores with all cores busy. Not met |                                          |
|     |                                          |          | yet (W2).                                |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| L4  | In the cycle bench at ff_hot and 70 C a  | major    | Fixed in the cycle bench, which now      | cycle bench rows at the five corners and |
|     | 0.48 ns step across the write pulse      |          | keeps its step under 0.1 ns throughout,  | both temperatures; make sine-tight, not  |
|     | detector's trip moved the cycle          |          | with the sequence kept as a case (design | yet recorded.                            |
|     | registers and wrote row 10 for 0.7 ns.   |          | notes 1.11). make sine-tight runs the    |                                          |
|     |                                          |          | sine at ff_hot with reltol 1e-3, no      |                                          |
|     |                                          |          | device bypass and a 0.1 ns step. It has  |                                          |
|     |                                          |          | not been run yet.                        |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| L5  | The power bench preset none of the 32    | major    | Fixed. The power and energy decks preset | power bench at tt: 4.75 uW with the old  |
|     | timing replica nodes, so half of its     |          | every timing replica by its extracted    | control against 5.07 uW (signoff sim at  |
|     | phases strobed on the time-out.          |          | name and fail their figure when a node   | commit 43c1c25).                         |
|     |                                          |          | is missing (design notes 6.2.3).         |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+

8. Review of the lean control plan
----------------------------------

The plan of the lean control (design notes 6.2.2) was reviewed before its netlists were written,
from the specification, the architecture and the plan alone. The review worked the pin sequences
of the ctrl and cycle benches through the plan stage by stage at ss_cold and ff_hot, each at 0 and
70 C. Its stage delays come from two decks of single gates at those corners (an inverter at fanout
four takes 0.149 ns at ss, 1.62 V and 0.053 ns at ff, 1.98 V, 70 C), and the rest was reasoned
from stage counts. The mutex near a tie, the inhibit latch and the access time were not worked.
The failing and doubtful cases are listed in the following table with their fix and covering run.

+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| ID  | Failing case                             | Severity | Fix                                      | Covering run                             |
+=====+==========================================+==========+==========================================+==========================================+
| P1  | The plan gates the clear, ld, w, the     | blocker  | The owner is latched with the cycle      | ctrl bench, arbitration rows (case 5),   |
|     | data select and done by the owner, but   |          | registers while idle (ownp, as today),   | and cycle bench, cycles_run and          |
|     | its cycle registers hold no owner bit,   |          | and every signal gated by the owner      | cycles_on_own_row, at ss_cold and        |
|     | so the owner can only be the mutex       |          | takes the latched bit.                   | ff_hot, 0 and 70 C.                      |
|     | grant, which moves as soon as the clear  |          |                                          |                                          |
|     | removes the running request. A refresh   |          |                                          |                                          |
|     | edge 5 ns after a port write's edge      |          |                                          |                                          |
|     | (cycle bench) is granted while go is     |          |                                          |                                          |
|     | still high, the clear lands on it and    |          |                                          |                                          |
|     | the refresh is lost, and a refresh loses |          |                                          |                                          |
|     | its owner at its own clear.              |          |                                          |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| P2  | Read at rest and write at rest are not   | major    | Idle keeps today's rrest, the NOR of the | ctrl bench case 5 at ff_hot,             |
|     | defined. If they are rgo and w low, the  |          | strobe latch and the delayed result      | collision_gap_ns, and cycle bench at     |
|     | next start reaches the go latch about    |          | (rdone), and wrest, the NOR of the write | ss_cold 0 C, cycles_run.                 |
|     | 1.2 ns at ss_cold (0.42 ns at ff_hot)    |          | pulse and its delayed end (wdone), so it |                                          |
|     | before done falls after a port read, go  |          | waits for done to fall. rgo is taken     |                                          |
|     | and its complement are low together, rgo |          | from go.                                 |                                          |
|     | rises without go and the waiting refresh |          |                                          |                                          |
|     | writes stale sensed data.                |          |                                          |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| P3  | The ctrl bench moves we 2 ns after the   | minor    | Kept as a stress of the 1 ns capture     | None needed for the rows. The cycle      |
|     | 300 ns and 400 ns edges, inside the      |          | pulse (R3). No row of the ctrl bench     | bench's port writes and reads run on     |
|     | port's 5 ns hold, so the kind of those   |          | judges those two cycles. Legal we        | their own rows at every corner.          |
|     | two cycles is not defined at ss_cold and |          | timing, 10 ns setup and 5 ns hold, is    |                                          |
|     | ff_hot.                                  |          | the cycle bench's.                       |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| P4  | The plan ends the bitline enable two     | minor    | wen0 and wen1 end after t20 delayed by   | sine readback at all five corners and    |
|     | inverters after the write wordline       |          | delay_gate and five more stages, against | the margin rows at ff_hot, both          |
|     | enable, while the wordline still passes  |          | six stages from t20 to the wordline's    | supplies, on the extracted array.        |
|     | the group gate and its driver, so a      |          | fall.                                    |                                          |
|     | written zero ends 72 mV higher at        |          |                                          |                                          |
|     | ss_cold and 17 mV higher at ff_hot than  |          |                                          |                                          |
|     | with the bitline held 3 ns longer        |          |                                          |                                          |
|     | (review deck of the end of a write).     |          |                                          |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| P5  | Read literally, the plan's pcb (a NAND   | minor    | pcb and ld keep today's output stages,   | ctrl bench, read_load_ns and             |
|     | of rgo and not s1d) is high while idle   |          | so pcb is low (precharge on) while idle  | collision_order_ns, at all five corners. |
|     | and its ld (a NAND3) falls at the load.  |          | and ld rises at the load.                |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| P6  | The plan says that pref closes the       | major    | The refresh latches are transparent only | ctrl bench, refresh_address_latched, and |
|     | refresh latches but not when they        |          | while pref is high, as today.            | cycle bench, cycles_on_own_row, at all   |
|     | reopen. If they follow ra after the      |          |                                          | five corners.                            |
|     | pulse, the refresh that waits behind a   |          |                                          |                                          |
|     | port write latches ra after it has       |          |                                          |                                          |
|     | moved, and row 3 is refreshed in place   |          |                                          |                                          |
|     | of row 10.                               |          |                                          |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| P7  | The longest cycle of today's control is  | minor    | Each changed block is run in the cycle   | cycle bench at ss_cold, 70 C,            |
|     | 38.24 ns at ss_cold and 70 C, so 1.76 ns |          | bench at ss_cold and 70 C before it      | cycle_length.                            |
|     | of the 40 ns is left, and the plan's     |          | replaces today's, and its longest cycle  |                                          |
|     | timed-out refresh has some 23 gate       |          | is recorded in the design notes.         |                                          |
|     | stages besides the time-out and the      |          |                                          |                                          |
|     | write pulse.                             |          |                                          |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+
| P8  | At ff_hot and 70 C the low select of the | minor    | Planned and not yet made: the cycle      | cycle bench at ff_hot, 70 C,             |
|     | next row changes about 0.4 ns after the  |          | bench's step is to stay under 0.1 ns     | cycles_on_own_row.                       |
|     | write wordline falls at the end of a     |          | across every detector's trip (L4), with  |                                          |
|     | port write, less than the 0.48 ns step   |          | this sequence kept as a case. Until then |                                          |
|     | that moved today's cycle registers       |          | the row holds with the bench's own       |                                          |
|     | (design notes 6.2.1).                    |          | settings, and its margin there is        |                                          |
|     |                                          |          | numerical (design notes 6.2.1).          |                                          |
+-----+------------------------------------------+----------+------------------------------------------+------------------------------------------+

The covering runs of the built control are given in design notes 6.2.4, 6.2.5 and 1.11. With the
lean input block and arbiter and the row groups (commit 704e1b0, signoff sim, schematic), the ctrl
bench met arbitration, arbitration_order and refresh_address_latched at the five corners, with a
collision gap of 3.45 to 6.70 ns (P1, P2, P5), refresh_address_latched gave 1.000 of vdd (P6),
and the cycle bench ran every cycle once on its own row and phase at the five corners at 0 and
70 C with its 0.1 ns step (P1, P6, P8), its longest cycle 38.03 ns at ss_cold and 70 C (P7). P3
is kept as written. For P4 the sine and margin rows of the sign-off run cover the written zeros.
