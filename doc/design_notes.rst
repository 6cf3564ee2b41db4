Design notes
============

These notes keep the design failures met while building the first cut, with
their cause and fix, the sizing attempts on a missed row, and the runs made
outside CI. Every figure is from the schematic. "Full run" means
``signoff run signoff/readpath.toml`` on the first-cut sources, "sense run" and
"offset run" mean ``signoff sim signoff/readpath.toml sense`` (or ``offset``)
``--corner tt`` on the sources of that step.

Amplifier offset
----------------

The first sa_half had a 1.5/0.25 um input pair and 0.64/0.15 um latch NMOS. A
trip search on four configurations and eight seeds at tt (one ngspice run a
seed, outside CI) gave SA1 trips of +75 to -29 mV, a sigma of about 37 mV, and
SA2 worse, against 17 mV planned for one sub-unit.

- Cause: the cross-coupled NMOS at minimum size dominate. With only the latch
  NMOS enlarged to 3/0.5 um, SA1's trips on the same seeds fell to within
  +-14 mV. Enlarging the input pair alone, or the PMOS pair, did much less.
- Fix: input pair 2.4/0.3 um and latch NMOS 1.6/0.3 um, each in two fingers on
  a shared drain. The full run gives 16.9 mV (SA1) and 15.2 mV (SA2) at tt, and
  12.1 mV before and 4.5 mV after the search at the worst corner (ff_hot).

Amplifier energy
----------------

The larger devices put the decision energy in SA1+SA2 over the 200 fJ limit.
The energy is integrated from the amplifier's own supply from se rising to the
end of its reset, and it is almost all charge on the inner and output nodes of
the two halves, which each took about 60 fC a decision. The sense gate took
about 17 fC. Attempts, each a sense run at tt:

1. Enable gating at minimum size, tail 0.84 um, latch PMOS 0.55 um: 185 fJ with
   the small devices of the first cut, then 256 fJ once the input pair (3/0.3)
   and latch NMOS (2/0.3) were enlarged for offset.
2. Input pair 2.4/0.3 and latch NMOS 1.6/0.3 in two fingers, halving the
   drain junctions on the inner nodes: 231 fJ.
3. Swap switches at 0.64/1.0 um and latch PMOS at 0.42 um: 222.6 fJ, the figure
   of the full run. The row stays open.

A breakdown with zero-volt probes in each half's supply branches (sense deck of
the full run, edited outside the project) gave, per half and decision, 34 fC
through the two inner-node resets, 15 fC through the two output resets and
8 fC through the header. Swapping drain and source of the latch NMOS, so that
the inner node has one finger region instead of two, changed nothing that
matters. Holding the resets off
for 0.3 ns after se falls, so that the tails are off first, cut about 12 fC in
all (about 22 fJ), which is the crowbar through the input pair at the end of a
decision. Driving the tails straight from se instead saved only 4 fC a half,
because the reset PMOS still turn on during the same falling edge. A 12-seed
search at tt with the latch NMOS at 1.0/0.3 um gave 209 fJ but 26 to 30 mV for one sub-unit, so shrinking the latch is no way out.
The next step is a reset that is released before the tails turn on and taken
back only after they are off, generated in the sense gate.

Offset bench speed
------------------

With alterparam and reset between decisions, one sample took 48 s of CPU,
because every reset parses the kit's models again. The tester and
configuration sources are now DC sources changed with ``alter``, which keeps
one mismatch draw without a reset, and a decision is a 3.4 ns transient with
the configuration cells' word line held on. In the full run one sample took
13.0 s on average and 14.9 s at most at ss_cold (16.4 s at most over all
corners), against 20 core-seconds.

Metastable decisions at a trip
------------------------------

The first offset run failed four samples with data out between the rails at
the sample time, in the last bisection steps. A decision within 0.25 mV of the
trip is slow by nature. The bench now reads data out as the sequencer's flop
does (above VDD/2 is a 1), reports the count as ``unsettled_decisions``, and
fails a sample with more than four. In the full run 27 of 150 samples had one,
two had two and one had three.

Benches
-------

- The kit inverter on data out was first wired in the order of our own cells.
  Its ports are A, VGND, VNB, VPB, VPWR and Y.
- Measurements written as ``.meas`` lines are not visible to the control
  block, so every measurement is a ``meas`` command inside it.
- The first energy window ran into the next cycle's configuration write.
- ``.ic`` on the latch took no brace expression, and the latch output is the
  top-level node ``q``.

Drawn core
----------

The first cut of ``layout/sense_amp.tcl`` passes DRC, LVS and its planted
fault, and works at tt, ff_hot and fs_hot, but it carries 157 fF of wiring.
Sense runs of the extracted core (``signoff sim signoff/sense_amp.toml sense``,
and the same deck with the wiring capacitors of chosen nets removed or scaled,
outside the project) gave:

