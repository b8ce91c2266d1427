<!-- ------------------------------------------------------------------------
     README.md    Eistor datasheet and how to run it
     ------------------------------------------------------------------------ -->

# Eistor

Eistor is a 32-byte gain-cell eDRAM macro on SKY130 that stores one period of an implantable
stimulator's waveform, 32 samples of 8 bits for the stimulator's current DAC. It is loaded and read
through the stimulator's serial loader port, keeps its data for 50 us at 70 C between refreshes,
and idles at a few microwatts. Its retention self-test lets a production tester screen weak cells
with a 16-bit row fail map.

## 1. Design

The array holds 16 rows of 16 three-transistor gain cells. Each cell has a long-channel write
device (nfet_01v8, W 0.42 um, L 2 um), a storage device whose 2.5 um2 gate holds about 20 fF, and
an nfet_01v8_lvt read device on its own read wordline. A row holds two bytes, interleaved bit by
bit, so bit i of phase p sits in column 2i + p and a 2:1 mux feeds eight StrongARM sense
amplifiers. The byte at address b lies in row b >> 1 and phase b & 1.

Three choices set the design apart.

- Write bitlines are parked at vdd except during a write, so a stored one sees its write device
  reverse biased and a stored zero rises only by subthreshold charge that shuts itself off.
- The sense reference (REF) is a replica column that holds a freshly written one and discharges
  about three times a data bitline's capacitance, so REF sits near a third of a fresh one's swing
  at every corner. Every write discharges the replicas for its first 3 ns and rewrites them for the
  rest, so the replica one never grows past a fresh one.
- The strobe is fired by a second replica bitline (tim) when a fresh one has swung about 0.6 V, and
  the read wordline falls at the strobe. Just before the strobe each amplifier's data and
  reference inputs are isolated, so each latch decides on its own sampled pair.

The block diagram follows.

```
 SRAM_clock, address_reset, test        d[7:0], we            ra[3:0], refresh
        |                                   |                          |
 +------v-----------------+  row, phase +---v--------------------------v---------------+
 | eistor_ctrl (SV)       |------------>| timing_ctrl: edge pulses, arbiter, latches,  |
 | byte pointer,          |  test write | PRE, RWL, ISO, SAE, WWL, replica write       |
 | retention self-test    |  shift, inh |                                              |
 +------------------------+------------>+--+-----------------+--------------------+-----+
                                           |                 |                    |
          +----------------+  RWL[15:0]  +-v-----------------v-----------+   +----v-------------+
          | row_decoder +  |------------>| gc_array: 16 x 16 cells, REF  |   | write_driver x 8 |
          | wl_driver x 16 |  WWL a/b    | replica, timing replica,      |   | WBL park at vdd, |
          +----------------+             | dummy edge rows               |   | self-test hold   |
                                         |                               |   +------------------+
                                         +---+----------------------+----+
          +---------------+  S               | RBL[15:0], REF       | tim
          | ref_ladder    |--Cc on REF--+----v--------------+   +---v--------+
          | res_high_po   |             | col_periph, 8 SA  |   | detector   |
          +---------------+             +----+--------------+   +------------+
                                             | sense latch
                                        +----v---------------------+
                                        | data_io x 8: port        |<----> d[7:0]
                                        | register, pad driver     |
                                        +--------------------------+
```

Each block is one SPICE subcircuit in cells/, with the reasons for its sizes beside the devices.
The timing control is the composite of four leaf blocks: ctrl_input (pin receivers, edge pulses and
request capture), arbiter (requests, mutual exclusion, cycle registers), read_timing (read
wordline, replica strobe, time-out, port register load) and write_timing (write pulse, replica
rewrite). Its pulse lengths come from delay_rc, a res_high_po resistor charging a MIM plate. Its
latches are pass-gate latches on shared enables. The row decoder gates the read enable and the two
write enables, one for each phase, with the selected group of four rows, so an enable swings four
wordline drivers, and the phase line reaches only the column mux. The logic is SystemVerilog in
rtl/ and runs in every transistor bench through ngspice's d_cosim with Icarus Verilog, which reads
SRAM_clock, address_reset, test, we and d[7:0] through the same bridges. Its self-test outputs
reach the core gated by the test pin.

