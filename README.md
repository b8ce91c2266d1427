<!-- ------------------------------------------------------------------------
     README.md    Eistor datasheet and how to run it
     ------------------------------------------------------------------------ -->

# Eistor

Eistor is a 32-byte gain-cell eDRAM macro on SKY130 that stores one period of an implantable
stimulator's waveform, 32 samples of 8 bits for the stimulator's current DAC. It is loaded and read
through the stimulator's serial loader port, keeps its data for 50 us at 70 C between refreshes,
and idles at a few microwatts. A retention self-test (not built yet) lets a production tester
screen weak cells.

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
 | self-test (not built)  |  shift, inh |                                              |
 +------------------------+------------>+--+-----------------+--------------------+-----+
                                           |                 |                    |
          +----------------+  RWL[15:0]  +-v-----------------v-----------+   +----v-------------+
          | row_decoder +  |------------>| gc_array: 16 x 16 cells, REF  |   | write_driver x 8 |
          | wl_driver x 16 |  WWL a/b    | replica, timing replica,      |   | WBL park at vdd  |
          +----------------+             | dummy edge rows               |   +------------------+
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
The timing control is the composite of four leaf blocks: ctrl_input (pin receivers, edge pulses
and request capture), arbiter (requests, mutual exclusion, cycle registers), read_timing (read
wordline, replica strobe, time-out, port register load) and write_timing (write pulse, replica
rewrite). Its pulse lengths come from delay_rc, a res_high_po resistor charging a MIM plate. The
logic is SystemVerilog in rtl/ and runs in every transistor bench through ngspice's d_cosim with
Icarus Verilog.

The array is drawn with klayout.db by layout/gc_array.py, and every bench that holds it simulates
its capacitance-only extraction. The cell pitch is 3.4 um by 3.6 um, and rows are mirrored in
pairs, so each vss contact with its substrate tap and each read bitline contact serves two cells.
The reference column and the two timing columns are drawn as data columns at the right-hand edge,
and the 3 um MIM plate on tim lies over the top of the timing columns. The block measures
66.7 um by 67.1 um (4,476 um2, the drawn layout's figure gc_array.area_um2 in the sign-off run of
commit 96cf7f1), or 17.5 um2 for each of its 256 bits (doc/gc_array.png).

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
| fail_out      | out   | row fail map of the self-test (low while the self-test is not built) |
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

Each rising clock edge and each refresh edge sets a request and captures its row, phase, we and
d. When its cycle starts, these are copied into cycle registers that hold them to the end of the
cycle, and the request is cleared, so an edge that arrives while a cycle runs is kept and runs
next. A refresh edge that arrives during a port cycle therefore runs when that cycle ends, and a
port edge waits likewise. Every internal cycle (port read, port write or refresh phase) ends within
40 ns at ss, 1.62 V, 0 and 70 C, so a read 40 ns after a refresh edge never waits. A port write has
no read. Every write of a row, in either phase, also rewrites that row's reference and timing
replicas through a third write wordline. Refresh never changes what the pad shows. The host is
expected to move refresh on SRAM_clock falling edges.

## 3. Results

Every figure below comes from the sign-off run `signoff run signoff/eistor.toml` of commit
96cf7f1 in a clean clone (its time is given below), except where the run column names a
`signoff sim` run. The array is its capacitance-only extraction in every bench that holds it, and
the periphery is schematic. Mismatch rows draw 30 fixed-seed samples at each supply.

| Row | Limit | Result | Conditions | Run | Status |
|-----|-------|--------|------------|-----|--------|
| readback_typical | 0 bit errors | 0 | tt | sine | met |
| readback | 0 bit errors | 0 at every corner | five corners | sine | met |
| retention | >= 100 us | 1,760 us worst at 1.62 V, 2,950 us worst at 1.98 V, measured at the 40 mV trip | ff_hot, 30 samples at each supply | retention | met |
| retention_stretch | >= 300 us | as above | as above | retention | met |
| margin_one | >= 100 mV | 325 mV worst (1.62 V), 439 mV (1.98 V) | ff_hot, 30 samples at each supply, 50 us hold | margin | met |
| margin_zero | >= 100 mV | 179 mV worst (1.62 V), 251 mV (1.98 V) | as above | margin | met |
| access | <= 20 ns | 13.8 ns at 0 C, 11.6 ns at 70 C | ss_cold, read 40 ns after a refresh edge of an unwritten row | access | met |
| power | <= 4 uW | 5.05 uW | tt, 1.8 V, 37 C, sinusoid preset by .ic | power | missed (open) |
| read_energy (stretch) | <= 3 pJ | 6.91 pJ per byte, 93.1 nA idle | tt, reads of an empty array | energy | missed, gates nothing |
| shift_up | 40 to 80 mV | 56.4 to 68.2 mV | five corners, column fixture | shift | met |
| shift_down | 40 to 80 mV | 59.4 to 66.4 mV | five corners, column fixture | shift | met |
| model_retention | <= 20% | not built | | | open |
| logic_bench, logic_reset | 0, 0 | 0, 0 | Icarus | logic | met |
| route, setup and hold slacks | 0 violations, >= 0 ns | not built | | | open |
| margin_zero (gc_array) | >= 100 mV | 206 mV at ss_cold, 236 mV at tt, 275 mV at ff_hot, nominal devices | tt, ss_cold, ff_hot, extracted array, schematic periphery | margin in signoff/gc_array.toml | open (signoff refuses undrawn periphery) |

