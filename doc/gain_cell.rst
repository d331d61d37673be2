=========
Gain cell
=========

The gain cell is one section of the splitter. Its shared first stage samples the
gate line, and two second stages drive drain lines A and B. The first stage is a
cascode (M1 common source on the gate-line tap, M2 common gate) loaded by the
rppd resistor R1 in series with the shunt-peaking spiral Ld1. Its output is
AC-coupled through two cap_cmim capacitors (CA, CB) to the second-stage gates,
which are biased from vb3 through the rppd resistors RBA and RBB. Each second
stage is a cascode (M3, M4) whose common-gate device has the rppd damping
resistor RG in series with its gate and the spiral Lg beyond it. The M4 drains
feed the drain-line taps through Ld2.

Spirals are not part of the cell. Both ends of Ld1, the damping-resistor end of
each Lg and the M4 drain end of each Ld2 are ports, and the testbenches place
the lumped models (series L and R, Q = 10 at 5 GHz) outside the cell. The
far end of each Lg is the cascode bias vc2, which belongs to the bias generator,
so it is not a port of the cell.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vdd1
     - filtered first-stage supply, top of R1
   * - vss
     - ground and substrate
   * - g
     - gate-line tap, gate of M1
   * - vc1
     - cascode gate of M2
   * - vb3
     - second-stage gate bias, through RBA and RBB
   * - ld1_1, ld1_2
     - ends of Ld1 (bottom of R1, drain of M2 and interstage node)
   * - lg_a, lg_b
     - damping-resistor ends of the two Lg spirals
   * - ld2_a, ld2_b
     - M4 drains, one end of each Ld2

Sizing
======

``kunline size`` writes the drawn values of the cell, its spirals and its bias
into ``design/sizing.json`` (design note Sizer), and the netlists, the layout and
both testbenches take every value from that file. The committed file carries
the generator line

::

   kunline size (kunline/sizer.py): Optuna TPE, seed 1, 1000 trials, target design/target.toml; rerun kunline size to rewrite this file, do not edit

and holds:

.. list-table::
   :header-rows: 1

   * - Element
     - Drawn
     - Value
   * - M1, M2
     - sg13_lv_nmos, 88 µm in 22 fingers of 4 µm, 0.13 µm
     - 2.305 mA at tt
   * - M3, M4 (each side)
     - sg13_lv_nmos, 60 µm in 15 fingers of 4 µm, 0.13 µm
     - 2.122 mA at tt
   * - R1
     - rppd, 6 µm by 2.11 µm
     - 103.0 Ω
   * - RBA, RBB
     - rppd, 0.5 µm by 9.57 µm
     - 5 kΩ
   * - RGA, RGB
     - rppd, 4 µm by 0.78 µm
     - 68.06 Ω
   * - CA, CB
     - cap_cmim, 17.035 µm square
     - 0.438 pF
   * - Ld1
     - bench model
     - 2.801 nH, 8.80 Ω
   * - Lg (each side)
     - bench model
     - 0.218 nH, 0.684 Ω
   * - Ld2 (each side)
     - bench model
     - 0.216 nH, 0.679 Ω

The bias at tt places the cascode gates at vc1 = 0.9739 V and vc2 = 1.036 V and
the drain line at 0.8829 V. Every spiral has Q = 10 at 5 GHz, and the sizer
writes its series resistance into the file (``spirals.ld1_r``, ``spirals.lg_r``,
``spirals.ld2_r``), so the benches and the sizer's model use the same loss.

The hand-set cell that came before the sizer (64 µm devices, 0.8 pF coupling)
showed why Lg must stay small. On its extracted netlist an Lg of 0.8 nH gave a
negative real part of the output impedance at ss_cold from about 4.5 to 10 GHz,
down to −8.8 Ω, and 0.3 nH was kept. Raising its Ld1 from 1.2 to 2 nH added about
3 mS at 8 GHz at every corner. The sizer's model and its gate-loop and
output-resistance constraints now weigh both effects.

Layout
======