A real-number SystemVerilog model in model/ stands for the array where a transistor run would be
too long. Each cell's storage node follows dV/dt = -I(V) / C(V), with I(V) taken from a table of
leakage against the stored level at both write bitline levels, and C(V) from a table of the node's
capacitance. A read compares the stored level with a trip level through the margin's slope, and
the test shift moves the reference by one step. The model bench fits these tables at each corner
from cell benches and checks the model's retention against the extracted array's (section 6).
model/eistor_model.sv builds the whole macro from the logic and 256 cell models, and the logic
bench runs the self-test on it.

The array is drawn with klayout.db by layout/gc_array.py, and every bench that holds it simulates
its capacitance-only extraction. The cell pitch is 3.4 um by 3.6 um, and rows are mirrored in
pairs, so each vss contact with its substrate tap and each read bitline contact serves two cells.
The reference column and the two timing columns are drawn as data columns at the right-hand edge,
and the 3 um MIM plate on tim lies over the top of the timing columns. The block measures
66.7 um by 67.1 um (4,476 um2, the drawn layout's figure gc_array.area_um2 in the sign-off run of
commit 5d28fe1), or 17.5 um2 for each of its 256 bits (doc/gc_array.png).

## 2. Ports

The macro's pins are listed in the following table.

| Pin           | Dir   | Function |
|---------------|-------|----------|
| d[7:0]        | inout | written byte in, read byte out; driven by the macro while we is low |
| we            | in    | high: the SRAM_clock rising edge writes d[7:0] |
| address_reset | in    | high: clears the byte pointer to byte 0 |
| SRAM_clock    | in    | rising edge starts one access; the pointer advances on the falling edge |
| ra[3:0]       | in    | row to refresh, latched by each refresh edge |
| refresh       | in    | rising edge refreshes phase 0 of row ra, falling edge phase 1 |
| test          | in    | high: the self-test owns the array; low: clears the self-test |
| fail_out      | out   | row fail map after the self-test, row 15 first, one bit a clock; low otherwise |
| vdd, vss      | power | 1.62 to 1.98 V |

The port timing is given in the following table.

| Parameter                                                   | Value |
|-------------------------------------------------------------|-------|
| clock edge to d[7:0] valid, read                            | 20 ns max |
| d[7:0] setup and hold to the rising edge                    | 5 ns, 5 ns |
| we setup and hold to the rising edge                        | 10 ns, 5 ns |
| we low to d[7:0] driven, we high to d[7:0] released         | 10 ns, 5 ns |
| host drives d[7:0] after we rises                           | 5 ns min |
| address_reset and test setup to the rising edge             | 10 ns |
| address_reset and test setup and hold to the falling edge   | 5 ns, 5 ns |
| clock high time, clock low time, clock period               | 25 ns min, 40 ns min, 100 ns min |
| ra setup and hold to a refresh edge                         | 5 ns, 5 ns |
| refresh high time, refresh low time                         | 100 ns min |
| refresh edge or test falling to the next SRAM_clock rising edge | 40 ns min |
| fail_out after the falling edge                             | steady across the next rising edge |

Each rising clock edge and each refresh edge sets a request and captures its row, phase, we and
d. When its cycle starts, these are copied into cycle registers that hold them to the end of the
cycle, and the request is cleared, so an edge that arrives while a cycle runs is kept and runs
next. A refresh edge that arrives during a port cycle therefore runs when that cycle ends, and a
port edge waits likewise. Every internal cycle (port read, port write or refresh phase) ends within
40 ns at ss, 1.62 V, 0 and 70 C, so a read 40 ns after a refresh edge never waits. A port write has
no read. Every write of a row, in either phase, also rewrites that row's reference and timing
replicas through a third write wordline. Refresh never changes what the pad shows. The host is
expected to move refresh on SRAM_clock falling edges.

## 3. Retention self-test

The self-test runs while test is high and starts only from a rising SRAM_clock edge. The host
keeps we low after the wait count is loaded, so the macro drives d[7:0] during the self-test's
reads, and the logic compares each byte with its pattern on the falling edge. Refresh is inhibited
from the first write to the last read, and a refresh edge that comes while the inhibit is on is
dropped. The test consists of four rounds (checkerboard with the write bitlines held at vss, at
vdd, then the inverse pattern at vss and at vdd). The checkerboard is the byte sequence 00, FF,
FF, 00 repeating, which with the bit interleave is a physical checkerboard. Its steps are listed in
the following table, where edges are counted from the first rising edge with test high, N is the
wait count and each round r (0 to 3) starts at edge B = 2 + r (96 + N).

