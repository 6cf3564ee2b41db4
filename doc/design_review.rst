Design review
=============

The plan of the read path was reviewed before any circuit was drawn. It was
read three times, independently, by readers who had only the requirements and
the plan, and each reading looked for one kind of fault: ordinary operation,
limits and mode changes, and budgets. Every finding was worked through as a
concrete case and kept only if its failure could be shown with numbers. Nothing
was simulated in the review itself, so the figures below are the review's
estimates from hand analysis and the PDK's data, not measurements. All ten
findings of the first reading were folded into the plan before design work
began, and no limit was eased. Several budgets closed on recomputation: the
read chain at ss_cold (about 1.0 ns from wordline to dout and 0.6 ns from se to
dout), the decision energy (125 to 160 fJ), the read power (about 0.08 mW with
both columns' bitlines at full swing), the best-of-four statistic after 1 mV
rounding and its window (0.26 of one sub-unit's sigma), the polarity of the
crossed path, and 17 mV per sub-unit from near-minimum input pairs within two
column pitches. A second reading of the fixed plan found three more cases,
which are tracked with their status in the second table.

.. list-table:: First reading
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In SA2 alone (11) the tail of SA1 is off, but its inner-node reset is
       driven by its own enable and holds those nodes at VDD. When a shared
       output falls below VDD - Vtn, the latch NMOS of SA1 conducts from the
       held inner node into that output. The low output stops at 0.1 to
       0.36 V and 30 to 160 uA flow while se is high, which is 100 to 500 fJ a
       cycle (review's estimate).
     - serious
     - Every reset PMOS of both sub-units is driven by the common enable
       (``rst``). The gated enable drives the tail only.
     - ``bench/sense.sp`` in SA2 alone at tt and ss_cold, probing the low
       shared node (within 10% of the rail) and the amplifier supply current
       after the decision. Read power in SA2 alone from ``bench/column.sp``
       (read_power).
   * - R2
     - SA1 has no swap switch, so its PMOS latch pair acts in every
       configuration. SA2 alone then measures a2 + p2 + p1, and no per-corner
       weight can remove p1 seed by seed. The PDK's pfet mismatch gives a
       minimum pair 10 to 20 mV at the input. Even with p1 at 4 mV the 2 mV
       agreement row fails in every 30-seed draw (review's estimate).
     - serious
     - The PMOS pair of each sub-unit sits behind a header, which a static
       decode level (``hdr_b``) turns off when that sub-unit is not selected.
     - model_agreement (model_error_mv at tt on 30 seeds) and a model unit test
       with a latch term. Built: every single configuration holds one
       sub-unit. model_agreement still misses, by up to 6.03 mV on the second
       core (U3). Listed in signoff/pending.
   * - R3
     - The sense lines had no precharge of their own, and the column select
       rises after the bitline precharge ends. A sense line left at 0 V by the
       last test write, or pulled low by the last read, shares its charge with
       the bitline. On a checkerboard the differential at se drops from 100 mV
       to about 28 mV, and the first read after a write starts 0.4 to 0.7 V
       against the data (review's estimates).
     - serious
     - A precharge and equaliser on sbl and sblb, clocked by pre_b.
     - ``bench/column.sp``, whose first read after the write has the opposite
       data, and which prints min_diff_mv for every read at every corner
       (function_tt, function).
   * - R4
     - The swap switch had only ``straight`` and ``cross``. In SA1 alone (10)
       both are 0, and with each used as the complement of the other every PMOS
       half is on. This shorts sbl to sblb and outp to outn, and every read in
       SA1 alone fails.
     - serious
     - sense_gate drives straight, straight_b, cross and cross_b, and the
       configuration table sets the level of every gate.
     - ``bench/sense.sp`` in SA1 alone (sense_delay). ``bench/column.sp``
       reads in every configuration (function_tt, function).
   * - R5
     - The test gates were to turn off 0.2 ns before se under control of the
       sequencer. One flop gives one edge a cycle, and the clock-to-Q of
       dfrtp_1 spreads by 0.45 ns between the fast and slow corners. At ss the
       gates would turn off after se, and the amplifier would decide with the
       tester still attached.
     - serious
     - tg is a clock of the timing generator, like pre_b and se. The sequencer
       only raises test_mode.
     - ``bench/offset.py`` drives tg as a clock with the timing of the column
       bench (offset_sigma_pre, offset_sigma_post). The sequencer bench
       checks that test_mode changes only between sweeps, with no failure in
       the full run.
   * - R6
     - With rst_n asserted during the SA1 sweep the cells keep 10 while
       ``best`` resets to 00. Asserted while cfg_wl is high, it can half-write
       a cell. After power-up with reset held, ``best`` and the cells
       disagree.
     - serious
     - Reset is released through a two-flop synchroniser, and the first state
       after reset writes 00 (SA1+SA2). cfg_wl falls one cycle before the write
       data changes.
     - sequencer_reset in Icarus, with rst_n asserted in every sweep and
       during a write, checking the 00 write that follows. Built, with no
       unknown output and no failed check in the full run (T4).
   * - R7
     - The output swap switch carries the shared nodes through mid-rail during
       regeneration. Vtn + \|Vtp\| is about 1.5 V at 1.4 V typical and an
       estimated 1.75 to 1.95 V at ss_cold. Near the combined trip SA2 can lose
       its hold on the shared nodes, and the two sub-units can fight.
     - serious at 1.4 V, likely at ss_cold
     - The on-conductance of the switch is swept over 0 to VDD at ss_cold and
       at 1.4 V typical before it is sized, outside CI, and recorded. Reads at
       1.4 V are marked at risk.
     - ``make switch-sweep`` (recorded in the design notes): the least
       conductance is 0.64 uS at ss_cold and 3.1 uS at 1.4 V, so the case
       holds. read_low_supply and sense_delay at ss_cold pass.
       The second core's model carries the switch PMOS and the crossed
       NMOS as terms, and still misses by up to 6.03 mV at ss_cold (U3).
       Listed in signoff/pending.
   * - R8
     - The trip of the sequencer (-64 plus the count of zeros) was a ceiling,
       while the offset bench rounded. Trips of +2.6 and -2.6 mV give a tie in
       one and SA1-SA2 in the other. In 5% of seeds the picks differ, so 79%
       of 30-seed draws contain a disagreement. A trip of -64.3 mV is in range
       for one and out of range for the other.
     - minor in mV, but fails sequencer_bench
     - Both use one rule. The trip in half millivolts is 2z - 129, in range
       for z from 1 to 128, and the offset bench emulates the sweep.
     - ``tests/test_offset.py`` checks the rule at ±0.3, ±2.6 and ±64.3 mV.
       The same cases run in the sequencer bench against the model's pick,
       with no failure in the full run.
   * - R9
     - t_ws was to be set at the slowest locked corner. Read current is 21%
       lower at ss hot than at ss cold (slopes of the PDK's Liberty data), so
       at ss, 1.62 V and 105 C the differential at se is 79 mV where 100 mV was
       planned.
     - minor
     - t_ws is set at the ss, 1.62 V, 105 C crossing, which is run outside CI
       and kept as a recorded case. The target at se is raised to 150 mV, six
       sigma of one sub-unit.
     - ``make crossing`` (recorded in the design notes): 632 mV at se and no
       read error at ss, 1.62 V, 105 C with t_ws = 0.5 ns. min_diff_mv is
       printed at every locked corner by ``bench/column.sp``.
   * - R10
     - At 20 core-seconds a sample, the offset bench allows only about 0.4 s
       for each transient. With the bitcells in the deck a sample costs about
       80 s and CI about an hour. A model fault naming all three offset rows
       takes CI to 33 minutes.
     - minor, serious if the cells are in the deck
     - The offset deck holds the amplifier, the sense-line precharge, the
       test gate and both muxes, with the bitlines as lumped capacitance. One
       sample is timed at ss_cold before the bench lands. The model fault
       names model_agreement alone.
     - Every sample prints its CPU time. With sr_latch and out_driver in the
       deck (S2), the full run took 13.0 s a sample on average and 14.9 s at
       most at ss_cold (design notes).

.. list-table:: Second reading
   :header-rows: 1
   :widths: 5 29 8 24 18 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - The sequencer gives the tester one 4 ns cycle for each step and does
       not wait for it to settle. A tester that lags by 100 ns (25 cycles)
       leaves every sample with the differential of 25 steps earlier, and every
       trip reads 25 mV high. With true trips of 0 in SA1+SA2 and -25 mV in
       SA1-SA2 the sequencer records +25 and 0 mV and writes SA1-SA2, the worse
       of the two. The return from +64 to -64 mV at the start of each sweep
       adds to the error.
     - serious
     - After every code or configuration change the sequencer waits for a
       tester-ready input or a programmable settling count before it samples
       dout.
     - sequencer_bench with a tester that lags by 25 cycles.
     - Built as the toggle handshake of T2 followed by the settling count.
       No failure in the full run.
   * - S2
     - The offset bench left out the set-reset latch, whose input load depends
       on the previous bit, because the channel of a NAND input NMOS is either
       formed or not. That is up to about 1 fF on output nodes of about 15 fF,
       and it shifts the trip by several millivolts according to the last
       read.
     - serious
     - sr_latch buffers outp and outn through a matched pair of inverters
       ahead of the storage, so the amplifier sees the same load whatever bit
       is stored. The offset bench holds sr_latch, out_driver and
       the kit inverter on dout, and every decision starts with dout at 0, as
       in the upward sweep of the sequencer.
     - ``bench/offset.py`` (offset_sigma_pre, offset_sigma_post).
     - Fixed in the circuit, and the offset bench includes the latch. Every
       decision of the bench follows a read of a 1 or of a 0 one cycle
       earlier, and the two trips differ by 0.73 mV at most over 150 samples
       (trip_history, extracted, U6).
   * - S3
     - The offset bench searches again at every corner, but a shipped part
       keeps one pick over supply and temperature. With o1 = o2 = 30 mV and
       weights of 0.5 and 0.5 at test, SA1-SA2 trips at 0 and is picked. If
       the weights are 0.6 and 0.4 at 1.62 V and -40 C, the same pick trips at
       6 mV, and a fresh search could report less.
     - serious
     - For each seed and process the pick is made at the test condition of the
       datasheet, and that configuration is then measured at the supply and
       temperature extremes. The worst sigma is held to 7 mV.
     - offset_sigma_post from ``bench/offset.py`` with the pick held.
     - Built. The bench picks at the test condition of the corner's process
       and judges the held configuration at the corner (best_mv), and prints
       search_mv for a fresh search beside it.

The plan was changed after the first cut was measured, and the changed plan
was reviewed again in the same way by one reader, with two more cases taken
from the first cut's own measurements. The table keeps those six cases, with
what was built for each and what covers it now.

.. list-table:: Review of the changed plan
   :header-rows: 1
   :widths: 5 27 8 22 20 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - Removing the reset crowbar saves about 12 fC, which leaves about 201 fJ
       on the schematic and more once wired, against 200 fJ extracted, and the
       first cut's branch breakdown added up to more than the charge taken from
       the supply, so it could not show where to cut.
     - serious
     - Measure the breakdown again branch by branch, cut the crowbar with rst
       from the sense gate, shrink the latch NMOS once the input pair
       dominates, keep the inner-node resets unless the trip shows no memory
       without them, and measure the drawn core's energy when it extracts.
     - sense_energy on the schematic and the extracted core; ``make branches``;
       the design notes (energy measurement and attempts).
     - The breakdown now adds up exactly. The first cut's window ended before
       its reset did: measured to the next decision it took 236.5 fJ, not
       222.6 fJ. Four schematic steps reach 215.6 fJ; the rst driver costs
       about as much as the crowbar it removes. The inner-node resets stay
       (2.1 mV of memory at ss_cold without them), now PMOS to VDD (U6). The
       first drawn core took 343 to 344 fJ (third cut), and the second core
       takes 261 to 262 fJ (U1, U6). Open, listed in signoff/pending with its
       attempts.
   * - T2
     - A tester-ready level says nothing about which code has settled, so a
       tester lagging 25 cycles gives stale zeros and a wrong pick.
     - serious
     - A toggle handshake (tester_req, tester_ack through two flops) and a
       settling count before each sample.
     - sequencer_bench with a tester that lags by 25 cycles.
     - Built. The sequencer bench runs every case with a tester that
       acknowledges 25 cycles late and starts at -100 mV, then with an
       immediate one, and reports no failure (``signoff sim
       signoff/readpath.toml sequencer``). With the acknowledge not waited
       for, a copy of the RTL gives 7747 failures.
   * - T3
     - No latch answers both edges of data out in one gate, and a PMOS gate on
       one output with an inverter on the other is about 1.3 mV of systematic
       offset for 0.1 fF of imbalance.
     - serious
     - q pulled up from the falling set node, pulled down through one
       inverter from the reset node, with a keeper and dummies for equal
       loads; one inverter of skew allowed.
     - sense_delay per edge (skew_ns in the sense bench), the systematic
       offset without mismatch (``--samples 0``), and trip_history (a real
       previous read in every decision, 30 seeds at every corner).
     - Built in another form, because the latch of the plan made the trip
       depend on the stored bit (up to 19 mV at ff_hot): the outputs dip to
       mid-rail before they resolve, so the direct PMOS conducts during the
       decision. Matched inverters are the only load on the outputs, data out
       is one inverter from qb, and rising and falling data out are within
       0.03 ns at every corner. After a real read of a 1 or a 0 the trips agree
       within 0.73 mV at every corner (U6).
   * - T4
     - The configuration cells are volatile, so a part that wakes in the field
       holds a different configuration from the one picked at test.
     - serious
     - trim[1:0] and trim_valid hand back a stored pick, written after reset.
     - sequencer_reset: restore after reset, reset mid-sweep and mid-write.
     - Built. The reset bench restores each of the four trims, resets in every
       sweep with and without a trim and twice with cfg_wl high, and sees no
       unknown output and no failed check (``signoff sim
       signoff/readpath.toml sequencer_reset``).
   * - T5
     - SA2 alone had about 10 mV more offset than SA1 alone (19.7 against
       16.8 mV over 300 samples at ff_hot), and a fresh draw gave a pre to post
       ratio of 2.19.
     - serious for the ratio, the post-search sigma and the model
     - Make the input pairs dominate, with an offset contribution table at tt
       and ss_cold to show the shares.
     - ``make contribution``; ``make fit`` (300 samples at ff_hot).
     - SA2 alone is now 16.5 mV against SA1's 15.1 mV (1.09), and the ratio
       is 2.45 (300 samples, ff_hot, schematic). The latch NMOS still take
       about two thirds of the variance.
   * - T6
     - The best linear fit of SA1+SA2 and SA1-SA2 on the sub-units' trips
       left 1.6 to 1.9 mV rms, so a model fed the sub-units' trips cannot
       agree within 2 mV on every seed.
     - serious for model_agreement
     - Bring the residual to 0.7 mV rms or less before the model is written.
     - ``make fit``; then model_agreement.
     - Open. 1.06 and 1.24 mV rms (300 samples, ff_hot, schematic). The latch
       NMOS weigh about 0.40 to 0.45 in SA1+SA2 against 0.50 for the input
       pairs, and a latch large enough to bring the fit to 0.5 mV costs
       40 fJ. The model is built with weights from the bias point (0.5 and
       0.5 at every corner), and on the drawn core its largest error over
       30 seeds is 5.0 to 8.12 mV over the five corners (model_agreement in
       the full run), where no pair of weights gets below 5.6 mV at tt. The
       second core's model carries the parts that do not average (U3, U4).
       Open, listed in signoff/pending.

The plan was changed again after the first drawn core was measured: a compact
second core that spends less charge, a model that carries the parts of a
sub-unit's trip that do not average, and later a 16-column macro. One reader
with only the specification and the changed plan worked its cases from the
first drawn core's figures. U2 and U5 belong to the macro, which is not built
yet. U6 came later, from the offset bench run at the read timing.

.. list-table:: Review of the second core and the macro
   :header-rows: 1
   :widths: 5 27 8 22 20 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - U1
     - Wiring alone cannot close energy. The first drawn core's wiring costs
       71 fC, and its schematic already spends 120 fC of device charge
       against the 111 fC that 200 fJ allows. A latch NMOS shrunk to save
       charge raises the pre-search sigma from 12.8 to about 15.5 mV.
     - serious
     - A charge budget per node on the schematic, 73 fC for a 180 fJ target
       and 84 fC at the limit, taken first from the sense gate and the
       reset network, before the core is drawn.
     - ``make branches`` per node on the schematic with estimated wiring;
       sense_energy on the extracted core.
     - Four schematic steps took the charge from 119.8 to 86.3 fC (155.3 fJ),
       and the gate and channel charge alone is 67.9 fC. Three drawn cuts in
       276 um2 end at 236 to 238 fJ, the excess being 93 fF of wiring, and
       the PMOS inner resets of U6 take the drawn core to 262 fJ. Open,
       listed in signoff/pending with its attempts (design notes, second
       core).
   * - U2
     - The macro bench at the column bench's length takes 32 to 48 minutes a
       corner in one ngspice process.
     - serious
     - The shortest deck that writes and reads a checkerboard, with its CPU
       a corner measured before it lands.
     - The macro bench's CPU a corner and the CI time.
     - Not built: the macro comes after the second core.
   * - U3
     - The 2 mV row judges 300 predictions. At 0.5 mV rms of model error the
       worst of 300 passes 1.5 mV only about half the time, and trip
       quantization and parameter error add to it.
     - serious
     - Model error budget: 0.35 mV rms of non-averaging residual at every
       corner, parameters within 0.15 mV, trips on a 1/8 mV grid where the
       CPU allows.
     - model_agreement at five corners; ``make fit`` at ff_hot.
     - The sensitivity run's combined trips are searched on the 1/8 mV grid
       and a sample's trips on 1/4 mV. With periodic trips the model's error
       is 0.8 to 1.5 mV rms and up to 6.03 mV, 8 of 150 samples over 2 mV
       (30 samples a corner, extracted). Open, listed in signoff/pending.
   * - U4
     - A circuit that averages the latch NMOS needs about 13 times their gate
       area, and a model that splits each trip needs more searches a sample.
     - serious
     - The model carries the parts that do not average, from a sensitivity
       run and each sub-unit's trip with part of its mismatch removed; its
       CPU goes into the CI budget.
     - cpu_s at ss_cold; model_agreement; the attempts tables.
     - Built: latch parts, terms for the tester PMOS, output resets and
       switches, share shifts and the configurations' own offsets. The PMOS
       inner resets of U6 are no longer a part. The sensitivity run is made
       once a corner and shared by its samples, and a sample takes
       18.3 to 22.4 s of CPU on average in the clean-clone run of ``.ci/run``.
       No circuit remedy was tried.
   * - U5
     - At 16 columns about 300 flops hang on the sequencer's sweep strobe and
       configuration index, and the one-column setup slack of 0.150 ns may
       not hold.
     - serious
     - The strobe and index registered per column group a cycle early; the
       flow signs off the 16-column build.
     - sequencer_flow at 16 columns, slow and fast corners with 5% derate.
     - Not built: the macro comes after the second core.
   * - U6
     - Trips came from the operating point. At 250 MHz the NMOS inner resets
       had not settled (sigma 17.6 to 20.1 mV).
     - serious
     - PMOS resets on en, trips found in periodic operation.
     - offset rows, trip_history
     - Met, 14.34 and 4.85 mV.
   * - U7
     - Reads at tt take 204.3 fJ a decision with the PMOS inner resets.
     - minor
     - None landed, three attempts.
     - read_energy
     - Open. A resized core met it but redrew the 30 CI seeds, which then
       missed the offset rows.
