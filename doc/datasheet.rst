bilateral-sense read path
=========================

The read path of one packet-buffer SRAM column in SKY130, for 1.62 to 1.98 V
and -40 to 105 C. A column of 16 6T cells with its precharge feeds a 2:1
column mux, which a second column loads. Test gates let a tester drive the
sense lines. The sense amplifier is two half-size StrongARM latches, SA1 and
SA2, on one pair of output nodes. SA2 reaches the sense lines and the output
nodes through straight or crossed transmission-gate pairs, so its offset can
add to SA1's or cancel it while its signal always adds. Two configuration
cells choose one of four configurations, and a test-mode sequencer finds the
one whose offset is nearest zero on a tester. A set-reset latch and a driver
give data out.

.. code-block:: text

    wl[15:0] pre_b       sel0 sel1                              tg
       |       |            |                                   |
    col0: 16 cells + precharge -- column_mux --+-- sbl/sblb --+-- test_gate -- tbl/tblb (tester)
    col1: 16 cells + precharge -- column_mux --+              +-- precharge (pre_b)
                                                              +-- sense_amp -- sr_latch -- out_driver -- dout
    se ------------------------------------------------------------->|
    cfg_wl cfg_bl[1:0] cfg_blb[1:0] <-- sequencer (test mode) ------>|

Pins
----

Read path (``spice/readpath.spice``):

=================================  =========  ===============================================
Pin                                Direction  Function
=================================  =========  ===============================================
wl0 to wl15                        in         wordlines, each shared by both columns
pre_b                              in         precharge and equalise, active low
sel0, sel1                         in         column select, at most one high
tg                                 in         test-gate strobe from the timing generator
tbl, tblb                          inout      tester lines
se                                 in         sense enable, t_ws after the wordline
cfg_wl, cfg_bl0, cfg_blb0,         in         configuration cell write port
cfg_bl1, cfg_blb1
dout                               out        data out, high when sbl was above sblb
vdd, vss                           supply     1.62 to 1.98 V
vdd_sa                             supply     the amplifier's own supply, at vdd
=================================  =========  ===============================================

Sequencer (``rtl/sequencer.sv``, on the 250 MHz test clock):

=================================  =========  ===============================================
Pin                                Direction  Function
=================================  =========  ===============================================
clk, rst_n                         in         test clock, asynchronous reset
start                              in         starts a calibration
dout                               in         read path output
tester_req                         out        toggles with every new code or configuration
tester_ack                         in         set equal to tester_req by the tester once settled
settle[7:0]                        in         extra cycles after the acknowledge, static
trim[1:0], trim_valid              in         stored pick, written after reset
dv_code[7:0]                       out        signed tester differential in mV
test_mode                          out        asks the timing generator for calibration cycles
cfg_wl, cfg_bl[1:0], cfg_blb[1:0]  out        configuration cell write
best[1:0], done, fail              out        result
=================================  =========  ===============================================

Configurations
--------------

The two configuration cells are volatile and wake in any state. Every state
is a working configuration.

=====  =============  =====================================================
q1 q0  Configuration  Offset
=====  =============  =====================================================
00     SA1+SA2        both sub-units, offsets averaged (after reset)
01     SA1-SA2        both sub-units, SA2 crossed, offsets cancel in part
10     SA1            SA1 alone
11     SA2            SA2 alone
=====  =============  =====================================================

Read timing
-----------

One read takes a 4 ns cycle at 250 MHz, with 100 ps clock edges.

==================================  ===========================================
Event                               Time from the cycle start
==================================  ===========================================
pre_b low (precharge, latch reset)  0 to 1.0 ns
wordline and column select rise     1.1 ns
se rises                            t_ws = 0.5 ns after the wordline's 50% point
wordline falls                      1.75 ns
se falls                            3.6 ns
dout valid                          within 2.5 ns of the wordline's rise
==================================  ===========================================

The set-reset latch holds dout while the amplifier resets, so dout changes
only after the next se.

Test procedure
--------------

A part is calibrated once, at 1.8 V and 27 C, and keeps its pick over supply
and temperature.