| Rising edges | Step | Outputs to the core | What the core does |
|--------------|------|---------------------|--------------------|
| first two with we high | count load | none | takes the count's high byte, then its low byte, from d; port reads |
| B to B + 31 | write | test write, test data of the pattern, inhibit | writes the 32 bytes |
| B + 32 to B + 31 + N | wait | inhibit; bitline hold in rounds 0 and 2, from the falling edge of B + 32 | port reads, ignored |
| B + 32 + N to B + 63 + N | read down | reference shifted down, inhibit | reads, each row marked on any wrong bit |
| B + 64 + N to B + 95 + N | read up | reference shifted up, inhibit | as above |
| R to R + 15, R = 2 + 4 (96 + N) | report | fail_out = row 15 - (edge - R) | |

The pointer keeps counting through the self-test, so with the pointer at byte 0 on the first edge
with test high, edge k reaches byte k mod 32 and the first write is byte 2. The whole test takes
4N + 402 clocks, and a count of 0 waits 65,536 clocks. The wait is counted in
SRAM_clock cycles, so a tester may slow the clock through it. A byte written at edge B + j is read
shifted down 32 + N clocks and shifted up 64 + N clocks later. Test low clears the self-test at
once and drives the shift, inhibit, bitline hold and fail_out low. The self-test leaves its own
pattern in the array, and the host reloads the waveform after it.

On the cell model at ff_hot, with a 10 us clock through the wait, nominal cells pass a 3.5 ms wait
and fail a 4 ms one, and a 2 ms wait catches every write device three or more times leakier than
nominal and every storage capacitance at half of nominal or less (make selftest-screen at commit
58cd404, model, design notes 9.5). On transistors at tt, with a wait count of 2 and one weak cell
planted in row 9, the whole self-test flags row 9 alone (make selftest-transistors at commit
ca33be2, schematic, design notes 4.7).

## 4. Results

Every figure below comes from the sign-off run `signoff run signoff/eistor.toml` of commit
5d28fe1 in a clean clone (its time is given below), except where the run column names a
`signoff sim` run. The array is its capacitance-only extraction in every bench that holds it, and
the periphery is schematic. Mismatch rows draw 30 fixed-seed samples at each supply. The view
column says whether a figure comes from transistors on the extracted array with the schematic
periphery (extracted), from the model, from the RTL, or from the routed layout of the logic.

| Row | Limit | Result | Conditions | View | Run | Status |
|-----|-------|--------|------------|------|-----|--------|
| readback_typical | 0 bit errors | 0 | tt | extracted | sine | met |
| readback | 0 bit errors | 0 at every corner | five corners | extracted | sine | met |
| retention | >= 100 us | 1,760 us worst at 1.62 V, 2,950 us worst at 1.98 V, measured at the 40 mV trip | ff_hot, 30 samples at each supply | extracted | retention | met |
| retention_stretch | >= 300 us | as above | as above | extracted | retention | met |
| margin_one | >= 100 mV | 325 mV worst (1.62 V), 439 mV (1.98 V) | ff_hot, 30 samples at each supply, 50 us hold | extracted | margin | met |
| margin_zero | >= 100 mV | 179 mV worst (1.62 V), 251 mV (1.98 V) | as above | extracted | margin | met |
| access | <= 20 ns | 13.35 ns at 0 C, 11.02 ns at 70 C | ss_cold, read 40 ns after a refresh edge of an unwritten row | extracted | access, sign-off run of commit 55eb35e | met |
| power | <= 4 uW | 3.82 uW | tt, 1.8 V, 37 C, sinusoid and every replica preset by .ic | extracted | power, sign-off run of commit 55eb35e | met |
| read_energy (stretch) | <= 3 pJ | 5.53 pJ per byte | tt, reads of the stored sinusoid | extracted | energy, sign-off run of commit 55eb35e | missed, gates nothing |
| shift_up | 40 to 80 mV | 54.6 to 62.5 mV, least at sf_cold | five corners, column fixture, reads of one byte of alternating ones and zeros, row 7 | extracted | shift, sign-off run of commit adb9781 | met |
| shift_down | 40 to 80 mV | 54.3 to 61.8 mV, least at fs_hot | five corners, column fixture, reads of one byte of alternating ones and zeros, row 7 | extracted | shift, sign-off run of commit adb9781 | met |
| model_retention | <= 20% | 0.31% at ff_hot to 7.94% at ss_cold | five corners, nominal devices | model against extracted | model | met |
| logic_bench | 0 failures | 0 | self-test on the macro model with weak cells in six rows, pointer cases | RTL and model | logic | met |
| logic_reset | 0 unknowns | 0 | all 12 outputs after reset from unknown inputs | RTL | logic | met |
| route | 0 violations | 0 | router DRC, KLayout DRC, antennas, unrouted nets | routed layout | flow | met |
| setup_slow, hold_slow | >= 0 ns | 1.805 ns, 0.811 ns | ss_100C_1v60, maximum RC, 5% derate | routed layout | flow | met |
| setup_fast, hold_fast | >= 0 ns | 4.178 ns, 0.252 ns | ff_n40C_1v95, minimum RC, 5% derate | routed layout | flow | met |
| margin_zero (gc_array) | >= 100 mV | 206 mV at ss_cold, 236 mV at tt, 275 mV at ff_hot, nominal devices | tt, ss_cold, ff_hot | extracted | margin in signoff/gc_array.toml | open (signoff refuses undrawn periphery) |

