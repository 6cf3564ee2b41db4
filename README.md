# bilateral-sense read path

The read path of a packet-buffer SRAM column in SKY130 (nfet_01v8 and pfet_01v8, 1.62 to 1.98 V, -40 to 105 C). One column holds 16 of our own 6T cells with a PMOS precharge and equaliser, and a 2:1 column mux is loaded by a second column. Test gates let a tester drive the sense lines. The sense amplifier is two half-size StrongARM latches, SA1 and SA2, on one pair of output nodes. SA2 reaches the sense lines and the outputs through straight or crossed transmission-gate pairs, so its offset can add to SA1's or cancel it while its signal always adds. Two configuration cells select SA1+SA2, SA1-SA2, SA1 or SA2, and a set-reset latch and driver give data out.

```
 wl[15:0] pre_b        sel0 sel1                                 tg
    |       |             |                                      |
 col0: 16 bitcell + precharge -- column_mux --+-- sbl/sblb --+-- test_gate -- tbl/tblb
 col1: 16 bitcell + precharge -- column_mux --+              +-- precharge (pre_b)
                                                             +-- sense_amp -- outp/outn -- sr_latch -- out_driver -- dout
 se ------------------------------------------------------------>|  SA1 direct
 cfg_wl cfg_bl0/blb0 cfg_bl1/blb1 ------------------------------>|  SA2 through two swap_switch
                                                                 |  sense_gate, two cfg_cell
```

| q1 q0 | Configuration |
|---|---|
| 00 | SA1+SA2 |
| 01 | SA1-SA2 |
| 10 | SA1 |
| 11 | SA2 |

## Results

Every figure below is from the schematic (xschem leaf cells with the kit's junction areas, SPICE levels with estimated wire loads), in the run `signoff run signoff/readpath.toml` of the first cut. Nothing is drawn or extracted yet, so no figure is from a layout.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Checkerboard read back, every configuration | 0 errors | 0 | all five corners |
| Wordline rise to data out | 2.5 ns | 1.56 ns | ss_cold |
| Read path power at 250 MHz | 0.2 mW | 0.098 mW | tt |
| Sense enable to data out, 50 mV | 1.2 ns | 1.12 ns | ss_cold, SA2 alone |
| Amplifier energy per decision, SA1+SA2 | 200 fJ | 222.6 fJ (missed) | tt |
| Offset sigma SA1+SA2 before the search, 30 seeds | 15 mV | 12.1 mV | ff_hot |
| Offset sigma after the search, 30 seeds | 7 mV | 4.5 mV | ff_hot |
| Correct reads at 1.4 V (stretch) | 0 errors | 0 | tt |
| Pre to post sigma ratio (stretch, 2.5) | | 2.66 | worst of each row |

The least sense-line differential at se was 902 mV (ss_cold) and one sub-unit alone has an offset sigma of 16.9 mV (SA1) and 15.2 mV (SA2) at tt, from the same run. Two runs outside CI are kept in the design notes: the column bench at ss, 1.62 V and 105 C (`make crossing`, no error, 632 mV at se) and the swap switch's conductance sweep (`make switch-sweep`), whose conductance falls below 1 uS near mid-rail at ss_cold. The model and the test-mode sequencer are not built yet. They, the missed energy row and the other open items are listed in `signoff/pending`, which CI prints.

## Drawn core

`layout/sense_amp.tcl` draws the amplifier core as one Magic cell, `sense_amp`, from the kit's device generators, and `make layout` writes `build/layout/sense_amp.gds`. SA1 and SA2 are mirror images about the axis, with both swap switches between them. In each sub-unit the input pair is one common-centroid row (A B B A, a dummy finger at each end on its own diffusion), the latch NMOS are a B A A B row, and the PMOS latch pair, output resets and inner-node resets share one diffusion under the header. The gates that switch in every read (se_b, en, rst_b, rst) sit in one row under the sub-units on the axis, and the decode with the two configuration cells sits above. Every device size is a variable at the top of the script, named after its schematic device. `make picture` renders `doc/sense_amp_layout.png`.

`signoff run signoff/sense_amp.toml` passes DRC (Magic and the kit's KLayout deck), LVS and the planted fault.

| Figure | First cut | Second cut |
|---|---|---|
| Area | 735 um² | 491 um² |
| Wiring capacitance | 157 fF | 118 fF |
| Sense enable to data out, worst configuration | 0.96 ns tt, fails at ss_cold | 0.77 ns tt, 1.14 ns ss_cold |
| Amplifier energy per decision, SA1+SA2, tt | 407 fJ | 306 to 312 fJ |

The second cut reads at every corner but still misses the 200 fJ energy limit, and the design notes list the wire on each switching net.

## Setup and test

The project needs the machine's xschem, ngspice with its shared library, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool, which judges every row. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

```
python3 -m pip install pytest
make test
```

`make` builds the netlists, the drawn core and the column bench, `make sim` runs the column bench at tt, and `make test` runs the unit tests and `signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | column, sense_amp and readpath levels |
| layout/ | Magic script of the drawn core and its picture script |
| bench/ | sense and column decks, the offset bench, the column plan and read check |
| signoff/ | configuration, locked limits and pending list |
| tests/ | unit tests, cases and planted faults |
| doc/ | design review and design notes |