1. Set the tester to hold both tester lines at VDD, and give the timing
   generator the calibration cycle: pre_b held high, both column selects low,
   tg high while the tester charges the sense lines and falling 0.2 ns before
   se. The sequencer asks for these cycles with test_mode.
2. Set ``settle`` to the cycles the tester needs after it reports a code, and
   assert ``start``.
3. For each configuration in the order SA1+SA2, SA1-SA2, SA1, SA2 the
   sequencer writes the configuration cells and sweeps ``dv_code`` from -64 to
   +64 mV in 1 mV steps. A positive code means that sbl is above sblb. The
   tester holds one line at VDD and the other at VDD minus the code.
4. At every new code the sequencer toggles ``tester_req``. The tester sets the
   lines, waits until they have settled and then sets ``tester_ack`` equal to
   ``tester_req``. The sequencer waits for the acknowledge through two flops,
   then ``settle`` cycles and the read path's latency, and samples dout once.
   A slow tester costs time only, because a trip after a read of a 1 and after
   a read of a 0 differ by 0.73 mV at most (Results), less than one code.
5. With z the number of codes that read 0, the trip is (2z - 129)/2 mV. A
   sweep is in range for z from 1 to 128.
6. The sequencer writes the configuration with the smallest trip magnitude
   (SA1+SA2, SA1-SA2, SA1, SA2 in that order on a tie) and raises ``done``. If
   no sweep is in range it raises ``fail`` and leaves SA1+SA2.
7. Read ``best`` and store it outside the read path, with its valid bit.
8. At every power-up, hold ``trim`` at the stored pick with ``trim_valid``
   high. The first state after reset writes it into the configuration cells.
   Without ``trim_valid`` the cells are written to SA1+SA2.

Each code costs six cycles after the tester's acknowledge (two of
synchroniser, ``settle`` and the read path's latency of two) plus the tester's
own lag. With settle = 2, one calibration takes 3,139 cycles (12.6 us at
250 MHz) with a tester that acknowledges at once and 16,039 cycles (64.2 us)
with one that lags by 25 cycles (``signoff sim signoff/readpath.toml
sequencer``, RTL simulation in Icarus).

Results
-------

Every figure is from one run of ``.ci/run`` on a clean clone, which runs
``signoff run signoff/readpath.toml`` (SIGNOFF OPEN) and ``signoff run
signoff/sense_amp.toml`` (SIGNOFF PASS). Extracted means the drawn amplifier
core's extraction (capacitance only) inside schematics of the column, muxes,
precharge, test gate, latch and driver. Offsets are over the same 30 seeds at
every corner. Each trip is the sense-line differential at se, found one
4 ns cycle after a read of a 1 and again after a read of a 0, with se low for
2.0 ns between them, and the offset is the mean of the two. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C),
ff_hot (1.98 V, 105 C), sf_cold (1.62 V, -40 C) and fs_hot (1.98 V, 105 C).

==========================================  ==========  =================  ========  ==========
Figure                                      Limit       Worst              Where     Source
==========================================  ==========  =================  ========  ==========
Checkerboard read, every configuration      0 errors    0                  all       extracted
Wordline rise to data out                   2.5 ns      1.536 ns           ss_cold   extracted
Read path power at 250 MHz                  0.2 mW      0.111 mW           tt        extracted
se to data out, 50 mV, every configuration  1.2 ns      1.103 ns           ss_cold   extracted
Same, the drawn core's own configuration    1.2 ns      1.109 ns           ss_cold   extracted
Same at ss, 1.62 V, 105 C                   1.2 ns      1.161 ns           SA2       extracted
Energy per decision, SA1+SA2                200 fJ      261.8 fJ (missed)  tt        extracted
Same in 32 checkerboard reads               200 fJ      204.3 fJ (missed)  tt        extracted
Offset sigma SA1+SA2, before the search     15 mV       14.34 mV           ff_hot    extracted
Offset sigma after the search, held pick    7 mV        4.85 mV            ff_hot    extracted
Trip after a 1 less trip after a 0          1 mV        0.73 mV            ff_hot    extracted
Model error, SA1+SA2 and SA1-SA2            2 mV        6.03 mV (missed)   ss_cold   model
Same without mismatch                       2 mV        0.094 mV           fs_hot    model
Differential for 1e-9 failures (dv_fail)                30.0 mV            fs_hot    model
Systematic offset, every configuration      1 mV        0.628 mV           ff_hot    extracted
Correct reads at 1.4 V (stretch)            0 errors    0                  tt        extracted
Pre to post sigma ratio (stretch)           2.5         2.96                         extracted
Sequencer bench failures                    0           0                            RTL
Sequencer unknown outputs after reset       0           0                            RTL
Sequencer clock period                      4.0 ns      4.0 ns                       flow
Worst setup slack, 5% derate                0 ns        0.150 ns           slow      flow
Worst hold slack, 5% derate                 0 ns        0.043 ns                     flow
Router violations                           0           0                            flow
==========================================  ==========  =================  ========  ==========

