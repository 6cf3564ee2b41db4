Design notes
============

These notes keep the design failures met while building the read path, with
their cause and fix, the sizing attempts on a missed row, and the runs made
outside CI. Each figure names the run that made it and says whether it comes
from the schematic or the extracted core. "Sense run", "column run", "offset
run" and "branch run" mean ``signoff sim signoff/readpath.toml sense``
(``column``, ``offset``, ``branches``) at the corner given, with
``--schematic`` where the figure is from the schematic. ``make branches``
gives the supply charge of every amplifier device over one SA1+SA2 decision,
``make contribution`` the offset share of every device, ``make fit`` the
300-sample sigmas and linear fit.

Energy measurement
------------------

The first cut integrated the amplifier supply from se rising to 0.35 ns after
se fell. The reset was still recharging the inner and output nodes then, so
the 222.6 fJ of the first cut's full run left part of the decision out, and
its second window ran into a configuration write. The sense bench now has a
spare SA1+SA2 read in cycle 3, and both windows run from se rising to just
before the next se. The first cut measured this way (branch run at tt,
schematic) takes 131.4 fC, 236.5 fJ. ``bench/branches.py`` gives every device
of the amplifier its own zero-volt supply branch and integrates it over the
same window, and its branches add up to the supply's charge exactly.

=============================  ===========  ===========
Branch, fC a decision (tt)     First cut    Second cut
=============================  ===========  ===========
Header, each half              8.4          5.2
Output reset, losing side      19.3         15.1
Output reset, winning side     -4.8         -3.9
Inner-node resets, each half   33.9         27.9
Sense gate                     17.7         31.0
Total                          131.4        119.8
Energy at 1.8 V (fJ)           236.5        215.6
=============================  ===========  ===========

The second cut's sense gate spends 4.9 fC on se_b, 8.5 fC on en, 7.8 fC on
rst_b and 9.7 fC on rst, which drives the eight reset gates. The first cut's
gate drove only the two enables; its resets hung on se, which the timing
generator pays for, and it paid a crowbar instead.

Amplifier energy, second cut
----------------------------

Attempts on the schematic, each a sense run at tt (the 200 fJ limit applies to
the extracted core, 170 fJ is the schematic target):

1. rst from the sense gate, enables through an inverter of se and two NOR
   gates, and the first output latch (below): 254.3 fJ. The rst driver and the
   NOR gates cost 36 fC in the gate against 17.7 fC, more than the crowbar
   they remove.
2. Latch NMOS at 2.0/0.15 um in place of 1.6/0.3 um and the final output
   latch: 230.2 fJ.
3. Enables from NAND gates on se, so that the clock pays for their gates:
   228.8 fJ, and 0.06 ns faster.
4. One enable for both tails, with a static select device (sel, 1.68/0.15 um)
   below each tail: 215.6 fJ. This is the schematic figure of the final circuit.

Tried and not kept:

- Inner-node resets removed: 222.6 fJ against 246 fJ at that step, but the trip
  then depends on the previous read. A two-cycle transient (a read at
  +-50 mV, the reset, then the search) gave trips after a 1 and after a 0
  2.1 mV apart at ss_cold and 0.25 mV apart at tt, against 0.125 mV with the
  resets, so they stay.
- Input pair 1.6/0.3 um: -23 fJ, but one sub-unit's predicted sigma rises to
  21 mV.
- Tail at 0.64 um: -4 fJ, 0.06 ns slower at ss_cold. Switches at 0.42/0.64 um:
  -7 fJ, with a larger switch share of SA2's offset.
- rst as a third input of the enable gates, which orders the edges by logic:
  +22 fJ and 0.08 ns.
- Latch NMOS 2.6/0.15 um with 1.5 um switch PMOS, for matching (below): +17 fJ.

On the drawn core the wiring of the switching nets adds the rest: 407 fJ with
the first cut, 306 to 312 fJ with the second and 343 to 344 fJ with the third,
which is kept for its symmetry (sense runs at tt, extracted; see Drawn core).
The row stays open. Every node that swings in a decision is already near the
smallest device that meets the offset and delay rows, and 200 fJ at 1.8 V
allows only 62 fF of full-swing capacitance, of which the two sub-units' own
nodes take about 49 fF and the sense gate 17 fF before any wire.

Reset timing
------------

rst is built in the sense gate as se or en: its rising edge comes from se
through a NOR and an inverter, and it falls only after the tails' enable has
fallen, so no reset conducts into a running tail at the end of a decision. At
the rising edge the enable and rst cross their devices' thresholds within
15 ps of each other at every corner (sense runs, schematic), rather than rst
clearly first. We measured what that costs: over 5.9 to 6.4 ns the reset PMOS
carry -0.1 to -0.4 fC (branch run at tt), that is, nothing flows into the
tails, because the reset PMOS' drains are still at VDD until the tail has
pulled the tail node down. Ordering the edges by logic costs 22 fJ, so the
inverter driving en is kept small and the one driving rst wide instead.

Output latch
------------

The first latch of this cut pulled q up with a PMOS whose gate was the falling
set node, and pulled qb up from the reset node the same way, so that both
amplifier outputs carried the same gates. The offset bench with the latch
started at 1 instead of 0 moved the trips by up to 6 mV at ff_hot in SA1
alone, and 7 to 19 mV once the keepers were cut while a side drives (4 seeds).

- Cause: the shared outputs dip to about 0.95 V at ff_hot before the PMOS pair
  resolves them, so those PMOS conduct during the decision, and their drains
  (q and qb) and channel charge couple the stored bit back into the outputs.
- Fix: matched inverters are the only load on outp and outn. Their outputs
  s and r pull qb and q down through NMOS, each side's pull-up is cut while the
  other side drives, and data out is one inverter from qb. The same run then
  moved no trip at all (0 mV, 4 seeds at ff_hot). The rising data out now has
  two gates after the amplifier and the falling one three, and sizing the qb
  pull-up and the driver brings them within 0.03 ns of each other at every
  corner (sense runs, schematic).

Offset shares and sizing
------------------------

``make contribution`` steps the threshold of one device at a time by 5 mV
(the kit's mismatch is a delvto term, and alter of that term is what the
bench uses) and multiplies each trip shift by that device's Pelgrom sigma from
the kit. At tt on the first cut the latch NMOS took 71% of one sub-unit's
variance and the input pair 28%, and the latch NMOS moved the trip by 1.17 mV
per mV of threshold against 0.98 for the input pair. There is no integration
gain to divide the latch's share: with the inputs at VDD the input pair runs at
a large overdrive.

A latch NMOS at minimum length follows the input pair more closely, so its own
threshold counts less: 0.74 mV per mV at 2.0/0.15 um against 1.09 at
1.6/0.3 um (sensitivity runs at tt, schematic). A weaker input pair, longer
or narrower, did the opposite or cost energy. The final sizes at tt
(contribution run, schematic):

==================  =========  =========  =========  =========
Group, mV (tt)      SA1+SA2    SA1-SA2    SA1        SA2
==================  =========  =========  =========  =========
Input pairs         5.29       5.29       7.54       7.39
Latch NMOS          7.12       7.15       11.63      12.69
Switches            0.25       0.25       0.02       1.51
Everything else     0.36       0.37       0.61       0.46
Predicted sigma     8.88       8.90       13.87      14.77
==================  =========  =========  =========  =========

At ss_cold (same run) the input pairs give 5.19, 5.19, 7.37 and 7.00 mV, the
latch NMOS 6.12, 6.14, 10.12 and 10.07 mV, SA2's straight switches 1.86 mV,
and the predicted sigmas are 8.04, 8.05, 12.53 and 12.42 mV.

The linear fit of the combined trips on the sub-units' trips is set by how
each group's weight in SA1+SA2 compares with its weight alone: 0.50 for the
input pairs and 0.45 (SA1) or 0.40 (SA2) for the latch NMOS. From the
sensitivities alone the fit leaves 0.93 mV rms in SA1+SA2 and 1.03 mV in
SA1-SA2 at tt (0.89 and 1.07 mV at ss_cold), against 1.38 and 1.59 mV with the
first cut's sizes. Matching against energy:
latch NMOS at 2.6/0.15 um with 1.5 um switch PMOS leaves 0.85 and 0.88 mV
for 17 fJ more, and 4.0/0.15 um about 0.5 mV for 40 fJ more. We kept 2.0/0.15
um: the fit stays above 0.7 mV either way, the energy row is already missed,
and the smaller latch keeps SA2 within 10% of SA1.