.. image:: gain_cell_layout.png
   :width: 90 %

``layout/gain_cell.py`` draws the cell from the sizing with the kit's PCells
(nmos, rppd, cmim) and mirrors every A-side shape about the gate-line axis
(x = 0) to make the B side. ``-rd sizing=PATH`` draws another sizing file in
place of ``design/sizing.json``. The first stage (M1 below M2, R1 above) sits on
the axis. Each second stage is a column beside it, with M3 below M4 and RG above
M4, and RB runs up the outer edge from the M3 gate to the vb3 bar. Each cascode
is stacked with the lower device's Metal2 drain plate reaching up to the upper
device's source bar. The vb3 bar crosses the cell on Metal2 above the
transistors, and the coupling capacitors sit above it. Their top plates meet on
TopMetal1 over the axis, where a via stack brings up the M2 drain, and each M3
gate reaches the bottom plate of its capacitor through a stack beside its column
up to Metal5. A substrate tie runs along the bottom edge. The sized cell is
39.27 µm by 37.38 µm by the ``make`` summary (1468 µm² by the LVS figure of
the CI run on commit 446aa69). ``make pictures`` writes the image
above from the built GDS with ``layout/render.py``.

The floor plan follows the sizing over the sizer's ranges:

- The side columns move out when R1 is wider than M1, and widen when RG is wider
  than M3.
- The capacitors sit above the tallest device and above the vb3 bar.
- When RB is short, the vb3 bar rises above the drain plates.
- When the M3 gate route lies outside a small capacitor, Metal5 runs sideways to
  its bottom plate.
- Device origins snap to the 5 nm grid, and each via array is snapped as a
  whole, so every via keeps its exact size.

The script stops with an error when a sizing cannot be drawn. This happens when
a device overlaps another, when an NMOS reaches more than 12 µm from the
substrate tie, when the first stage has an odd finger count, or when R1's width
is not a multiple of 10 nm. The last two would break the mirror symmetry,
because an odd finger count ends in a source on one side and a drain on the
other, and R1 can be centred on the 5 nm grid only in steps of 10 nm.

``tests/test_layout_range.py`` builds the four sizings at the corners of the
transistor ranges and checks the mirror symmetry, every port label, the number
of gates and the capacitor area, and that each bottom plate is reached from the
M3 gate route below it. ``signoff run signoff/splitter.toml --only drc,lvs``
passes on the committed sizing and on each of the six sizings in
``tests/cases/sizings``.

The mirror symmetry is checked by ``kunline/mirror.py``, which compares every
mask layer of the flattened cell with its mirror image and pairs each label with
its a/b twin. Pin and text purposes and the kit's annotation layer are left out,
because the nmos PCell marks pins on some strips only.

Extraction
==========

Magic extracts every finger as its own instance. At the sizing of 22 and 15
fingers the extracted netlist of gain_cell holds 104 sg13_lv_nmos instances,
each 4 µm wide (22 for each of M1 and M2 and 15 for each of the four
second-stage devices), with 122.9 fF of wiring capacitance by the pex figure
of the CI run on commit 446aa69. The schematic holds one instance with ng = 22
or 15 for each device. The kit draws
the length and width errors once for each instance, so a Monte Carlo of the
extracted netlist averages them over the fingers, while a schematic Monte Carlo
draws them once for the whole device and is pessimistic. Wire resistance is not
extracted, because the cell uses the default parasitics "c".

Testbenches
===========

Both testbenches are drawn in xschem (``xschem/tb_gain.sch``,
``xschem/tb_kick.sch``) and run by ``signoff`` on the extracted cell at every
corner. They bias the cell as splitter_core biases the cell on the tested tap,
from the same drawn cells, so each corner sees its own bias. The tested tap is
the middle one, and for an even section count the one nearer the drain
terminations (cell 2 of the three in the proof design):

- bias_gen, with PD low, drives gl, vb3, vc1 and vc2. gl reaches the gate-line
  tap through 10 kΩ, which carries no DC current, as the gate termination's
  shunt does in the core. A 100 fF capacitor on en stands for the gate of the
  termination's footer.