The project's own rows cover cases from the design review. They are listed in the following
table.

| Row | Limit | Result | Conditions | Run |
|-----|-------|--------|------------|-----|
| cycles_run | 0 | 0 cycles lost or run twice | densest legal sequence, five corners at 0 and 70 C | cycle |
| cycles_on_own_row | <= 1 ns | 0.001 ns of write wordline outside each cycle's own row and phase, 0.31 ns at ff_hot and 70 C (design notes 6.2.1) | as above | cycle |
| cycle_length | <= 40 ns | 21.0 to 38.2 ns, longest at ss_cold and 70 C | as above | cycle |
| powerup_readback | 0 bits | 0 | byte 1 written alone after power-up, tt and ss_cold | powerup |
| arbitration | >= 0.5 ns | 3.9 to 7.4 ns between the port read and the held refresh | five corners | ctrl |
| arbitration_order | >= 0.5 ns | 4.9 to 10.5 ns, port register loaded before the refresh writes back | five corners | ctrl |
| refresh_address_latched | >= 0.9 | 1.000 of vdd on the latched row bit | five corners | ctrl |
| replica_rewrite | <= 10 mV | 0.9 to 7.4 mV after 1000 rewrites | five corners | replica |
| shifted_read_errors | 0 bits | 0 in every sample | ff_hot, 30 samples at each supply, reads after the 50 us hold with the reference shifted down, then up | margin |
| offset_sigma | <= 8 mV sigma | 5.43 mV at tt, 5.06 mV at ss_cold, 5.38 mV at ff_hot | amplifier 0 behind its mux and REF gate, 30 samples | offset |

At the typical corner the sinusoid reads back bit-exact, as the following plot of the sine run at
tt in that sign-off run shows (drawn by benches/readback.py from its log).

![sine readback at tt](doc/sine_readback.png)

The write pulse measures 16.17 ns at tt, 18.71 ns at ss_cold, 13.90 ns at ff_hot, 13.25 ns at
sf_cold and 19.41 ns at fs_hot, a spread of 1.47:1 (ctrl bench). At the strobe the fresh one has
swung 657 mV at ff_hot and 1.62 V, with V(RBL) 0.96 V for a one, 1.64 V for a zero and V(REF)
1.44 V (margin bench, review run R1 on the extracted array, commit 0f23831).

The CPU time of each bench in that run is given in the following table, from ngspice's elapsed
time of each one-thread run (set-up included).

| Bench | Runs | CPU time of one run | CPU minutes in all |
|-------|------|---------------------|--------------------|
| sine | 5 | 2,565 to 2,718 s | 222 |
| retention | 60 | 108 to 175 s | 136 |
| offset | 90 | about 35 to 65 s (file times; the deck prints no elapsed time) | about 68 |
| margin | 60 | 33 to 54 s | 45 |
| cycle | 10 | 138 to 187 s | 28 |
| power | 1 | 1,350 s | 23 |
| access | 2 | 474 to 485 s | 16 |
| powerup | 2 | 374 to 393 s | 13 |
| energy | 1 | 522 s | 9 |
| shift | 5 | 94 to 121 s | 9 |
| ctrl | 5 | 65 to 81 s | 6 |
| replica | 5 | 8 to 13 s | 1 |
| logic | 1 | under 1 s | 0 |

The whole of `bash .ci/run` on a clean clone of commit 96cf7f1, with an empty HOME, took 5,879 s
of wall time (98.0 minutes) and 586 core minutes (34,825 s user and 318 s system time) on eight
cores, against the budget of 300 core minutes and CI's limit of 120 minutes. The macro's
configuration ran on six cores and the array's on two beside it. The time points of design notes
5.7 cut the sine runs from 3,553 to 3,736 s in the sign-off run of commit acc97b7, and the five
sine runs still set the run's length. The same decks take different times from run to run with
the machine's load. The retention runs, whose circuit changed only in the idle ladder, took 125 to
223 s in that run and 108 to 175 s in this one.

What is still open is listed, with its reason, in signoff/pending, which CI prints.

## 4. Running it

The tools come with the chip machine image: ngspice 45 with d_cosim, Icarus Verilog 13, and
`signoff`, the project's sign-off command, which this project needs and does not contain. The
Python packages of requirements.txt (klayout among them, for the layout script) are installed by
`make deps`, which both commands below run first.

The main job loads the sinusoid of tests/cases/sine32.txt through the port at the typical corner,
reads it back, prints the bytes written and read, and plots them to doc/sine_readback.png:

    make sine

The test command runs the pytest tests and `signoff run` on every configuration in signoff/, then
prints the open items:

    make check

The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items, signoff/pending.

Runs outside the sign-off use benches/review.toml, which adds the review and crossing corners, and
margin and retention on the column fixture (fixture_margin, fixture_retention). `make crossings`
runs each block's shortest bench once at the crossings.

## 5. Files

The repository is laid out as in the following table.

| Folder     | Content |
|------------|---------|
| cells/     | one SPICE subcircuit a block; eistor.spice is the macro |
| rtl/       | eistor_ctrl.sv, the byte pointer and self-test logic |
| layout/    | gc_array.py, the drawing of the gain-cell array |
| benches/   | ngspice decks, the generator of the whole-macro decks, Python post scripts, the logic bench |
| signoff/   | eistor.toml, gc_array.toml, the locked limits copies, pending |
| tests/     | pytest tests, cases/ (own test inputs), fixtures/, faults/ |
| doc/       | design review, design notes, plots |