300 samples at ff_hot (``make fit`` with ``VIEW=--schematic``, seeds 1 to 300):

======================  ===========  ===========
Figure                  First cut    Second cut
======================  ===========  ===========
SA1 alone, sigma        16.8 mV      15.1 mV
SA2 alone, sigma        19.7 mV      16.5 mV
SA2 over SA1            1.17         1.09
SA1+SA2, sigma          (not kept)   9.7 mV
After the search        (not kept)   3.96 mV
Pre over post           2.19         2.45
Fit weights, SA1+SA2    0.43, 0.40   0.46, 0.40
Fit residual, rms       1.6 - 1.9    1.06, 1.24 mV
Fit residual, largest   4.5 - 5.3    3.3, 4.1 mV
======================  ===========  ===========

SA2 now matches SA1 within 10%, but the fit residual misses the 0.7 mV target
and the weights still add to 0.86, not 1. Both come from the latch NMOS share,
which the parallel sub-units weigh differently from the input pairs.

Second core
-----------

The first drawn core spent 343.9 fJ a decision against the 200 fJ limit. The
second core cuts the charge on the schematic first and then draws a compact
core. Budget: 180 fJ extracted (100 fC), with at most 15 fF of wiring on the
nets that switch every decision, so 73 fC of device charge on the schematic
(84 fC at the limit).

Charge budget
~~~~~~~~~~~~~

``make branches`` gives every amplifier device on the supply its own zero-volt
branch and names it by the net it feeds (``node_outn_fc``, ``node_xsa1_xp_fc``),
on the schematic (``VIEW=--schematic``) or on the flat extraction of the drawn
core. ``WIRES=bench/wire_loads.txt`` puts estimated wire loads on the
schematic. That file holds the wiring of each switching net of the first drawn
core (third cut), summed over every capacitor of the net in its extraction and
averaged over the two sub-units. It is written by ``bench/wire_loads.py``.

Charge per node and decision, SA1+SA2 at tt (branch runs). The first core's
columns were run on its own schematic, in a checkout of the circuit as it
landed, with the branch bench of this cut. The decision reads a 1, so outn and
outn2 are the losing side.

===============================  ===========  ===========  ===========  ===========
Node, fC a decision (tt)         First core   First core   Second core  Second core
                                 schematic    + wiring     schematic    extracted
===============================  ===========  ===========  ===========  ===========
outn, outn2 (losing side)        15.3, 14.9   25.1, 24.7   16.0, 15.5   23.0, 22.5
outp, outp2 (winning side)       -3.9, -3.9   -4.0, -4.0   -1.7, -1.7   -5.1, -5.0
Inner nodes, SA1 (xp, xn)        14.2, 13.6   21.1, 20.4   7.8, 7.8     10.3, 10.3
Inner nodes, SA2 (xp, xn)        14.4, 13.8   21.2, 20.6   7.5, 7.6     9.9, 9.9
Headers, SA1 and SA2             5.1, 5.2     6.3, 6.3     4.3, 4.3     8.8, 8.7
se_b                             4.9          7.3          (none)       (none)
rst_b                            7.8          10.7         9.6          18.3
rst                              9.7          26.2         (rst is en)  (rst is en)
en                               8.5          16.7         9.2          20.2
Switches and configuration       0.0          0.0          0.0          0.0
Total (fC)                       119.8        198.7        86.3         131.9
Energy at 1.8 V (fJ)             215.6        357.6        155.3        237.4
===============================  ===========  ===========  ===========  ===========

The last column is the drawn second core (sixth cut), from ``make branches``
on its flat extraction at tt. Its wiring adds 45.6 fC to the schematic: 14.0 fC
on the losing outputs, 11.0 fC on en, 9.7 fC on the inner nodes, 8.9 fC on the
headers and 8.7 fC on rst_b, with 6.7 fC more returned on the winning side.

The first core's schematic with its own wiring gives 357.6 fJ, against 343.9 fJ
extracted (the coupling capacitors count to ground here), so the estimate
holds. Its wiring adds 79 fC, of which rst takes 16.5 fC and en 8.2 fC.

Each mismatch group enters a combined configuration with its own weight. The
contribution bench now prints, for each group of a sub-unit, its weight in
SA1+SA2 and SA1-SA2 against the sub-unit alone, as the variance-weighted
projection of its trip shifts, and what that one weight leaves (``make
contribution``, same schematics; the switch groups are held against SA2 alone).

======================  ===============  ===============  ===============
Group, weight (left,    First core       First core       Second core
mV) in SA1+SA2          + wiring, tt     + wiring, ss     tt
======================  ===============  ===============  ===============
SA1 input pair          0.500 (0.011)    0.508 (0.040)    0.470 (0.001)
SA1 latch NMOS          0.427 (0.008)    0.448 (0.066)    0.363 (0.001)
SA1 resets              0.446 (0.004)    0.454 (0.005)    0.40, 0.47
SA2 input pair          0.497 (0.009)    0.500 (0.039)    0.527 (0.000)
SA2 latch NMOS          0.352 (0.011)    0.365 (0.060)    0.400 (0.000)
SA2 resets              0.628 (0.017)    0.675 (0.014)    0.69, 0.60
SA2 straight switches   0.094 (0.109)    0.130 (0.135)    0.086 (0.188)
Output latch inputs     0.460 (0.010)    0.541 (0.016)    0.416 (0.007)
======================  ===============  ===============  ===============

In SA1-SA2 the weights are the same with SA2's sign changed, within 0.02 for
every group above 0.1 mV. The
crossed switch devices act in SA1-SA2 alone, where they leave 0.108 mV (first
core, tt), 0.214 mV (first core, ss_cold) and 0.218 mV (second core, tt). The
latch PMOS and the tail and header devices give less than 0.1 mV in every
configuration. The second core's resets are two groups, the output resets on
en and the NMOS inner resets on rst_b, given in that order.

So the input pairs average (0.47 to 0.53) and the latch NMOS do not (0.35 to
0.45). The straight switches give SA2 alone 1.1 to 2.0 mV and count about 0.1
in SA1+SA2. These are the parts the model carries (see Model).

Energy attempts
~~~~~~~~~~~~~~~

Each attempt was a variant of the cell netlists, simulated with the sense deck
(energy at tt, se to data out at ss_cold and at ss, 1.62 V, 105 C), the branch
bench's deck, and the offset bench on seeds 1 to 30 at ff_hot, all on the
schematic. The variants were edited copies outside the project; only the last
was committed. The sigmas are sample sigmas over the 30 seeds, as signoff
takes them.

=============================  ======  ======  ======  ======  ======  ======
Figure (schematic)             First   1       2       3       4       Kept
                               core
=============================  ======  ======  ======  ======  ======  ======
Charge, all nodes (fC)         119.8   107.6   96.0    91.4    81.9    86.3
Energy at tt (fJ)              215.6   193.7   172.7   164.5   147.4   155.3
Losing outputs (fC)            30.2    29.1    35.0    34.4    30.0    31.5
Inner nodes, four (fC)         56.0    57.5    40.0    37.4    33.2    30.8
Headers, two (fC)              10.3    10.3    9.4     8.8     8.4     8.6
Sense gate (fC)                31.0    18.5    15.3    14.2    13.7    18.8
Winning outputs (fC)           -7.8    -7.8    -3.8    -3.5    -3.3    -3.3
SA1+SA2 sigma, ff_hot (mV)     10.30   10.41   8.19    7.71    9.05    9.89
After the search (mV)          4.27    4.28    4.19    3.88    4.59    4.91
se to data out, ss_cold (ns)   0.880   0.928   0.909   0.935   0.953   0.888
Same at 105 C (ns)             0.894   0.933   0.894   0.922   0.947   0.891
=============================  ======  ======  ======  ======  ======  ======

1. The sense gate's NOR and its rst driver are removed, and the enable drives
   the resets directly (rst is en). The gate falls from 31.0 to 18.5 fC and
   no crowbar appears in the sub-units (44.3 and 44.5 fC before, 44.6 and
   44.4 fC after), but the enable net is slower by 0.05 ns.
2. The inner nodes are reset by NMOS from VDD, on rst_b (the gate's first
   inverter), to VDD - Vt in place of VDD. Their charge falls from 14 to 10 fC
   each, and the pre-search sigma improves by 2.2 mV. The swap switches go
   to minimum NMOS and 0.64 um PMOS, and the enable inverter to 0.42/0.64 um.
