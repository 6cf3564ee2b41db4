# bilateral-sense read path

The read path of a packet-buffer SRAM column in SKY130 (nfet_01v8 and pfet_01v8, 1.62 to 1.98 V, -40 to 105 C). One column holds 16 of our own 6T cells with a PMOS precharge and equaliser, and a 2:1 column mux is loaded by a second column. Test gates let a tester drive the sense lines. The sense amplifier is two half-size StrongARM latches, SA1 and SA2, on one pair of output nodes. SA2 reaches the sense lines and the outputs through straight or crossed transmission-gate pairs, so its offset can add to SA1's or cancel it while its signal always adds. Two configuration cells select SA1+SA2, SA1-SA2, SA1 or SA2. A set-reset latch, isolated from the amplifier by matched inverters, and one driver give data out. On a tester, a test-mode sequencer (`rtl/sequencer.sv`) sweeps the tester's differential for each configuration, writes the one whose trip is nearest zero and hands it back for storage, and a Python model (`model/`) predicts the combined configurations from the sub-units and estimates the differential for a 1e-9 read failure rate. The datasheet is `doc/datasheet.rst`.

```
 wl[15:0] pre_b        sel0 sel1                                 tg
    |       |             |                                      |
 col0: 16 bitcell + precharge -- column_mux --+-- sbl/sblb --+-- test_gate -- tbl/tblb
 col1: 16 bitcell + precharge -- column_mux --+              +-- precharge (pre_b)
                                                             +-- sense_amp -- outp/outn -- sr_latch -- out_driver -- dout
 se ------------------------------------------------------------>|  (drawn core, below)
 cfg_wl cfg_bl0/blb0 cfg_bl1/blb1 ------------------------------>|
        ^                                                                                               |
        +-- sequencer (test mode): dv_code, tester_req/tester_ack, trim <-- dout ------------------------+
```

| q1 q0 | Configuration |
|---|---|
| 00 | SA1+SA2 |
| 01 | SA1-SA2 |
| 10 | SA1 |
| 11 | SA2 |

The sense gate buffers se through two inverters into one enable en, which drives both tails and every reset PMOS, those of the outputs and those of the inner nodes, so every decision starts with the inner nodes at VDD whatever the last one was. A static select device under each tail and a header over each PMOS pair pick the sub-units.

## Drawn core

`layout/sense_amp.tcl` draws the amplifier core, `sense_amp`, as one Magic cell from the kit's device generators, and `make layout` writes `build/layout/sense_amp.gds`. Its floor plan, from top to bottom:

```
 +---------------------+--------------------------------+---------------------+
 | SA1 (mirror)        | output switch, output resets   | SA2                 |
 |  PMOS, header,      | SA2's outputs straight in      |  mirror of SA1      |
 |  output twist       |                                |                     |
 |  latch NMOS ABAB,   | input switch (1.0 um PMOS)     |                     |
 |  inner-reset PMOS   |                                |                     |
 |  input quad ABBA    |                                |                     |
 |  tail, select       | se -> rst_b -> en inverters    |                     |
 +---------------------+--------------------------------+---------------------+
 | cfg0 |  decode (q0 q1 -> sel, hdr_b, straight, cross)            | cfg1   |
 +-----------------------------------------------------------------------------+
```

SA1 and SA2 are mirror images about the cell's axis, and each sub-unit is also mirrored about its own axis with its p and n nets swapped. Each input pair is a 2 x 2 common-centroid quad with dummies at both ends of each row, and each latch NMOS pair is interdigitated, with the two inner-reset PMOS in the middle of the row in a narrow well joined to the PMOS row's. The straight and crossed tracks of both switches are of equal length, and each line of each shared output pair bridges once. `make picture` renders `doc/sense_amp_layout.png`.

![drawn core](doc/sense_amp_layout.png)

## Results