The project's own rows cover cases from the design review. They are listed in the following
table, and all come from transistors, with the extracted array where the bench holds it and the
schematic periphery.

| Row | Limit | Result | Conditions | Run |
|-----|-------|--------|------------|-----|
| cycles_run | 0 | 0 cycles lost or run twice | densest legal sequence, five corners at 0 and 70 C | cycle |
| cycles_on_own_row | <= 1 ns | at most 0.0015 ns of write wordline outside each cycle's own row and phase, with a 0.1 ns step (sign-off run of commit 55eb35e) | as above | cycle |
| cycle_length | <= 40 ns | 20.8 to 38.0 ns, longest at ss_cold and 70 C (sign-off run of commit 55eb35e) | as above | cycle |
| powerup_readback | 0 bits | 0 | byte 1 written alone after power-up, tt and ss_cold | powerup |
| arbitration | >= 0.5 ns | 3.45 to 6.70 ns between the port read and the held refresh (sign-off run of commit 55eb35e) | five corners | ctrl |
| arbitration_order | >= 0.5 ns | 4.45 to 9.71 ns, port register loaded before the refresh writes back (sign-off run of commit 55eb35e) | five corners | ctrl |
| refresh_address_latched | >= 0.9 | 1.000 of vdd on the latched row bit | five corners | ctrl |
| replica_rewrite | <= 10 mV | 0.9 to 7.4 mV after 1000 rewrites | five corners | replica |
| shifted_read_errors | 0 bits | 0 in every sample | ff_hot, 30 samples at each supply, reads after the 50 us hold with the reference shifted down, then up | margin |
| fixture_margin_one, fixture_margin_zero | >= 100 mV | 425 and 230 mV at 1.62 V, 592 and 340 mV at 1.98 V (sign-off run of commit 55eb35e), extracted array | ff_hot, nominal devices, column fixture with the macro's own timing | fixture_margin |
| fixture_retention | >= 100 us | 2,198 us at 1.62 V, 3,916 us at 1.98 V (sign-off run of commit 55eb35e), extracted array | as above | fixture_retention |
| offset_sigma | <= 8 mV sigma | 5.43 mV at tt, 5.06 mV at ss_cold, 5.38 mV at ff_hot | amplifier 0 behind its mux and REF gate, 30 samples | offset |

Four planted faults are caught in the sign-off, each a patch in tests/faults/ applied to a copy.
They are listed in the following table.

| Fault | Slip | Caught by |
|-------|------|-----------|
| ladder_up_tap | the ladder's up switch on the wrong tap | shift_up |
| storage_half_area | the cell schematic's storage device at half its gate area | model_retention |
| checkerboard_odd_rows | the self-test's pattern without the row bit, so rows hold column stripes | logic_bench |
| crossed_read_wordlines | two read wordlines crossed in the drawn array | LVS of signoff/gc_array.toml |

At the typical corner the sinusoid reads back bit-exact, as the following plot of the sine run at
tt in that sign-off run shows (drawn by benches/readback.py from its log).

![sine readback at tt](doc/sine_readback.png)