3. Tail at 0.64 um and switch PMOS at minimum. A narrower tail raises the tail
   node during integration, so the input pair runs at a lower overdrive, and
   the latch NMOS count less (0.77 against 0.68 mV of trip per mV of threshold
   in SA1 alone at tt, first core against this attempt).
4. Tail at 0.54 um, input pair 2.0/0.3 um and latch NMOS 1.8/0.15 um, which
   spends the sigma margin of attempt 3 on charge.

The kept circuit is attempt 4 with an input switch of its own (1.0 um PMOS):
with a minimum PMOS each of the input switch's straight PMOS moved SA2 alone
by 1.5 to 2.0 mV (contribution runs at tt and ss_cold), through the input
pair's kickback, which only that PMOS returns near VDD. It costs no amplifier
charge, and the sigma rises by 0.6 mV. Both sense-gate inverters were then
doubled (0.84/0.84 and 0.84/1.28 um), because on the drawn core the enable and
reset wiring set the slowest read. That costs 7.7 fJ on the schematic and
nothing measurable on the extraction (see Drawn core, second core).

Tried and not kept, each on the schematic at tt unless given:

- Inner-node resets removed (attempt 1's gate): 94.4 fC, but the trip after a
  read of a 1 and of a 0 differ by 0.5 to 1.0 mV at ss_cold (previous-read
  runs, seeds 1 to 4), against 0.25 mV at most with PMOS resets.
- A PMOS equaliser between xp and xn on rst beside the NMOS resets: 98.9 fC
  against 96.0, the same memory (0.25 to 0.5 mV), and about 2 mV more in the
  sensitivity estimate at ff_hot.
- Output resets on the shared nodes only, so that SA2's outputs reset through
  the output switch: 2.5 fC less, but SA2's trips after a 1 and after a 0
  differ by up to 3 mV at tt (3 seeds).
- A capacitive tail, an ideal 20 to 80 fF from the select device's source to
  ground, cleared by rst_b: 54.5 to 79.2 fC, but 1.42 to 1.44 ns at ss_cold
  with 40 and 80 fF, the low output left at 0.6 to 0.8 V, and no valid data
  out at ss_cold with 20 fF. An experiment only, with no kit capacitor.
- The output latch's input PMOS at 0.42 um: 1.1 fC less on the outputs and
  1.18 ns at ss_cold.
- A wider enable inverter (0.64/1.26 um): 0.06 ns faster for 4.0 fC more.
- Latch NMOS at 1.6 um beside the 0.64 um tail: 4.1 fC less for 1.3 mV more
  in the sensitivity estimate at ff_hot (see below).

Sizes between the attempts were chosen with a sensitivity estimate: the trip
shift of SA1 alone and SA1+SA2 per mV of delvto on SA1's input device and
latch NMOS at tt, ss_cold and ff_hot (the contribution bench's search, on
those two devices only), scaled by the PDK's Pelgrom sigma.

Energy floor
~~~~~~~~~~~~

With every junction area of the amplifier cells set to zero, on an edited copy
of attempt 4, the decision takes 67.9 fC (122.2 fJ) against 81.9 fC. That is the gate
and channel charge: the input pairs' channels, inverted at the end of every
decision with their gates at VDD and their sources at ground, the latch and
output-latch gates, and the enable and reset gates. It is set by the offset
rows: the input pair and latch NMOS areas hold the sigma. Halving the input
pair (2.4 to 1.2 um, on attempt 1's gate without inner resets) saved 16.9 fC
and raised the SA1+SA2 sigma estimate at tt from 8.6 to 13.6 mV. The 73 fC
budget would leave 5 fC for every junction, where the schematic's junction expressions give 14 fC, so it is out of reach
for this circuit on the schematic. The limit (111 fC) leaves 25 fC over the
kept schematic, about 14 fF, for the drawn core's wiring and any difference
in its junctions.

Inner-node reset at 250 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second core first reset xp and xn through 0.42/0.15 NMOS followers on
rst_b, towards VDD - Vt, for a third less swing. That was a design failure,
and the offset bench did not show it.

- What the bench did: every decision was a transient of its own from the DC
  operating point, where the resets have had unlimited time. The previous-read
  check (schematic, se low for 2.45 ns) compared the trips after a 1 and after
  a 0 with each other only, never with the operating-point trip.
- What happens at the read timing: se is low for 2.0 ns, and a follower
  approaches VDD - Vt in weak inversion. In the offset fixture's two-read
  transient on the drawn core's extraction, without mismatch (a probe run
  outside the project), xp and xn were at 1.12 to 1.13 V just before the
  second se at tt (1.40 to 1.42 V at the operating point), 1.28 V at fs_hot
  (1.60 to 1.62 V) and 0.85 V at ss_cold (1.08 to 1.10 V). The two nodes of a
  half were 0.6 to 2 mV apart at tt, 4 to 5 mV at fs_hot and 9 to 10 mV at
  ss_cold, and at fs_hot and ss_cold the difference took the sign of the
  previous decision. The reset devices' own threshold mismatch entered that
  level as well.
- Bench: every trip is now found in periodic operation (Periodic
  decisions). On the NMOS-reset core this showed the fault at every corner
  (``signoff sim signoff/readpath.toml offset`` at the five corners, 30
  samples each, extracted core, trips read as the tester's differential):

  =========  ==========  ==========  ===============  ==========
  Corner     Sigma pre   Sigma post  Largest history  Model error
  =========  ==========  ==========  ===============  ==========
  tt         18.42       7.39        11.75            10.45
  ss_cold    17.56       8.45        18.75            20.41
  ff_hot     20.14       7.92        15.00            8.34
  sf_cold    19.36       7.18        27.50            6.61
  fs_hot     18.66       9.24        10.00            8.04
  =========  ==========  ==========  ===============  ==========

  All figures are in mV. Every one of the 150 samples missed trip_history,
  and without mismatch SA1+SA2, SA1-SA2 and SA2 alone sat 1.4 to 3.8 mV off
  zero at most corners.
- Fix: xp and xn are reset by 0.42/0.15 PMOS to VDD on en, as the outputs
  are, so every decision starts with both at VDD (1.800 V at tt and 1.980 V at
  fs_hot just before se, without mismatch, with no difference between them).
  rst_b is now internal to the sense gate. The PMOS resets make the
  integration longer, because the inner nodes must fall from VDD before the
  latch NMOS conduct, so the rst_b pull-down grows from 0.84 to 1.26 um and
  the en pull-up from 1.28 to 2.0 um. The PMOS sit where the NMOS resets were, in the
  middle of each latch row, in a narrow well joined to the PMOS row's well.
- Drawn cut (seventh): en first took the old rst_b bars on second metal and
  cost 266 to 270 fJ, because it couples to the inner nodes and outputs,
  which fall as it rises. It now runs on one fourth-metal bar from SA1's axis
  to SA2's and drops to each pair of reset gates there (262 fJ). The new
  route unbalanced SA1 alone by 4 to 6 mV without mismatch, so the xn stubs
  that balance each pair grew from 0.8 to 1.1 um (SA1) and from 0.2 to
  0.85 um (SA2). The figures are from sense runs at tt and trips without
  mismatch on each extraction, and the area is unchanged at 276.17 um2.

The attempts were sense runs on edited copies of the NMOS-reset core's
extraction (se to data out at ss, 1.62 V, 105 C and at ss_cold, energy at tt),
before the drawn cut:

==========================================  ==============  ==========  ==========
Edit of the extraction                      105 C (ns)      ss_cold     tt (fJ)
                                                            (ns)
==========================================  ==============  ==========  ==========
NMOS resets on rst_b, as drawn              1.186           1.122       237
PMOS resets on en                           1.222           1.170       255
PMOS resets on se                           1.204           1.146       271
PMOS resets on en, wider enable inverters   1.161           1.092       259
Drawn and extracted (kept)                  1.161           1.103       262
==========================================  ==============  ==========  ==========

Gating the PMOS with se releases them one gate earlier, but they also turn on
two gates before the tails turn off, and the crowbar through the input pair
costs 16 fJ. The energy row was already missed. The PMOS resets add 18 fJ,
the inner nodes' extra swing, the wider inverters 4 fJ, and the drawn cut
ends at 262 fJ (175.7 fJ on its schematic, sense run at tt).

With the PMOS resets the periodic trips meet both offset rows and
trip_history at every corner (Measured figures, clean-clone run of
``.ci/run``, extracted core). Without mismatch the trips after a 1
and after a 0 still differ by 0.17 to 0.65 mV over the corners (same run). At
ss_cold the tester and the test gate leave 0.3 to 0.5 mV of the previous
read's 200 mV on the sense lines at se, which is why a trip is read as the
sense-line differential at se.

Energy in reads
~~~~~~~~~~~~~~~

The energy row was judged only in the sense run at +-50 mV, where it was
already missed, so what the PMOS inner resets cost in ordinary reads was not
tracked. The read path now gives the amplifier a supply pin of its own
(vdd_sa), and the column bench integrates it over the 32 SA1+SA2 reads of the
checkerboard (own row read_energy). The drawn core with PMOS inner resets
takes 204.3 fJ a decision there against the 200 fJ limit (column run at tt,
extracted).

A read leaves about 1.2 V across the sense lines at se (same run), far more
than 50 mV, so the decision is quick. The branch split of
``bench/branches.py``, applied to a copy of the column deck outside the
project over the same 32 reads, puts the largest share in the enable:

================================  ===========
Node, fC a decision (reads, tt)   Extracted
================================  ===========
en                                30.7
rst_b                             11.5
Inner nodes, four                 32.3
Outputs, four                     25.4
Headers, two                      13.7
Total                             113.6
================================  ===========

The en net carries 8.6 fF of wiring in the extraction beside about 8 fF of
gates and drains. With the route cut into three pieces in a copy of the
layout, the bars under the tails and the driver's output held 3.8 fF, the
trunk and the output resets' gate bar 2.2 fF and the bar to the inner resets
2.8 fF. Edited copies of the extraction (outside the project) gave
these figures, each from the column deck at tt and the sense deck at ss_cold
and at ss, 1.62 V, 105 C:

==========================================  ==========  ==========  ==========
Edit of the extraction                      Reads (fJ)  ss_cold     105 C (ns)
                                                        (ns)
==========================================  ==========  ==========  ==========
None                                        204.5       1.103       1.161
en pull-down 0.84 to 0.42 um                200.5       1.098       1.155
and rst_b pull-up 0.84 to 0.42 um           198.6       1.097       1.154
and rst_b pull-down 1.26 to 1.05 um         197.9       1.101       1.159
en wiring halved (a bound, not a layout)    186.2       1.061       1.129
==========================================  ==========  ==========  ==========

The attempts, each drawn, checked by DRC and LVS and extracted:

1. Minimum devices on the edge that starts the reset: rst_b pull-up and en
   pull-down at 0.42 um, rst_b pull-down at 1.05 um. ``signoff run
   signoff/readpath.toml`` gave 197.6 fJ in reads, se to data out 1.101 ns at
   ss_cold and 1.159 ns at ss, 1.62 V, 105 C, trip_history 0.76 mV at most,
   every systematic row within 0.82 mV, 255.8 fJ at +-50 mV and a model error
   of up to 4.13 mV (11 of 150 samples over 2 mV). The pre-search row missed
   at every corner (15.8 to 19.6 mV) and the post-search row at tt, ff_hot and
   fs_hot (6.6 to 7.9 mV over the five). The kit draws each device's mismatch
   in netlist order, and the resized devices moved in the flat extraction's
   device order, so most devices took another device's draws and seeds 1 to
   30 became a new sample. Over 300 seeds at ff_hot (``make fit``) this core gave 14.70 and
   6.20 mV, against 14.68 and 5.85 mV for the landed core, and SA1 and SA2
   alone 21.65 and 24.49 mV against 21.25 and 24.16 mV. In blocks of 30 seeds
   of that run, seeds 1 to 30 give 19.61 mV and the other nine blocks 12.52 to
   15.01 mV. Left out, because the offset rows must hold on the seeds that
   CI draws.
2. en on fourth metal across both tails, with a short second-metal bar over
   each pair of tail contacts in place of the second-metal bars that ran
   under the tails from edge to edge. No device changed, and the extraction's
   device order stayed the same. 202.8 fJ in reads (column run at tt), and
   without mismatch SA1 alone moved to -2.12 mV at tt and -2.64 mV at ff_hot
   and SA1-SA2 to -1.67 and -2.17 mV (offset runs without mismatch). The same
   bar over the whole of each sub-unit saved nothing (262.5 fJ at +-50 mV,
   sense run at tt) and moved SA1 alone the same way. Left out.
3. Both: 196.2 fJ in reads, but with the device order of the first attempt,
   so the same sample (offset run of 30 samples at ff_hot: 19.32 and 7.89 mV),
   and SA1 alone at -2.88 mV without mismatch. Left out.

The row stays open at 204.3 fJ. The en wiring is spread over the whole
route, so moving one part of it saves little, and every circuit fix changes
devices of the core. What blocks those fixes is the margin of the pre-search
offset row: 14.7 mV over 300 seeds against 15 mV, so any change to a device
of the core draws a new set of 30 seeds, which meets or misses that row by
chance.

First cut: amplifier offset
---------------------------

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

First cut: amplifier energy
---------------------------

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

The held pick and the search at the test condition took the sample to 25.2 s
on average and 28.6 s at most at ss_cold (full run of the drawn core), and the
model's bias point added about 0.7 s, so one sample reached 31.4 s under a
loaded machine, against 30 core-seconds. The transient step was then raised
from 10 to 20 ps. ngspice also takes it as its largest internal step, so the
quiet parts of the cycle cost half the points. On three seeds at ss_cold the
12 trips were equal but one, which moved by one bisection step (0.25 mV), and
the trips without mismatch were equal. Over 30 samples at ss_cold
(``signoff sim signoff/readpath.toml offset --corner ss_cold --samples 30
-j 4``, extracted core) one sample now takes 18.0 s on average and 24.2 s at
most, and in the full run on a clean clone 17.3 s on average and 22.8 s at
most (26.1 s at most over all corners).

The larger step has a cost we keep an eye on. Decisions within a step of the
trip now linger between the rails at the sample time more often: over the
full run 37 decisions at ss_cold and 13 at sf_cold were unsettled, at most 3
in one sample, against none with 10 ps. The bench fails a sample beyond 4.
Seed 9 at ss_cold, rerun both ways, had its three unsettled decisions within
0.25 mV of their trips, and its trips moved by one step in SA1 and SA2 alone
only.

Periodic decisions
------------------

Every decision is now the second read of a two-cycle transient at the read
timing (``bench/offset_fixture.sp``): a calibration read at +200 or -200 mV,
then the searched read one 4 ns cycle later, with se high for 2.0 ns and low
for 2.0 ns, tg falling 0.2 ns before each se, and the tester moving between
its two levels while tg is off. Each trip is searched after a read of a 0,
then after a read of a 1 from the first trip, and the rows take the mean of
the two. A trip is the sense-line differential at the searched se, the
tester's trip plus the difference that the decisions within 1 mV of it read
on the sense lines. history_mv is the largest difference between the two
trips over a sample's four configurations, and the row trip_history holds it
to 1 mV, one step of the sequencer's sweep. At the test condition each
configuration is swept after a read of each kind, and the pick takes the mean
of the two zero counts.

A decision now simulates 7.4 ns (6.0 ns for the sensitivity run's reading of
the outputs) in place of 3.4 ns, and every trip is searched twice. The step
went from 20 to 40 ps: on the NMOS-reset core at tt (seed 2), four periodic
trips stayed within one bisection step and a decision took 0.26 s of CPU in
place of 0.46 s. The sensitivity and systematic runs have no mismatch, so the
first run at a corner makes them and leaves them beside its run folder, keyed
by the header without its seed, the netlist, the fixture and the bench's own
code, and the other samples of the corner read them under a file lock. In the
clean-clone run of ``.ci/run`` (extracted core) a sample that read them took
25.8 to 28.8 s of CPU on average at each corner and 63 to 72 decisions, and
the one that made them 90 to 103 s. The read path's checks took 18.6 minutes
on 8 cores and the whole run 25 minutes, against 16 minutes before. The
corner's other samples wait while its model run is made, which leaves seven
cores idle for about a minute and a half a corner. Letting the waiting runs
search their own four trips first, without guesses, did not shorten the wait,
because the model run takes three to four times as long, and the read path's
checks took 997 s in a clean-clone run against 908 s in a ``signoff run`` with
the plain wait, so it was taken out. 48 decisions were
unsettled at the sample time, all at ss_cold and sf_cold, at most 3 in one
sample.

The pick a part keeps
---------------------

A part is searched once at the test condition and keeps its pick, so the
offset bench now searches each sample twice in one ngspice instance: at the
corner's own supply and temperature, then, after ``alterparam vdd`` and one
``reset``, at 1.8 V and 27 C (``option temp``), with the same mismatch draw.
The corner's trips seed the test search, which needs only the sequencer's
count of zeros and takes three or four decisions a configuration. best_mv is
the held configuration's trip at the corner and search_mv what a fresh search
there would give. Without a seed (``--samples 0``) the bench runs with mismatch
off and prints the systematic offsets. One sample at ss_cold took 17.9 s on
average and 19.6 s at most over 10 seeds (offset run, first drawn core), and
22 to 27 s on the second cut's extraction (2 seeds, machine loaded), against
30 core-seconds. A shorter transient (2.8 ns) or a coarser step (50 ps) saves
time but moves trips by up to 0.5 mV and 3 mV, so neither was kept.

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

``layout/sense_amp.tcl`` was drawn three times for the first core. Every cut passes DRC, LVS and
its planted faults (``signoff run signoff/sense_amp.toml``). The figures are
from sense and offset runs on the extracted core, and the wiring from
``signoff extract``.

==================================  ==========  ==========  ==========
Figure                              First cut   Second cut  Third cut
==================================  ==========  ==========  ==========
Area (um2)                          735         491         589
Wiring, all nets (fF)               157         118         145
outp, outn (fF)                     7.7, 7.5    4.5, 4.7    6.6, 6.4
Each inner node (fF)                4.1 - 4.5   1.8 - 1.9   2.9
rst, en (fF)                        7.9, 4.6    5.6, 4.0    9.1, 4.4
Energy, SA1+SA2, tt (fJ)            407         306 - 312   343 - 344
Worst se to data out, ss_cold (ns)  no read     1.14        1.19
SA1 alone, no mismatch, tt (mV)     not run     21.9        -2.9
SA1+SA2, no mismatch, tt (mV)       not run     13.4        -2.4
==================================  ==========  ==========  ==========

- First cut: the enable and reset gates sat 20 um from the tails. rst fell
  1.48 ns after se through 8 fF of wire at ss_cold, the shared outputs were
  not reset before the next se, and SA1 alone and SA2 alone stopped following
  the input there. Fix: the gates that switch in every read moved to a row on
  the mirror axis, next to the tails, and the switches between the sub-units.
- Second cut: fast enough, but 13 to 22 mV of systematic offset. Experiments
  on edited copies of the extraction at tt placed it: with every capacitor
  removed SA1 alone tripped at 3.4 mV, with only the couplings to rst, en, se,
  se_b and rst_b removed at 3.9 mV. rst coupled 0.30 fF to outn and 0.10 fF to
  outp, and its edge kicks the outputs just as they are released. The finger
  order also gave xp 1.108 um2 of junction against 1.050 um2 for xn.
- Third cut: each column is mirrored with its p and n halves swapped, the
  pair tracks are twisted, and the junctions of each pair are equal. The
  systematic offset falls to 0.1 to 3.9 mV over the four configurations and
  five corners, but the wiring grows, so the energy and the ss_cold delay
  are worse than in the second cut. This is the cut we keep: the offset is the
  part's main figure. It still misses the 1 mV target of the plan in SA1 alone,
  SA2 alone and SA1+SA2 (2.9, 2.4 and 2.4 mV at tt, 3.9, 3.4 and 3.1 mV at
  ff_hot), while SA1-SA2, which the search picks without mismatch, is within
  0.4 mV at every corner. The rows ``systematic_plus``, ``systematic_minus``,
  ``systematic_sa1`` and ``systematic_sa2`` of ``signoff/readpath.toml`` run
  the offset bench without mismatch at every corner and hold each trip to
  1 mV, so the three misses stay in ``signoff/pending``.

Drawn core, second core
~~~~~~~~~~~~~~~~~~~~~~~

The second core was drawn three more times (fourth to sixth cut) in 276.17 um2,
against 588.8 um2 for the third cut. SA1 and SA2 come from one procedure,
mirrored about the cell's axis, and each sub-unit is also mirrored about its
own axis with its p and n nets swapped. Each input pair is a 2 x 2
common-centroid quad of 1.0/0.3 um fingers with a dummy at both ends of each
row, and the latch NMOS are interdigitated. The swap switches sit in a middle
column, the output switch beside SA2's outputs with the shortest tracks in
the cell, and the output resets share its PMOS row. The two sense-gate
inverters sit on the axis level with the tails, and the decode and both
configuration cells form one row under the vss rail.

==========================================  =============  =============  =============
Figure (extracted)                          Fourth cut     Fifth cut      Sixth cut
==========================================  =============  =============  =============
Area (um2)                                  276            276            276
Wiring, all nets (fF)                       96.0           92.8           93.2
outp, outn (fF)                             5.5, 5.4       4.6, 4.5       4.5, 4.5
outp2, outn2 (fF)                           4.7, 4.5       4.6, 4.6       4.6, 4.6
rst_b, en (fF)                              6.3, 9.8       6.0, 5.7       5.4, 5.9
Sense-gate inverters (n/p, um)              0.42/0.42,     0.42/0.42,     0.84/0.84,
                                            0.42/0.64      0.42/0.64      0.84/1.28
Energy, SA1+SA2, tt (fJ)                    266.5-267.0    237.1-237.5    236.5-237.4
Worst se to data out, ss_cold (ns)          1.45           1.32           1.15
Same at ss, 1.62 V, 105 C (ns)              1.45           1.36           1.21
SA1 alone, no mismatch, five corners (mV)   3.4 to 4.6     -4.6 to -2.6   -0.1 to 0.9
SA1-SA2, no mismatch, five corners (mV)     3.4 to 4.1     0.6 to 1.1     -0.6 to -0.4
Model error, no mismatch (mV)               up to 2.6      1.8 to 3.3     0.5 to 0.75
==========================================  =============  =============  =============

- With every wiring capacitor removed from the fifth cut's extraction the
  energy is the schematic's (148.2 fJ), so the drawn junctions match the
  schematic's and all the excess is wiring (sense runs at tt on edited copies
  of the extraction). A femtofarad costs about 6 fJ on en, 4.5 fJ on rst_b,
  3.9 fJ between the two output sides and 1.6 fJ on an inner node. en costs
  about twice its own C V^2, because it couples to rst_b, which swings the
  other way, and to the static switch controls.
- Fourth cut: en ran on fourth metal round the sub-units to two bars over the
  output resets (9.8 fF). Fifth cut: the output resets moved into the output
  switch's PMOS row, so en ends at one bar in the middle column, and the switch
  strips run on li (en 5.7 fF, 237 fJ). Cut into labelled pieces, en and rst_b
  cost about 0.08 fF a micron plus their contacts, so a lower energy needs a
  different floor plan, not better routing: en must reach both tails, 10 um
  apart and 7 um below the resets, and rst_b all four inner resets, each
  entering its sub-unit symmetrically.
- The slowest read is SA2 alone in every cut, and it follows the same en and
  rst_b wiring. Doubling both sense-gate inverters took the sixth cut to
  1.153 ns at ss_cold and 1.21 ns at 105 C with the energy unchanged.
- Without wiring the offset is 0 mV. The couplings of en and rst_b to a pair
  move a trip by about 1 mV per 0.01 fF of difference, and Magic couples wiring
  up to 8 um apart, so the middle column's one-sided wiring reaches both
  sub-units. Which line of a pair bridges on third metal in a switch twist set
  SA1 alone at -3.6 or +4.9 mV (all 16 choices were drawn, fifth cut). In the
  sixth cut each line of each shared output pair bridges once, the en stack of
  the output resets sits midway between SA2's output tracks, xn carries a li
  stub against xp's bridge, and rst_b enters each sub-unit at one edge. Every
  configuration is then within 0.9 mV at every corner. SA1-SA2 still sits
  0.6 mV below (SA1 - SA2)/2, from rst_b's coupling to outp2 and outn2.
- The planted layout fault (the crossed a-yb gate of the swap switch landing
  on ya) is written for this script and fails LVS.

The sixth cut left se to data out at 1.2095 ns at ss, 1.62 V and 105 C. The
output latch and driver, which are not drawn, were then sized up: q pull-down
0.84 to 1.26 um, qb pull-down 1.26 to 1.68 um, the qb pull-up pair 1.68 to
2.2 um and the driver 1.4/1.8 to 2.0/2.6 um. The slowest read is then 1.122 ns
at ss_cold and 1.186 ns at 105 C (sense runs, extracted core), with data out's
edges within 0.025 ns of each other, and every systematic row is still met
(largest 0.875 mV, offset run without mismatch at the five corners).

Crossings
---------

We ran each block's shortest benches once on the second core with the PMOS
inner resets at the crossings of ``signoff/crossings/readpath.toml`` (``make
crossings``): the sense and column benches, and the offset bench on the first
4 seeds with periodic trips. The amplifier core is the drawn core's
extraction, the rest schematics.

==============================  =========  ======  ======  ======  ========  ========
Crossing                        se to      Read    Access  Least   Model     Trim
                                dout (ns)  errors  (ns)    at se   error     fails
                                                           (mV)    (mV)
==============================  =========  ======  ======  ======  ========  ========
ss, 1.62 V, 105 C               1.161      0       1.55    522     0.78      0
ff, 1.62 V, 105 C               0.791      0       1.21    1020    1.05      0
ff, 1.98 V, -40 C               0.521      0       0.98    1650    1.21      0
ss, 1.62 V, -40 C, low R and C  1.103      0       1.54    704     1.27      0
ff, 1.98 V, 105 C, high R, C    0.588      0       1.03    1458    0.84      0
==============================  =========  ======  ======  ======  ========  ========

- Every crossing reads the checkerboard without error, also at 1.4 V, and
  every offset sample finds all four trips with the pick in range. Every
  systematic offset is within 0.725 mV, and the trips after a 1 and after a 0
  differ by 0.73 mV at most.
- ss, 1.62 V, 105 C is the slowest read, 1.161 ns in SA2 alone against the
  1.2 ns limit. The NMOS-reset core took 1.186 ns there and the first drawn
  core 1.265 ns.
- The passives swapped against the transistors give the same se to data out
  as the locked corner with the same process, supply and temperature
  (ss_cold 1.103 ns), because the read path has no resistor or capacitor of
  the kit.
- The energy and the read power are judged at the typical corner only. The
  crossings print the energy for reference: 205 to 215 fJ at 1.62 V and 310
  and 330 fJ at 1.98 V.
- Sigmas from 4 seeds say little. They ranged from 7.9 to 9.9 mV before the
  search and 5.2 to 7.3 mV after it, where ss, 1.62 V, 105 C reads as a miss
  of the 7 mV row on its 4 seeds. A sample that read its crossing's shared
  model run took 19 to 35 s of CPU, and the one that made it 73 to 101 s.

Runs outside CI
---------------

- Swap switch on-conductance (``make switch-sweep``, which runs
  ``bench/switch.sp`` through ``signoff sim``): one straight pair of the
  first-cut swap_switch, with 10 mV across it, swept from 0 V to VDD. The
  conductance collapses near mid-rail where Vtn + \|Vtp\| nears VDD.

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

Sequencer
---------

``rtl/sequencer.sv`` runs the test-mode calibration. After reset it writes the
stored pick (trim when trim_valid is high, SA1+SA2 otherwise) and waits in
idle. A start raises test_mode and runs four sweeps in the pick order. Each
sweep writes the configuration cells, then steps dv_code from -64 to +64 mV.
Every new code, the first one included, toggles tester_req. The sample is
taken once the acknowledge, through two flops, equals the request and a
further settle plus LATENCY cycles have passed. The count of zeros is scored
after the sweep in two registered steps, the distance d = z - 65 and then
m = d or -1 - d, so that \|2z - 129\| = 2m + 1. A smaller score, in range,
replaces the pick, so a tie keeps the earlier configuration. The pick (SA1+SA2 when no
sweep was in range) is written last, then done rises, with fail beside it when
no sweep was in range, and test_mode falls.

=====================  =============================================================
Signal                 Behaviour
=====================  =============================================================
rst_n                  asserted asynchronously, released through two flops
start                  two flops; starts one calibration from idle, and must fall
                       before the next one (a start held through a reset starts one
                       after the restore write)
tester_req/tester_ack  toggle handshake, tester_ack through two flops
cfg_wl                 high for WRITE_CYCLES (2) cycles, one cycle after the data
cfg_bl, cfg_blb        held from one cycle before cfg_wl rises to at least one cycle
                       after it falls, cfg_blb = ~cfg_bl
test_mode              high from the start to the end of the pick write
done, fail             done at the end of every calibration, fail with it when every
                       sweep is out of range; both cleared by the next start
best                   the value in the cells after the restore and the pick write
=====================  =============================================================

A request is toggled only while the synchronised acknowledge equals the
request, so a tester still answering a request from before a reset cannot
acknowledge the first code after it. dout goes through one flop before the zero
count, because a decision near the trip can be late, and a late bit must upset
one flop rather than the adder. A reset drops cfg_wl and the data together, so
a write that is cut can leave a cell half written. The restore write that
follows every release repairs it.

One calibration takes 6 cycles a code plus the tester's lag (2 synchroniser
cycles, settle = 2 and LATENCY = 2), 516 codes in all, and 43 cycles for the
start, the five writes and the scoring. The estimate of about 2,700 and 15,500
cycles assumed about one cycle a code less.