The rows without mismatch, the trip after a 1 less the trip after a 0, the
row at ss, 1.62 V, 105 C and the energy in reads are our own design targets
beside the specification's rows. The energy in reads is the amplifier's own
supply (vdd_sa) over the 32 SA1+SA2 reads of the checkerboard, a decision a
cycle. Rising and falling data out are within 0.020 ns of each other in
every configuration. The least sense-line differential at se is 704 mV
(ss_cold), against 150 mV planned. One sub-unit alone has an offset sigma of
15.6 to 23.4 mV over the corners. The model misses 2 mV in 8 of the 150
samples (30 seeds at five corners), by up to 6.03 mV, and meets it on every
seed at tt.

================================  ===========================================
Area                              Figure
================================  ===========================================
Drawn amplifier core              276.17 um2 (``sense_amp.area_um2``)
Sequencer, routed on sky130hd     5,732 um2 of cells (631 cells, 97
                                  flip-flops) in a 12,915 um2 die
================================  ===========================================

dv_fail_mv is an estimate: the held configuration's residual offset plus six
sigmas of input noise from ``.noise`` at the amplifier's bias point. The
noise sigma is 0.9 to 3.5 mV over the corners.

Plots
-----

The plots are made by ``make plots`` (``doc/plots.py``) from the same run.

.. image:: offset_search.png

Offset of SA1+SA2 and of the held pick at ff_hot, the corner with the widest
spread before the search, on the extracted core.

.. image:: sense_delay.png

The slower edge of data out for each configuration and corner, on the
extracted core. SA2 alone is the slowest, because it reaches the shared nodes
through the output switch.

.. image:: dv_fail.png

dv_fail_mv of every seed at every corner (model, noise estimate), with the
largest marked.

.. image:: sense_amp_layout.png

The drawn amplifier core (``make picture``).

Not verified
------------

- The model's agreement with the transistors misses the specification's
  2 mV in 8 of 150 samples, by up to 6.03 mV at ss_cold. Over 300 seeds at
  ff_hot it misses by 0.84 mV rms (``make fit``, extracted core).
- dv_fail_mv is an estimate. ngspice has no periodic noise analysis and its
  devices are silent in a transient, so the input noise is taken from
  ``.noise`` at a held bias point and integrated up to the decision's
  integration bandwidth.
- Only the amplifier core is drawn and extracted (capacitance only). The
  columns, muxes, precharge, test gate, output latch and driver are
  schematics with the kit's junction areas and estimated wire loads.
- The sequencer is simulated as RTL against a behavioural read path. Its
  gate-level netlist from the flow was not simulated, and no tester was
  connected to the transistor-level read path through it.
- The energy per decision misses its limit (Results), at +-50 mV and in
  reads. The drawn core's wiring takes it from 175.7 fJ on the schematic to
  262 fJ at +-50 mV.
- Each trip follows one earlier read. Trips after several reads of one kind,
  or after se has been low for longer than 2.0 ns, were not searched.
- Mismatch is judged on 30 seeds at each corner. Sigmas from 30 samples lie
  up to about 25% above the true value at their 95th percentile.