The storage levels of a one and a zero through a hold at their worst write bitline bias are shown
in the following plot, from the retention bench (transistors, extracted array, schematic periphery,
nominal devices, ff_hot at 1.98 V, signoff sim at commit b795428 by make plots) and from the cell model with the
parameters that the model bench fitted at ff_hot (model/cell_ff_hot.params, the model bench's benches/model/tb_retention.sv with +levels).
The dotted lines are the levels at which each state's margin falls to the 40 mV trip.

![storage levels through a hold](doc/retention_hold.png)

The reference steps of the test shift at the five corners in the sign-off run of commit adb9781
are shown in the following plot (shift bench on the column fixture, extracted array, drawn by
benches/datasheet_plots.py from that run's values).

![shift steps](doc/shift_steps.png)

The write pulse measures 16.17 ns at tt, 18.71 ns at ss_cold, 13.90 ns at ff_hot, 13.25 ns at
sf_cold and 19.41 ns at fs_hot, a spread of 1.47:1 (ctrl bench in the sign-off run, schematic). At the strobe the fresh one has
swung 657 mV at ff_hot and 1.62 V, with V(RBL) 0.96 V for a one, 1.64 V for a zero and V(REF)
1.44 V (margin bench, review run R1 on the extracted array, commit 0f23831).

## 5. Area, current and energy

The area of each part is given in the following table. Only the array is drawn. The logic's
figures come from the flow bench's routed layout in the sign-off run, and the periphery's are an
estimate by benches/area_estimate.py from the flattened netlist of commit 0dcc341, which counts each
MOSFET's gate with a contacted diffusion on each side, each resistor with its heads, doubles the
device footprints for wells, taps and wiring, and counts MIM plates where they are larger than the
devices below them. The MOSFET counts before the lean control (commit 034b234) are given beside
them.

| Part | MOSFETs | Before | Area (um2) | Source |
|------|---------|--------|------------|--------|
| gc_array, 16 x 16 cells with replicas and dummy rows | 1,026 | 1,026 | 4,476 (66.7 um by 67.1 um) | drawn layout |
| timing control | 542 | 928 | 4,276 | estimate |
| of which ctrl_input | 139 | 344 | 394 | estimate |
| of which arbiter | 179 | 368 | 508 | estimate |
| of which read_timing | 112 | 114 | 1,184 | estimate |
| of which write_timing | 112 | 102 | 2,190 | estimate |
| row decoder and 16 wordline drivers | 448 | 600 | 1,968 | estimate |
| column periphery, 8 sense amplifiers, reference ladder | 316 | 316 | 1,411 | estimate |
| 8 write drivers, 8 port bits, hold and fail_out gates | 538 | 716 | 1,780 | estimate |
| transistor periphery in all | 1,844 | 2,560 | 9,435 | estimate |
| macro in all | 2,870 | 3,586 | 13,911 | estimate |
| eistor_ctrl (sky130_fd_sc_hd) | 477 cells | | 4,742 of cells on a 16,701 core at 25% utilisation | routed layout |

The Eistor architecture, section 4, budgets 450 MOSFETs for the control and 2,700 for the macro, so
both are still over (design notes 6.2.5).

The drawn array and the routed logic are shown in the following pictures.

![gain-cell array](doc/gc_array.png)

![routed eistor_ctrl](doc/eistor_ctrl_layout.png)

The macro idles at 56.2 nA (energy bench, tt, 1.8 V, 37 C, sign-off run of commit 55eb35e). The
power bench's 3.82 uW with one row refreshed every 3.125 us (two refresh phases) gives, less the
idle power of 0.10 uW, 5.8 pJ per refresh phase, a figure computed from those two measured ones.
Average power is then 0.10 uW plus 11.6 pJ divided by the row refresh interval, 3.82 uW at
3.125 us and 0.21 uW at 110 us, the longest interval that the least measured retention (1,760 us
over 16 rows) allows. A port read of the stored sinusoid takes 5.53 pJ per byte (energy bench).

## 6. Cell model

The model bench runs once at each corner. It sweeps the schematic cell's storage node from -0.7 V
to vdd with the write bitline at vss and at vdd to get the leakage and the write device's part of
it, takes the node's capacitance at each level from a small-signal analysis, and writes one row of
cells through an 18 ns write pulse for the fresh levels. A read of row 7 of the extracted array,
its 16 cells preset to levels around the trip, with the reference plain, shifted down and shifted
up, gives the trip level, the margin's slope and the step. The fit writes the parameter file, and
Icarus runs the model through a worst-bias hold of a one and a zero. The extracted array then holds
a written row at the same bias until each storage node reaches its 40 mV margin level. Every deck
uses a gmin of 1e-17 S (design notes 9.1). The bench's figures at each corner are given in the
following table (model bench in the sign-off run, the same figures as the signoff sim runs of
design notes 9).

| Corner | Model retention (us) | Transistor retention (us) | Error | Storage capacitance at a one | Leakage at a fresh one |
|--------|----------------------|---------------------------|-------|------------------------------|------------------------|
| tt | 30,485 | 29,684 | 2.70% | 19.41 fF | 141 fA |
| ss_cold | 414,220 | 383,760 | 7.94% | 18.63 fF | 5.4 fA |
| ff_hot | 4,061 | 4,048 | 0.31% | 19.70 fF | 1,629 fA |
| sf_cold | 86,796 | 83,438 | 4.02% | 19.19 fF | 36.7 fA |
| fs_hot | 7,297 | 6,904 | 5.69% | 18.47 fF | 359 fA |

A stored one sets retention at every corner, and no zero reached its trip level within three
times the one's retention. These are nominal devices, so they lie above the worst of the 30
mismatch samples of the retention row. Over 200 dies drawn with the schematic cell's mismatch,
the weakest one of a die holds for 2,268 us at the least and 2,655 us at the median at ff_hot
(make model-dies at commit d5e427f, model, design notes 9.5).

## 7. Running it

The tools come with the chip machine image: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys,
OpenROAD with the OpenROAD flow scripts at FLOW_HOME, and `signoff`, the project's sign-off
command, which this project needs and does not contain. The Python packages of requirements.txt
(klayout among them, for the layout script) are installed by `make deps`, which both commands below
run first.

The main job loads the sinusoid of tests/cases/sine32.txt through the port at the typical corner,
reads it back, prints the bytes written and read, and plots them to doc/sine_readback.png:

    make sine

It is one ngspice run of the whole macro on one core. On a fresh clone of commit 034b234 with an
empty HOME it took 3,575 s (about 60 minutes), of which ngspice took 3,566 s, on the eight-core
machine while other simulations kept five to eight of its cores busy. On an idle machine the sine
at tt takes about 42 to 44 CPU minutes (the CPU table below), so expect 45 to 60 minutes. While
ngspice runs, nothing is printed after the make lines of the RTL, the Python packages, the drawn
array and the `signoff sim` command. At the end the run prints its measured levels and the
readback_typical and readback rows, then a table of the 32 bytes written and read and the count of
bit errors.

The test command runs the pytest tests and `signoff run` on every configuration in signoff/, then
prints the open items:

    make check

The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items, signoff/pending.

Records too long for the sign-off run on the model as make targets. `make model-dies` runs the cell
model over 200 dies at ff_hot, and `make selftest-screen` runs the self-test on the model over
planted weak cells and wait counts. `make selftest-transistors` runs the whole self-test once on
transistors at tt (schematic view, wait count 2, 414 clocks), in a copy of the project with the
weak cell of tests/cases/selftest_weak_cell.patch planted, and checks that the fail map flags its
row alone; it is one ngspice run of about two CPU hours, outside CI. Its first run (commit 683199d)
never started the test, because the logic's registers stayed unknown under d_cosim (design notes
4.7); with the deck fixed, its run at commit ca33be2 took 7,388 s (its result in section 3). `make
plots` draws the retention, shift and power plots of sections 4 and 5 from a retention run and the
sign-off run's values and logs. `make sine-tight` runs the sinusoid once at ff_hot with no device
bypass, reltol 1e-3 and a 0.1 ns step limit, and fails unless every byte reads back as in the
sign-off's sine rows. It has not been run yet. Runs outside the sign-off use benches/review.toml,
which adds the review and crossing corners, the cycle_energy bench and the tight sine. `make
crossings` runs each block's shortest bench once at the crossings.

The CPU time of each bench in the sign-off run of `bash .ci/run` on a clean clone of
commit 55eb35e is given in the following table, from ngspice's elapsed time of each one-thread
run (set-up included), beside that of commit 96f790b. The offset, model, flow and logic benches'
times were not read from this run's logs.

| Bench | Runs | Time of one run | CPU minutes in all | Commit 96f790b |
|-------|------|-----------------|--------------------|----------------|
| sine | 5 | 2,688 to 2,814 s | 230 | 2,501 to 2,649 s, 217 |
| retention | 60 | 172 to 267 s | 199 | 115 to 168 s, 139 |
| margin | 60 | 63 to 87 s | 75 | 36 to 51 s, 43 |
| cycle | 10 | 240 to 265 s | 42 | 114 to 157 s, 23 |
| power | 1 | 1,694 s | 28 | 1,260 s, 21 |
| access | 2 | 484 to 513 s | 17 | 393 to 423 s, 14 |
| shift | 5 | 171 to 178 s | 15 | 75 to 83 s, 7 |
| fixture_retention | 2 | 416 to 428 s | 14 | not in the sign-off |
| powerup | 2 | 353 to 372 s | 12 | 360 to 364 s, 12 |
| energy | 1 | 676 s | 11 | 498 s, 8 |
| fixture_margin | 2 | 171 to 172 s | 6 | not in the sign-off |
| ctrl | 5 | 53 to 64 s | 5 | 57 to 86 s, 6 |
| replica | 5 | 13 to 15 s | 1 | 7 to 8 s, 1 |

The run of commit 55eb35e took 6,412 s of wall time (106.9 minutes) and 807 core minutes, inside
CI's 120 minutes and far over the plan's 60. The cycle bench doubled with its 0.1 ns step
(design notes 1.11), and the fixture rows added 20 CPU minutes; most other benches took longer
despite fewer devices, which points to a slower or busier host than in the run of commit 96f790b
(design notes 5.8). Its core minutes are 48,054 s user and 363 s system time.

The last run, that of `bash .ci/run` on a clean clone of commit adb9781 with an empty HOME, on
the same netlists and benches, took 3,432 s of wall time (57.2 minutes) and 433 core minutes
(25,666 s user and 288 s system time), and 129 tests passed. Its sine runs took 1,593 to 1,636 s
and its shift runs 79 to 84 s, against 2,688 to 2,814 s and 171 to 178 s in the run of commit
55eb35e, which points to the host's load again. One run inside the plan's 60 minutes does not
show that the budget holds on a slower or busier host. The run of commit 96f790b is described
below.

That run, with an empty HOME, took 4,588 s of wall time (76.5 minutes) and 570 core minutes (33,987
s user and 217 s system time) on eight cores, inside CI's limit of 120 minutes and over the plan's
60 minutes of wall time and 300 core minutes. The macro's rows took 4,245 s and its three faults 297
s after them, and 117 tests passed. The benches are those of commit 5d28fe1 except the offset bench,
which now uses KLU (the same time points and figures, about a tenth less CPU, design notes 5.9), and
every worst figure of section 4 came out again. On the same benches and figures, the clean-clone
runs of commits 5d28fe1 and 774c54c took 125.7 and 68.3 minutes, and CI's own runs took 7,167 s for
commit ff06e62, more than its limit of 7,200 s for commit a9f7b92, and 3,576 s for commit ca33be2.
Each bench's time moves with the load of the virtual machine's host (design notes 5.8), which the
project cannot set. Keeping the sign-off within the plan's hour on a loaded host is the next step of
the work (Eistor architecture, section 7), and fewer devices in the macro shorten both the set-up
and the time steps of each whole-macro run (design notes 5.9).

What is still open is listed, with its reason, in signoff/pending, which CI prints.

## 8. Files

The repository is laid out as in the following table.

| Folder     | Content |
|------------|---------|
| cells/     | one SPICE subcircuit a block; eistor.spice is the macro |
| rtl/       | eistor_ctrl.sv, the byte pointer and the retention self-test |
| model/     | the real-number cell model, the macro model and the cell parameters fitted at ff_hot |
| layout/    | gc_array.py, the drawing of the gain-cell array |
| flow/      | the OpenROAD flow configuration, constraints and script of eistor_ctrl |
| benches/   | ngspice decks, the generator of the whole-macro decks, the model bench, Python post scripts, the logic bench, the datasheet plots and area estimate |
| signoff/   | eistor.toml, gc_array.toml, the locked limits copies, pending |
| tests/     | pytest tests, cases/ (own test inputs), fixtures/, faults/ |
| doc/       | design review, design notes, plots |