==========================  ======================
Tester                      Cycles, start to done
==========================  ======================
Immediate acknowledge       3,139
Lagging by 25 cycles        16,039
==========================  ======================

Both figures are cycles_immediate and cycles_lag_25 of ``signoff sim
signoff/readpath.toml sequencer --corner tt`` (``make sequencer-bench``).
The routed sequencer has 97 flip-flops (Sequencer flow, below).

The sequencer bench reads its cases from ``tests/cases/sequencer_cases.txt``,
written by ``make sequencer-cases`` from sub-unit trips and weights through
``model.readpath.configurations`` and ``pick``. The bench's tester acknowledges
25 cycles after a request, its differential reaches the code settle cycles
later, and it starts every calibration parked at -100 mV. Every case then runs
a second time with an immediate tester. The read path answers after LATENCY
cycles from the configuration in the modelled cells, and dout is random while
test_mode is low and within a chatter width of a chattering trip. The reset
bench (``make sequencer-reset-bench``) resets at power-up, for each of the four
trims, in each sweep with and without a trim, and twice with cfg_wl high, and
then runs one calibration. Its failures figure is judged by the
sequencer_reset_checks row, beside unknown_outputs.

Faults planted by hand on copies of the RTL, each compiled and run with
the commands of the bench's make rule:

=====================================================  ==================  =========================
Fault                                                  Bench               Result
=====================================================  ==================  =========================
Tie to the later configuration (planted fault)         sequencer           failures = 18
Acknowledge not waited for                             sequencer           failures = 7747
test_mode low from code 60 of each sweep               sequencer           failures = 246
Write data cleared as cfg_wl falls                     sequencer           failures = 108
cfg_bl without reset                                   sequencer_reset     unknown_outputs = 20
No restore write after reset                           sequencer_reset     failures = 29
=====================================================  ==================  =========================

Failures met while building the benches:

- Icarus 13 stops at unpacked structs ("sorry: Unpacked structs not
  supported"), so the cases are held in parallel arrays.
- ``before`` is a keyword of SystemVerilog, and a variable of that name gave
  only syntax errors. It was renamed.
- rst_n initialised to 0 in its declaration gives no falling edge, so the flops
  stayed unknown until the first clock edge and the reset bench reported
  cfg_wl not low in reset at 2 ns. Both benches now start rst_n unknown and
  drive it low at 0.5 ns, as at power-up.
- Variables declared with an initial value inside the reset bench's loops are
  static in Icarus and were set once, so every wait after the first began at
  its time-out, and 5 sweeps were reported as not reached. They are now
  assigned at the top of each pass.
- The reset bench first drew the half-written cell at random, and one draw
  equalled the restore value (11 with trim 11), which would pass without any
  restore write. The cell is now left at the complement of the restore value.
- The bench first checked the handshake by comparing the acknowledge with the
  request before each toggle. With the acknowledge not waited for, requests
  came every 4 cycles, and a lag of 25 cycles then left the two levels equal
  at almost every toggle, so only 6 of 516 early requests a calibration were
  seen. The bench now counts acknowledges and requests.
- A chatter half width of 1.5 mV on the runner-up (SA2 alone at 2.2 mV) lets a
  count of 65 beat the winner, which the case script refused. That case uses
  0.9 mV.

Model
-----

The model gives the two combined configurations from the sub-units' own trips
at the same corner (o1 for SA1 alone, o2 for SA2 alone). Each trip is split
into the parts that the shared nodes do not weigh like the input pairs, and a
rest r1 or r2:

- SA1+SA2: o+ = w1+ r1 + w2+ r2 + sum of the parts' and terms' shifts in SA1+SA2 + s+
- SA1-SA2: o- = w1- r1 + w2- r2 + sum of their shifts in SA1-SA2 + s-

Both sub-units integrate the same input onto the shared nodes, so each rest
counts by about half. SA1-SA2 crosses SA2's inputs and outputs together, so
the signal still adds and SA2's weight turns negative. s+ and s- are the
configurations' own offsets without mismatch. The offset bench prints
model_error_mv, the larger of \|o+ - plus_mv\| and \|o- - minus_mv\|, for every
sample. Every parameter comes from runs that the bench makes at the corner, on
the same deck with mismatch switched off, never from the combined trips of the
samples that the row judges.

Sensitivity run
~~~~~~~~~~~~~~~

The first run at a corner loads the deck without mismatch and steps the
threshold (delvto) of one group of devices at a time, and the corner's other
runs read its results (Periodic decisions). Devices are found by their nets in
the amplifier, so the same code serves the schematic and the flat extraction.
The searches decide after a read of a 0 and read the sign of outp less outn
1.3 ns after the searched se, on a grid of 1/8 mV.

============================  ==========  ==================================================
Group                         Step (mV)   Gives
============================  ==========  ==================================================
Input pair, each sub-unit     20          the rests' weights in SA1+SA2 and SA1-SA2
Latch NMOS, each sub-unit     12          the latch parts' weights
Tails, latch common mode      25, 20      the shift of share with the sub-units' imbalance
Tails, at each latch step     +-50        the latch parts' own share over the tail difference
Tester PMOS, shared resets    45, 60      terms in the sub-units and both configurations
Switch PMOS, straight         60          terms in SA2 alone and SA1+SA2
Input switch PMOS, crossed    60          a term in SA1-SA2
Output switch NMOS, crossed   100         a term in SA1-SA2, without imbalance and at 40 mV
All four trips                none        s+ and s-, read on data out as a sample's trips
============================  ==========  ==================================================

A sample then searches its own sub-unit trips, and again after a read of a 0
with the latch NMOS of that sub-unit set back to their threshold without
mismatch. The differences from the trips after a 0 are the sample's parts.
The terms are the step's shifts times the sample's own deviation along the
step, with no search. The crossed NMOS term is taken on the line through its
two steps at the sample's own imbalance, because its shift changes sign with
it. The prediction then guides the search of SA1+SA2 and SA1-SA2 at the
sample. With the PMOS inner resets a 120 mV step on SA2's resets moved SA2
alone by 0.5 mV (offset run without mismatch at tt, drawn core, one-step
bench), so they are no longer a part, and the device that pulled their gate
down no longer shapes a decision.

The bias point (``bench/model_bias.sp``) now gives the noise estimate alone.
It holds the shared outputs and SA2's own outputs at the reset level with se
high, with mismatch switched off after the corner's header. Holding only the
shared outputs lets SA2's latch regenerate behind the output switch.

Input noise
~~~~~~~~~~~

The noise figure is an estimate. ngspice has no periodic noise analysis and
its devices are silent in a transient, so we take the ``.noise`` spectrum at
the same bias point in the held configuration and integrate it over the
bandwidth of the decision's integration:

- The noise output is the held configuration's differential output current
  (SA1's, SA2's, their sum or their difference), and the spectrum is
  referred to the input source, in V/sqrt(Hz).
- The outputs integrate until their common mode has fallen by a PMOS
  threshold, T = C \|Vtp\| / I, after which the latch takes over. C is the
  held outputs' capacitance from a 100 MHz run, I the current into them, and
  \|Vtp\| the constant-current threshold (100 nA times W/L) of a latch-size PMOS
  probe in the same deck. An integration over T passes noise up to 1/(2T).
- The input-referred sigma is the square root of the density squared,
  integrated from 1 kHz to 1/(2T). Flicker noise below 1 kHz is left out.
- ``.noise`` is run with ``option sparse``, because KLU gives wrong noise
  results, and the log shows "Using SPARSE 1.3".

dv_fail_mv, the bitline differential for a 1e-9 read failure rate, is the held
configuration's residual offset plus 6.0 noise sigmas: \|best_mv\| + 6.0 sigma.


Measured figures
~~~~~~~~~~~~~~~~

Offset runs of 30 samples at each corner on the drawn core with the PMOS
inner resets (extracted), from the clean-clone run of ``.ci/run``, with
periodic trips and the model as it stands. The linear fit (``bench/fit.py`` on
the same runs) is a check of the circuit only, fitted on the same samples and
not used by the model.

=================================  ========  ========  ========  ========  ========
Figure (30 samples, extracted)     tt        ss_cold   ff_hot    sf_cold   fs_hot
=================================  ========  ========  ========  ========  ========
Sigma SA1+SA2, held pick (mV)      12.94     11.50     14.34     11.32     13.52
                                   4.11      3.94      4.85      3.71      4.52
Sigma SA1, SA2 (mV)                19.96     17.79     21.64     17.45     20.82
                                   19.96     16.07     23.40     15.57     22.61
history_mv, largest                0.41      0.52      0.73      0.51      0.63
model_error_mv, largest            1.45      6.03      2.15      2.60      2.10
model_error_mv, rms                0.80      1.53      1.02      1.08      0.77
Samples over 2 mV                  0         4         1         2         1
Linear fit rms, plus and minus     2.6, 2.2  2.6, 2.6  2.5, 2.2  2.5, 2.3  2.6, 2.1
Rest weights, SA1+SA2              .47 .51   .50 .49   .47 .50   .49 .50   .47 .49
s+ and s- (mV)                     0.09      0.11      0.30      -0.16     0.43
                                   0.04      0.46      -0.26     0.12      0.04
Noise sigma, estimate (mV)         1.4-1.8   1.0-1.3   2.5-3.3   0.9-1.2   2.7-3.5
dv_fail_mv, largest                17.2      16.4      27.3      14.5      30.0
=================================  ========  ========  ========  ========  ========

The model meets 2 mV at tt and misses on 8 of the 150 samples elsewhere, so
model_agreement stays on the pending list. The largest miss is 6.03 mV at
ss_cold (sample 22), where SA2 alone trips at 56.2 mV with a latch part of
38.7 mV and the tails' share shift is -0.077. What the model misses is 0.8 to
1.5 mV rms, against the 0.35 mV the error budget allows. With the NMOS resets
and trips from the operating point it missed by 0.6 to 1.4 mV rms and
3.44 mV at most (clean-clone run of ``.ci/run``), and a line in the sub-units'
trips, their difference or their squares, fitted on the same samples at
ss_cold and sf_cold, left 0.7 to 0.9 mV rms of the signed errors.

The 300-sample run at ff_hot (``make fit``, extracted core with the PMOS inner
resets, periodic trips, seeds 1 to 300), beside the same run on the NMOS-reset
core with trips from the operating point:

====================================  ======================  ======================
Figure (300 samples, ff_hot)          PMOS resets             NMOS resets
====================================  ======================  ======================
model_error_mv, largest and rms       2.72, 0.84              2.81, 0.83
Samples over 1.2 and over 2 mV        47, 4                   32, 7
Sigma SA1+SA2, SA1-SA2 (mV)           14.68, 14.65            12.94, 13.87
Sigma SA1, SA2 (mV)                   21.25, 24.16            18.97, 24.37
Sigma of the held pick (mV)           5.85, a ratio of 2.51   5.72, a ratio of 2.26
history_mv, largest                   0.84                    not run
Linear fit weights, SA1+SA2           0.457, 0.452            0.440, 0.418
Linear fit weights, SA1-SA2           0.453, -0.448           0.458, -0.413
Linear fit rms, SA1+SA2, SA1-SA2      1.79, 1.94 mV           2.25, 2.05 mV
cpu_s, mean and largest               23.5, 80.5              33.7, 41.0
====================================  ======================  ======================

The first core's linear fit left 1.06 and 1.24 mV rms on its schematic and
about 1.8 mV on its extraction. The second core's leaves 1.79 and 1.94 mV
extracted, because its latch NMOS carry a larger part of each sub-unit's trip
(Charge budget). The model takes that part out of the residual, and what it
still misses (0.84 mV rms) is more than twice the 0.35 mV of the error budget.
The pre-search sigma over 300 samples, 14.68 mV, is closer to the 15 mV limit
than the 30 CI seeds show (14.34 mV), and SA1 alone rose from 18.97 to
21.25 mV with the PMOS resets. We have not resized for it.

Attempts
~~~~~~~~

The first core's model took its weights from the bias point (0.5 and 0.5 at
every corner) and missed by 5.0 to 8.12 mV. Weights at the integration
bandwidth (0.69 and 0.31) gave 11.6 mV at tt, and least-squares weights fitted
on the same samples still left 5.6 mV at tt and 6.9 mV at ss_cold, so no pair
of weights meets the row. On the second core:

1. Each sub-unit's latch NMOS carried as a part with weights from a 12 mV
   step, and the rests' share moved by the tails' difference. Full run on a
   clean clone (``.ci/run``, extracted): 4.61 mV at sf_cold, 11 of 150 samples
   over 2 mV.
2. The rest weights from input-pair steps (0.47 and 0.53 at tt, where the bias
   point gives 0.5 and 0.5), SA2's inner resets as a part, the latch parts'
   own share over the tails, terms for the tester PMOS, the shared resets and
   the switch PMOS, and the crossed NMOS term. Offset runs of 30 samples at
   each corner on the schematic, before the sense-gate inverters were
   doubled: 1.09 mV at tt, 1.43 at ss_cold, 2.14 at
   ff_hot, 3.58 at sf_cold and 1.07 at fs_hot, 2 of 150 over 2 mV. Offset
   run of 30 samples at sf_cold on the drawn core (extracted): 3.29 mV, 7 of
   30 over.
3. The configurations' own offsets without mismatch, s+ and s-. At sf_cold
   without mismatch SA1-SA2 sat 0.88 mV off the rests' sum (offset run,
   extracted), and that offset was in every sample. With s+ and s- the drawn core gives the table above
   (3.44 mV at ss_cold, 8 of 150 over).

Planted fault
~~~~~~~~~~~~~