Every figure below is from one run of `.ci/run` on a clean clone, which runs `signoff run signoff/readpath.toml` (SIGNOFF OPEN) and `signoff run signoff/sense_amp.toml` (SIGNOFF PASS). The amplifier core is the extraction of the drawn core (capacitance only). The column, muxes, precharge, test gate, output latch and driver stay schematics with the kit's junction areas and estimated wire loads, which signoff reports as "met on the schematic" because not every cell is drawn. Every offset trip is the sense-line differential at se, found one 250 MHz cycle after a read of a 1 and again after a read of a 0, and the rows take the mean of the two. The datasheet (`doc/datasheet.rst`) holds the same table with its plots.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Checkerboard read back, every configuration | 0 errors | 0 | all five corners | extracted |
| Wordline rise to data out | 2.5 ns | 1.536 ns | ss_cold | extracted |
| Read path power at 250 MHz | 0.2 mW | 0.111 mW | tt | extracted |
| Sense enable to data out, 50 mV, every configuration | 1.2 ns | 1.103 ns | ss_cold | extracted |
| Same, drawn core's own configuration | 1.2 ns | 1.109 ns | ss_cold | extracted |
| Same at ss, 1.62 V, 105 C (own row) | 1.2 ns | 1.161 ns | SA2 alone | extracted |
| Amplifier energy per decision, SA1+SA2 | 200 fJ | 261.8 fJ (missed) | tt | extracted |
| Same in 32 checkerboard reads at 250 MHz (own row) | 200 fJ | 204.3 fJ (missed) | tt | extracted |
| Offset sigma SA1+SA2 before the search, 30 seeds | 15 mV | 14.34 mV | ff_hot | extracted |
| Offset sigma after the search, held pick, 30 seeds | 7 mV | 4.85 mV | ff_hot | extracted |
| Trip after a 1 less trip after a 0, largest (own row) | 1 mV | 0.73 mV | ff_hot | extracted |
| Model against transistors, each seed | 2 mV | 6.03 mV (missed, 8 of 150 samples) | ss_cold | model |
| Same without mismatch (own row) | 2 mV | 0.094 mV | fs_hot | model |
| Differential for a 1e-9 read failure rate (estimate) | | 30.0 mV | fs_hot | model |
| Systematic offset, every configuration (own rows) | 1 mV | 0.628 mV | SA2 at ff_hot | extracted |
| Correct reads at 1.4 V (stretch) | 0 errors | 0 | tt | extracted |
| Pre to post sigma ratio (stretch, 2.5) | | 2.96 | worst of each row | extracted |
| Sequencer bench failures, reset bench unknown outputs | 0 | 0, 0 | | RTL in Icarus |
| Sequencer period, setup and hold slack (5% derate) | 4.0 ns, 0 ns, 0 ns | 4.0, 0.150, 0.043 ns | slow, fast | routed flow |
| Sequencer router violations | 0 | 0 | | routed flow |
| Drawn core area (`sense_amp.area_um2`) | | 276.17 um² | | layout |
| Sequencer area on sky130hd | | 5,732 um² of cells, 12,915 um² die | | routed flow |

Rising and falling data out are within 0.020 ns of each other in every configuration and corner, and the least sense-line differential at se is 704 mV (ss_cold). One sub-unit alone has an offset sigma of 15.6 to 23.4 mV over the corners on the extracted core. An offset sample that reads its corner's shared model run takes 18.3 to 22.4 s of CPU on average at each corner, and the one that makes it 66 to 75 s. The whole run took 18 minutes on 8 cores. The drawn core is DRC clean and matches its schematic. The five planted faults are caught: SA2's output slip in the core's schematic and a crossed wire on the straight node of the layout, both by LVS, data out wired from q, by the typical read-back row, the output latch's input PMOS on outp drawn twice as wide, by SA1's systematic row (it also moves the model's noise estimate and dv_fail_mv), and ties given to the later configuration in the sequencer, by its bench.

Measured outside CI and kept in the design notes: the energy on the schematic is 175.7 fJ (sense run at tt); over 300 samples at ff_hot (`make fit`, extracted) the pre-search sigma is 14.68 mV and the held pick's 5.85 mV, the trips after a 1 and after a 0 differ by 0.84 mV at most, the model misses by 0.84 mV rms and 2.72 mV at most, 4 samples over 2 mV, and the linear fit of the combined trips on the sub-units' trips leaves 1.79 and 1.94 mV rms; and at the crossings beyond the five corners (`make crossings`, drawn core) every read is correct, with se to data out at most 1.161 ns, and the 4-seed offset runs give post-search sigmas of 5.2 to 7.3 mV. The missed rows are listed in `signoff/pending`, which CI prints.

## Setup and test

The project needs the machine's xschem, Magic, ngspice with its shared library, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool, which judges every row. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

```
make sim
make test
```

`make sim` builds the netlists, the drawn core and the column bench and reads the column at tt with the extracted core. `make test` installs pytest and pytest-xdist, runs the unit tests on every core and then `signoff run` on `signoff/readpath.toml` (the read path, kind models, with the offset bench and its model, the sequencer's Icarus benches and its flow) and `signoff/sense_amp.toml` (the drawn core, kind analog: DRC, LVS and its delay row).

Runs outside CI, each recorded in the design notes: `make branches` (supply charge of every amplifier device), `make contribution` (offset share of every device, `VIEW=--schematic` for the schematic), `make fit` (300 samples and the linear fit of the combined trips), `make crossings` (the crossings of supply, temperature and process beyond the five corners), `make switch-sweep` and `make crossing`. `make flow`, `make sequencer-bench` and `make sequencer-reset-bench` run the sequencer's flow and benches alone, `make sequencer-cases` writes the bench's cases from the model, and `make plots` draws the datasheet's plots from the last sign-off run.

The test case that checked that the offset bench fails without a seed is kept as an expected failure, because the bench must now run without one to give the systematic offset.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | column, sense_amp and readpath levels |
| rtl/ | the test-mode sequencer |
| model/ | the model of the configurations, the sequencer's rule and the noise estimate |
| flow/ | the stock OpenROAD flow script for the sequencer, its settings and constraints |
| layout/ | Magic script of the drawn core and its picture script |
| bench/ | sense and column decks, the offset bench and its fixtures, the sequencer's testbenches, the column plan and read check, the contribution, branch, fit, crossings and shift-table scripts |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | unit tests, cases and planted faults |
| doc/ | datasheet and its plots, design review and design notes |