- The supply cell makes vdd1 from VDD. Its filter resistor carries the cell's
  first-stage current and lines.other_sections copies of it from a
  current-controlled source, one for each of the other sections.
- The drain_term cell feeds both drain lines. Each line runs through the series
  resistance of its end half section and of every full section to the last
  tap, and the second-stage currents of the other sections are drawn as copies
  of the cell's own on their own taps.
- VDD comes from a {vdd} source through the needle's 0.1 Ω.

The AC loads are those of the sizer's model. Each drain tap sees 25 Ω through
a 1 µF block, which stands for a doubly terminated 50 Ω line, and takes its DC
through a 1 mH choke and a 0 V sense source. vdd1 is held at AC ground by
1 µF. Every spiral comes from the sizing. bias_gen's own bypass on vc1, vc2 and
vb3 is the one AC difference from the model, which takes these nodes as AC
ground. On the schematic cell at tt it lowers gm by 0.7 % at 1 GHz and by 1.1 %
at 8 GHz against a run with 1 µF added on each of them.

Both benches are written by ``kunline views`` for the section count of the
sizing (design note Splitter, section Views of the section count).
``tests/test_gain_bench.py`` runs the operating point of the gain bench and of
the sp bench at every corner and holds the cell to the core's cell on the
tested tap: M1, M3A and M3B within 1 %, and the
drain taps, vdd1, vc1, vc2, vb3 and the gate tap within 5 mV. On the committed
sizing they agree within 0.004 % and 0.23 mV (ff_hot). The remainder is the
gate termination's current, which the bench's needle does not carry.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured as
   * - idd_ma
     - current through the three sense sources (vdd1 and both drain taps) at
       the operating point
   * - gm_a_low_ms, gm_b_low_ms, gm_a_high_ms, gm_b_high_ms
     - current into each 25 Ω load over the tap voltage, at the band's low and
       high edges (1 and 8 GHz)
   * - ratio_db, ratio_deg
     - largest magnitude and phase of gm_A/gm_B on the band grid
   * - rout_min_ohm
     - lowest real part of either output impedance from the band's low edge to
       band.rout_high (40 GHz), from a unit current into each tap with the
       load's admittance taken out
   * - ring_ratio
     - half the peak-to-peak swing at the lg pins from 2.0 to 2.5 ns after a
       1 mA, 10 ps pulse into each of them, over the largest deviation in the
       first 0.5 ns

``tests/test_model_bench.py`` holds the sizer's model against a copy of the
earlier bench with ideal bias (``tests/cases/tb_gain_model.sch``), whose
replica currents, cascode gates and supplies it sets to the model's operating
point.

Results
=======

These figures come from the gain and kick benches of the CI run on commit
446aa69 (``signoff run signoff/splitter.toml``, 21 December 2026), on the
extracted gain_cell with the schematics of bias_gen, supply and drain_term, at
the sizing of 22 and 15 fingers. The run of commit a25ce7f on the previous
sizing (26 and 17 fingers) read the values in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - cell current (mA)
     - 6.69 (6.57)
     - 6.03 (5.87)
     - 8.02 (7.67)
     - 6.27 (6.17)
     - 8.09 (7.92)
   * - gm at 1 GHz, A = B (mS)
     - 30.3 (23.9)
     - 30.5 (24.0)
     - 27.0 (21.6)
     - 32.1 (25.3)
     - 29.5 (23.4)
   * - gm at 8 GHz, A = B (mS)
     - 28.2 (30.0)
     - 28.4 (30.0)
     - 25.2 (27.2)
     - 29.4 (31.1)
     - 27.0 (29.1)
   * - lowest real part of Zout from 1 to 40 GHz (Ω)
     - 14.8 (22.8)
     - 10.8 (19.4)
     - 16.4 (23.1)
     - 15.2 (23.6)
     - 21.0 (27.3)
   * - ring_ratio
     - 9.9e-4 (7.4e-4)
     - 9.8e-4 (7.5e-4)
     - 1.5e-3 (1.2e-3)
     - 8.6e-4 (7.0e-4)
     - 1.1e-3 (8.3e-4)