The planted circuit fault ``latch_input_pmos_wide`` draws the PMOS of the
output latch's input inverter on outp at the keeper's 1.68 um in place of
0.84 um. In the fault run of ``signoff run signoff/readpath.toml`` (without
mismatch, extracted core) SA1 alone moves from -0.57 to -22.7 mV at ff_hot,
SA1+SA2 from -0.25 to -11.7 mV, and the model's integration time from 49.8 to
77.1 ps, its noise estimate from 2.47 to 3.21 mV and dv_fail_mv from 15.06 to
22.93 mV. It is caught by ``systematic_sa1``. Until the third attempt it was
caught by ``model_agreement_nominal``, where the model missed by 3.25 mV at
ff_hot (second attempt, schematic), but s+ and s- are read on the same deck,
so the model follows a load that every configuration sees (0.03 mV with the
fault).

Failures met
~~~~~~~~~~~~

- Only the shared outputs held at the bias point: SA2 regenerated behind the
  output switch and its held transconductance came out with the wrong sign
  (+46 uS against -190 uS for SA1 at tt). Fix: SA2's own outputs are held too.
- The first ss_cold run failed every sample, because the bench treated gmin
  stepping as a failed operating point. Only the fallback to a transient
  operating point ("Transient op started") now fails the run.
- A planted layout fault could not be used for the model. LVS no longer
  matches the faulted core, so the extraction's internal nets lose their
  names and the bias point's holding sources land on new nodes. The bench
  now also fails when a held output carries no current.