- With all wiring removed, ss_cold reads in 0.78 to 0.91 ns, close to the
  schematic's 0.80 to 0.94 ns. With every wiring capacitor at 0.7 times its
  value the worst read is 1.25 ns, and at 0.5 times 1.15 ns, so this floor plan
  needs its switching nets at about half their present wiring to meet 1.2 ns.
- At ss_cold and sf_cold SA1 alone and SA2 alone stop following the input.
  After a decision rst falls 1.48 ns after se, against 0.70 ns on the
  schematic, because the three 0.42 um pull-ups of rst_b and the 0.42 um rst
  inverter drive 3.3 fF and 8 fF of wire, and outp then starts the next
  decision 0.2 V below outn. Removing the wiring of rst_b alone, of rst alone
  or of the four output nodes alone each brings the reads back, at 1.06 to
  1.48 ns.
- The first cut put the enable and reset gates in the top row, 20 um from the
  tails, with 15 fF on rst, and failed at ss_cold in every configuration. They
  now sit in a row under the amplifier.
- The two output bus lines first ran side by side and gave 3.6 fF between outp
  and outn. They now run 2.4 um apart, which leaves 2.2 fF, of which 1.5 fF is
  inside each sub-unit's latch.
- The decision energy at tt is 407 fJ against 231 fJ on the schematic: the
  output, inner, enable and reset nets, which all switch in a decision, carry
  about 70 fF of wiring together.

Second cut
----------

The second cut puts the switches between the sub-units and the enable and reset
gates in one row under them, and joins shared diffusion wherever a node allows
it (tail, latch NMOS pair, the six PMOS of a sub-unit, the inner nodes on li).
Wire capacitance from ``signoff extract`` on each switching net, in fF:

===========  =========  ==========  ======
Net          First cut  Second cut  Target
===========  =========  ==========  ======
outp, outn   7.7, 7.5   4.5, 4.7    3.5
outp2, outn2 5.6, 5.4   4.4, 4.5    2.5
inp2, inn2   6.5, 6.1   3.9, 3.5    2.5
sbl, sblb    5.0, 5.7   3.5, 3.4    3.0
xp, xn       4.1 - 4.5  1.75 - 1.89 1.5
rst          7.9        5.6         4.0
se_b, rst_b  5.1, 3.3   1.4, 1.6    2.0
===========  =========  ==========  ======

The enable is now one net for both tails (en, 4.0 fF), so it spans the full
width under the sub-units. Most of what remains is coupling inside the pairs:
the output and input lines of a sub-unit leave it 0.34 um apart, and each pair
meets its switch on parallel tracks. The next cut should take the pairs apart
vertically at the sub-unit edge and shorten the switch tracks.

Runs outside CI
---------------

- Trip after a read that left data out high. Eight tt seeds from the full run
  were searched again with the latch started at 1 instead of 0. All 32 trips
  agreed within one 0.25 mV bisection step. The matched inverters at the latch
  inputs give the amplifier the same load whichever bit is stored. The other
  corners were not run.
- Swap switch on-conductance (``make switch-sweep``, which runs
  ``bench/switch.sp`` through ``signoff sim``): one straight pair of the
  first-cut swap_switch, with 10 mV across it, swept from 0 V to VDD. The
  conductance collapses near mid-rail where Vtn + |Vtp| nears VDD.

  ========================  ==========  ==========  =====================
  Corner                    Least (uS)  Most (uS)   Below 20 uS
  ========================  ==========  ==========  =====================
  tt, 1.8 V, 27 C           46.7        584         nowhere
  tt, 1.4 V, 27 C           3.1         453         0.60 to 0.88 V
  ss, 1.62 V, -40 C         0.64        559         0.72 to 1.06 V
  ========================  ==========  ==========  =====================

  So the case of the design review holds: at ss_cold and at 1.4 V the output
  switch nearly opens while the shared nodes pass mid-rail, and SA2 is cut off
  from them for part of the regeneration. The rows that bear on it pass in the
  full run (se to data out 1.12 ns at ss_cold in SA2 alone, reads at 1.4 V, and
  both offset rows at ss_cold), but the split of weights between SA1 and SA2 at
  these corners is what the model will have to reproduce, and the switch stays
  an open item.
- Slow and hot crossing (``make crossing``, the column bench at ss, 1.62 V and
  105 C through ``signoff sim ... --corner ss_cold --at temp=105``): no read
  error, 1.55 ns from wordline to data out, 0.079 mW, and a least differential
  at se of 632 mV with t_ws = 0.5 ns, against the 150 mV target. The same run
  at 1.4 V also read without error (386 mV at se). t_ws was not shortened in
  this cut. In the full run the least differential at se was 902 mV (ss_cold).