A and B agree within 4.9e-12 dB and 1.3e-11° at every corner (stretch rows of
0.1 dB and 1°). Every rout_min_ohm meets its stretch row of at least 0 Ω.
The new sizing has a larger coupling capacitor (0.438 pF) and a smaller Ld2
(0.216 nH, was 0.652 nH), so the transconductance now falls from 1 to 8 GHz
where the earlier cell's rose.

The current and transconductance rows are the sizer's budget for the cell, one
row for each corner. Each is the sizing's prediction at that corner widened by
the model's stated tolerance against the gain bench, 2 % on current and 5 % on
transconductance, and rounded to 0.1 (``tests/test_budget.py``):

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - cell current at most (mA)
     - 6.7, met
     - 6.1, met
     - 8.2, met
     - 6.1, missed
     - 7.9, missed
   * - gm at 1 GHz at least (mS)
     - 28.0, met
     - 29.1, met
     - 27.2, missed
     - 28.5, met
     - 26.7, met
   * - gm at 8 GHz at least (mS)
     - 24.3, met
     - 25.3, met
     - 24.1, met
     - 23.7, met
     - 22.9, met

The rows follow the sizing of 22 and 15 fingers, and the results are those of
the CI run on commit 446aa69. The current rows miss at ff_cold and ff_hot
(6.27 against 6.1 mA and 8.09 against 7.9 mA), and the 1 GHz transconductance
rows miss at ss_hot (27.0 against 27.2 mS). At the fast corners bias_gen's
replicas set more current than the model predicts, as on the previous sizing,
where M1 carried 3.4 and 4.1 % and M3 5.8 and 4.7 % more than the model at
ff_cold and ff_hot; the offsets have not been read again on this sizing. At
ss_hot the cell reads 0.6 % under its 1 GHz row. These misses are listed in
``signoff/pending``. At 8 GHz the cell reads 4 % (ss_hot) to 18 % (ff_cold)
above the prediction, where the wiring estimate accounts for about 8 % (design
note Sizer, Second simulations).

With bias_gen in the benches, signoff holds ring_ratio and the stretch rows on
the schematics of bias_gen, supply and drain_term until they are laid out
(ROW/schematic items), and ring_ratio stands in ``signoff/pending`` until then.

Hand calculation
================

At low frequency the tap-to-output transconductance is about gm1·R1·gm3, less
the coupling divider Cc/(Cc + Cin3) (about 0.79 with 0.438 pF against about
0.115 pF for 15 fingers) and the current gain of the two cascodes (about 0.95
each). ``tests/test_gain_hand.py`` runs the schematic cell at tt in plain
ngspice. Its deck still biases the cell from diode-connected replicas of M1
and M3, not from the cascoded replicas of the benches, so the stage currents
sit below the sizing's. Its spirals have no loss, and Ld2 is left out. A rerun
of its deck on the committed sizing (22 and 15 fingers, 21 December 2026)
reads:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - gm1 (operating point)
     - 19.89 mS
   * - R1 (drop over current)
     - 102.9 Ω
   * - gm3 (operating point)
     - 16.54 mS
   * - gm1·R1·gm3
     - 33.9 mS
   * - with divider and cascodes (0.79 × 0.95²)
     - 24.2 mS
   * - simulated at 1 GHz
     - 24.0 mS

The simulated value is 0.710 of gm1·R1·gm3 and lies 1 % under the fuller
estimate. The test requires the ratio to lie between 0.65 and 0.95, so a factor
of two in any term fails it. The ratio falls as the coupling capacitor shrinks.
On the previous sizing (0.318 pF) it read 0.657, only 1 % above the lower
limit, so a sizing with a smaller coupling capacitor can fail the test
although the cell is sound. The hand-set cell (0.8 pF) had a divider of about
0.88.