- On the drawn core at sf_cold every sample stopped in the sensitivity run:
  the outputs were still within 0.1 VDD of each other at 2.0 ns up to
  0.44 mV from a trip, outside the 0.25 mV band allowed for unsettled
  decisions. At 2.4 ns the same decisions had kept their sign and doubled, so
  a fast decision now counts as unsettled below 0.02 VDD, and the read time
  stays at 2.0 ns.
- ``make fit`` stopped after its 300 samples and never ran the fit, because
  ``signoff sim`` exits non-zero while model_agreement is missed. The target
  now goes on to ``bench/fit.py`` when the run's folder exists, and the fit
  fails on a sample without its figures.
- With s+ and s- the model's error without mismatch fell to 0.06 mV at
  sf_cold, which signoff took for a figure without its unit's prefix. The
  offset bench now lists model_error_mv as printed in mV.

Sequencer flow
--------------

``flow/run.sh`` takes ``rtl/sequencer.sv`` through the stock OpenROAD flow
(ORFS) on sky130hd, from synthesis to the routed and filled layout, and writes
everything under ``build/flow``. After the flow it loads ``6_final.odb`` with
the flow's own SPEF and both corners, reads ``flow/constraint.sdc`` again and
prints the worst setup and hold slack over both corners and the detailed
router's final violation count. It is the sequencer_flow bench of
``signoff/readpath.toml`` and ``make flow``. A missing log or report stops it
with a non-zero exit.

=========================  ======================================================
Setting                    Value
=========================  ======================================================
Clock                      clk, 4.0 ns, uncertainty 0.1 ns setup, 0.05 ns hold
Derate                     0.95 early, 1.05 late, on cell and net delays
Input delay                0.8 ns max, 0.1 ns min, driven by buf_4
Output delay               0.8 ns max, 0 min, 10 fF load
Corners repaired           ss_100C_1v60 (slow), ff_n40C_1v95 (fast)
Repair margins             0.05 ns setup and hold
Synthesis                  stock, read_slang, typical Liberty
Floorplan                  40% utilization, 4 um core margin, density 0.6
=========================  ======================================================

The two corners are the ones signoff times on sky130hd. Every input is
timed as if it came from a tester register on the same clock, the two
synchronised inputs (start, tester_ack) and the reset too. No exception is
set, so the figures are the pessimistic ones. The hold margin leaves room for
the difference between the flow's extraction and a later sign-off.

The 4 um core margin is unusual for a block this small. With the default
margin the met3 pins on the right edge sat next to the via stacks of a met4
strap on the core's edge, and the router held six met3 spacing violations for
30 iterations. The margin keeps the straps away from the pins.

Results of ``signoff sim signoff/readpath.toml sequencer_flow --corner tt``
(``NUM_CORES=4``), on the RTL after the three changes below:

=========================  ======================================================
Figure                     Value
=========================  ======================================================
Period                     4.0 ns
Worst setup slack          0.150 ns (slow corner)
Worst hold slack           0.043 ns
Router violations          0
Cells                      631, of which 97 flip-flops
Cell area                  5,732 um2, 53% of a 10,888 um2 core
Die                        12,915 um2, 113.6 um square
Run time                   2.1 to 2.8 min for the bench on four cores
=========================  ======================================================

The first RTL missed setup by 1.509 ns at the slow corner (ss_100C_1v60),
where a dfrtp's clock to Q is 0.87 ns and a half adder's carry 0.26 ns, so
about ten cells fit in a cycle. We tried the flow's synthesis settings on it
first, with a 1 um core margin:

================================================  ================
Synthesis                                         Setup slack (ns)
================================================  ================
Stock (typical Liberty, adder cells)              -1.608
Stock with ABC aimed at 2 ns                      -1.608
No adder cells, ABC aimed at 2 ns                 -1.824
Slow Liberty for mapping, no adder cells          -1.916
================================================  ================

None comes near, so the flow keeps the stock synthesis and the RTL was
changed, one path at a time:

- The score of a sweep was formed and compared in one cycle, through the
  half-adder chain of \|2z - 129\|, the compare with pick_magnitude and its
  enable mux (5.2 ns). It is now two registered steps ahead of the compare,
  which costs two cycles a sweep (-0.318 ns after this change).
- The write pulse's counter was 8 bits wide, and synthesis took its zero test
  from the decrement's borrow chain into the enable of best. It is now as
  wide as the pulse needs (-0.334 ns).
- The settling count was one 10-bit counter, reloaded with settle plus the
  latency and tested against one. The sum is now registered, the count runs
  in two 5-bit halves, and its end is a flop set one cycle ahead, because
  synthesis again took the zero test from the borrow chain (-0.485 ns with
  the halves alone, +0.150 ns with the flop).

Failures met while building the flow:

- The timing script stopped at ``env_var_exists_and_non_empty``, because the
  flow's ``read_liberty.tcl`` needs its ``util.tcl`` sourced first.
- ``report_worst_slack -corner`` is refused by this OpenSTA (STA-0562). The
  script uses ``worst_slack -corner`` for the figures of each corner.
- The met3 spacing trap above. One run (no adder cells) spent about 22
  minutes in the detailed router on one core before it reached 0 violations
  at the 35th iteration. With the 4 um margin the same synthesis routed clean
  after 3 iterations in 94 s.