Stability
=========

The kick bench holds the binding row ring_ratio at every corner, because no
small-signal figure can see the loop formed by Lg, the M4 gate and the M3
drain. The fault gate_damping_removed (Faults) makes that loop ring, and the
bench reads it at every corner. With bias_gen in the bench, ring_ratio reads the
slow recovery of vc2 after the two kicks rather than ringing (8.6e-4 to 1.5e-3
at the five corners in the CI run on commit 446aa69). Taken against vc2, the
swing at lg_a from 2.0 to 2.5 ns was 5.7e-9 of the first peak at tt on the
previous sizing. Note that rout_min_ohm and ring_ratio measure
different things. In an earlier scan of the hand-set cell with RG near 20 Ω and
Lg 0.8 nH, the output impedance went negative (−96 Ω at ss_cold) while the kick
still decayed.

Faults
======

Each fault is a patch in ``tests/faults`` that ``signoff`` applies to a copy of
the project. The two that change the sizing are written from the committed
``design/sizing.json`` by ``tests/faults/sizing_patches.py``, and
``tests/test_fault_patches.py`` fails when they no longer match it. In the
CI run on commit 446aa69, every one of these was caught. The sizer's
cutoff fault is described in design note Sizer, Cutoff fault.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Caught by
   * - gate_damping_removed
     - RG drawn 16 µm by 0.5 µm (about 12.5 Ω) and Lg 5 nH
     - spec:ring_ratio on the schematics of the bias cells, 0.255 to 0.656 at
       all five corners in the CI run on commit 446aa69; 2.50 to 3.02 on the
       previous sizing, in ``signoff run --only faults`` of a copy of the
       configuration that lists this fault alone
   * - first_stage_halved
     - M1 and M2 drawn at half their width with the same finger count, while
       bias_gen's replica keeps its size
     - spec:s21 on the core schematic, −0.10 to 1.48 dB against at least 3 dB
       at all five corners in the CI run on commit 446aa69 (−0.30 to 0.85 dB
       on the previous sizing)
   * - cascode_shorted
     - Metal2 joins the M3A and M4A drain plates
     - lvs
   * - poly_space_cut
     - GatPoly stub 0.1 µm from the M2 gates
     - drc, Gat.b

Known hazards
=============

- ngspice's first Newton step can run away on nodes that only MOS channels and
  rppd resistors feed, such as ga and gb behind their 5 kΩ, and the kit's rppd
  model then warns that a terminal lies more than vmax (9.9e9 V) from its body.
  The converged point does not change beyond ngspice's tolerance, but the
  warning hides real ones, so every bench that showed it starts from
  ``.nodeset`` levels. Before them, the logs of ``signoff sim`` at every corner
  showed it in the gain and kick benches at tt, ss_cold and ff_cold, core_kick
  at tt, off at ss_cold, pd at ss_cold and ff_cold, and in 32 of the 200
  mismatch samples of the sp bench, and the tests' runs of the schematic cell
  showed it in the gain and kick benches at ss_hot. With the starting levels no
  bench showed it at any corner on the previous sizing, and three of the 200 sp
  samples still did, which three changing with the last bit of the starting
  levels. ``tests/test_gain_bench.py`` fails if the gain or kick bench shows it.
  On the sizing of 22 and 15 fingers the CI run on commit 446aa69 showed it
  again in the noise, p1db and ramp benches at tt and in 10 of the 200 sp
  samples. The three benches now start from starting levels too, and the test
  holds them at every corner as well (design note Splitter).

- The kit's PyCell library writes a preprocessed copy of each module under a
  fixed name in the temporary folder and deletes it after loading, so two
  KLayout runs that start together can delete each other's copy and stop with
  a FileNotFoundError. The Makefile therefore gives every KLayout call the
  temporary folder ``build/tmp`` of the tree being built, and
  ``tests/test_parallel_layout.py`` starts four layout builds at once against a
  shared folder in which every such file name is blocked.
