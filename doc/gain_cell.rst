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

   kunline size (kunline/sizer.py): Optuna TPE, seed 1, 600 trials, target design/target.toml; `make sizing` rewrites this file, do not edit

and holds:

.. list-table::
   :header-rows: 1

   * - Element
     - Drawn
     - Value
   * - M1, M2
     - sg13_lv_nmos, 104 µm in 26 fingers of 4 µm, 0.13 µm
     - 2.195 mA at tt
   * - M3, M4 (each side)
     - sg13_lv_nmos, 68 µm in 17 fingers of 4 µm, 0.13 µm
     - 2.111 mA at tt
   * - R1
     - rppd, 6 µm by 1.575 µm
     - 79.82 Ω
   * - RBA, RBB
     - rppd, 0.5 µm by 9.57 µm
     - 5 kΩ
   * - RGA, RGB
     - rppd, 4 µm by 0.875 µm
     - 74.07 Ω
   * - CA, CB
     - cap_cmim, 14.505 µm square
     - 0.318 pF
   * - Ld1
     - bench model
     - 2.756 nH, 8.66 Ω
   * - Lg (each side)
     - bench model
     - 0.102 nH, 0.320 Ω
   * - Ld2 (each side)
     - bench model
     - 0.652 nH, 2.05 Ω

The bias at tt places the cascode gates at vc1 = 0.9301 V and vc2 = 1.007 V and
the drain line at 0.8899 V. Every spiral has Q = 10 at 5 GHz, and the sizer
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
41.56 µm by 34.85 µm by the ``make`` summary (1448 µm² by the LVS figure of
the sign-off run of commit a798825). ``make pictures`` writes the image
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

Magic extracts every finger as its own instance. In the sign-off run of commit
a798825, the extracted netlist of gain_cell holds 120 sg13_lv_nmos instances,
each 4 µm wide (26 for each of M1 and M2 and 17 for each of the four
second-stage devices), together with 124 wiring capacitors (134 fF in all). The
schematic holds one instance with ng = 26 or 17 for each device. The kit draws
the length and width errors once for each instance, so a Monte Carlo of the
extracted netlist averages them over the fingers, while a schematic Monte Carlo
draws them once for the whole device and is pessimistic. Wire resistance is not
extracted, because the cell uses the default parasitics "c".

Testbenches
===========

Both testbenches are drawn in xschem (``xschem/tb_gain.sch``,
``xschem/tb_kick.sch``) and run by ``signoff`` on the extracted cell at every
corner. The bias currents, the cascode and drain-line voltages and every spiral
come from the sizing, at their tt values. The gate-line tap and vb3 come from
replicas of M1 and M3 that are cascoded like the stages they copy. Mreplica1
sits under Mreplica2, a copy of M2 with its gate on vc1, and Mreplica3 under
Mreplica4, a copy of M4 with its gate on vc2. Each replica's gate is tied to the
top of its stack, which ``bias.i_first`` or ``bias.i_second`` feeds, and the
first reaches the gate-line tap through 10 kΩ. Each drain tap is loaded by 25 Ω
to the drain-line voltage, which stands for a doubly terminated 50 Ω line. vdd1
is held at the full 1.2 V, while the sizer hangs the first stage from the
filtered supply (1.114 V at tt).

The bias is ideal. The currents are the tt values at every corner, so the hot
corners lose gm that the constant-gm reference of bias_gen would restore. The
cascode gates are fixed as well, and at ff_hot they push the copies of M2 and M4
out of saturation. An operating point of the gain decks of the sign-off run of
commit a798825 gives VDS − vdss of −101 mV and −109 mV for these copies at
ff_hot, against 118 mV and 101 mV at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured as
   * - idd_ma
     - current from vdd1 and both drain-line sources at the operating point
   * - gm_a_1g_ms, gm_b_1g_ms, gm_a_8g_ms, gm_b_8g_ms
     - current into each 25 Ω load over the tap voltage, at 1 and 8 GHz
   * - ratio_db, ratio_deg
     - largest magnitude and phase of gm_A/gm_B on a 50 MHz grid from 1 to 8 GHz
   * - rout_min_ohm
     - lowest real part of either output impedance from 1 to 40 GHz, from a unit
       current into each tap with the load's admittance taken out
   * - ring_ratio
     - half the peak-to-peak swing at the lg pins from 2.0 to 2.5 ns after a
       1 mA, 10 ps pulse into each of them, over the largest deviation in the
       first 0.5 ns

Results
=======

These figures come from the sign-off run of commit a798825 (``signoff run
signoff/splitter.toml``, extracted gain_cell, 134 fF of wiring).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Row
   * - cell current (mA)
     - 6.49
     - 6.45
     - 6.50
     - 6.48
     - 6.61
     - at most 6.5 (stretch)
   * - gm at 1 GHz (mS)
     - 24.1
     - 26.6
     - 18.0
     - 28.0
     - 19.4
     - at least 21.8 (stretch)
   * - gm at 8 GHz (mS)
     - 30.6
     - 33.9
     - 22.7
     - 35.0
     - 24.1
     - at least 25.0 (stretch)
   * - lowest real part of Zout from 1 to 40 GHz (Ω)
     - 22.8
     - 19.6
     - 22.3
     - 24.1
     - 27.2
     - at least 0 (stretch)
   * - ring_ratio
     - 1.0e-11
     - 9.9e-12
     - 9.4e-12
     - 1.1e-11
     - 9.9e-12
     - at most 0.01 (binding)

A and B agree to within 3.9e-11 dB and 8.3e-11° at every corner, as the mirrored
layout should give without mismatch (stretch rows of 0.1 dB and 1°).

The current and transconductance rows are the sizer's budget for the cell. They
are the sizing's tt prediction (6.42 mA, 23.0 mS at 1 GHz and 26.3 mS at
8 GHz) widened by the model's stated tolerance against the gain bench, 2 % on
current and 5 % on transconductance, and rounded to 0.1 (``tests/test_budget.py``).
The tt column meets them. At 8 GHz it lies 16 % above the prediction. About 8 %
of that comes from the wiring estimate, which counts the coupling between signal
nets as capacitance to ground at both ends, about 5 % is the model's own
shortfall against the schematic gain bench, and about 2 % comes from the bench's
bias, which holds vdd1 at 1.2 V and leaves the replica currents untrimmed
(design note Sizer, Second simulations). The current row is missed at ff_hot
(6.61 mA) and by 0.2 µA at ss_hot, and both transconductance rows at ss_hot and
ff_hot, because the bench holds the tt currents at every corner. These misses
are listed in ``signoff/pending`` until a bench is biased by the constant-gm
reference of bias_gen.

Hand calculation
================

At low frequency the tap-to-output transconductance is about gm1·R1·gm3, less
the coupling divider Cc/(Cc + Cin3) (about 0.71 with 0.318 pF against 0.13 pF)
and the current gain of the two cascodes (about 0.95 each).
``tests/test_gain_hand.py`` runs the schematic cell at tt in plain ngspice. Its
deck still biases the cell from diode-connected replicas of M1 and M3, not from
the cascoded replicas of the benches, so M1 carries 1.85 mA and M3 1.81 mA,
16 % and 14 % below the sizing's currents. Its spirals have no loss, and Ld2 is
left out. A rerun of its deck on the committed sizing reads:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - gm1 (operating point)
     - 20.22 mS
   * - R1 (drop over current)
     - 79.8 Ω
   * - gm3 (operating point)
     - 17.18 mS
   * - gm1·R1·gm3
     - 27.7 mS
   * - with divider and cascodes (0.71 × 0.95²)
     - 17.8 mS
   * - simulated at 1 GHz
     - 18.2 mS

The simulated value is 0.657 of gm1·R1·gm3 and lies 2 % above the fuller
estimate. The test requires the ratio to lie between 0.65 and 0.95, so a factor
of two in any term fails it. The ratio falls as the coupling capacitor shrinks,
and with the sized 0.318 pF it lies only 1 % above the lower limit. A sizing
with a slightly smaller coupling capacitor will fail the test although the cell
is sound. The hand-set cell (0.8 pF) had a divider of about 0.88.

Stability
=========

The kick bench holds the binding row ring_ratio at every corner, because no
small-signal figure can see the loop formed by Lg, the M4 gate and the M3
drain. The fault gate_damping_removed (Faults) makes that loop ring, and the
bench reads it at every corner. Note that rout_min_ohm and ring_ratio measure
different things. In an earlier scan of the hand-set cell with RG near 20 Ω and
Lg 0.8 nH, the output impedance went negative (−96 Ω at ss_cold) while the kick
still decayed.

Faults
======

Each fault is a patch in ``tests/faults`` that ``signoff`` applies to a copy of
the project. The two that change the sizing are written from the committed
``design/sizing.json`` by ``tests/faults/sizing_patches.py``, and
``tests/test_fault_patches.py`` fails when they no longer match it. In the
sign-off run of commit a798825, every one of these was caught. The sizer's
cutoff fault is described in design note Sizer, Cutoff fault.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Caught by
   * - gate_damping_removed
     - RG drawn 16 µm by 0.5 µm (about 12.5 Ω) and Lg 5 nH
     - spec:ring_ratio, 2.48 to 2.84 at all five corners (the ringing grows)
   * - first_stage_halved
     - M1 and M2 drawn at half their width with the same finger count, while
       bias_gen's replica keeps its size
     - spec:s21 on the core schematic, −0.30 to 0.85 dB against at least 3 dB
       at all five corners
   * - cascode_shorted
     - Metal2 joins the M3A and M4A drain plates
     - lvs
   * - poly_space_cut
     - GatPoly stub 0.1 µm from the M2 gates
     - drc, Gat.b

Known hazards
=============

- The kit's PyCell library writes a preprocessed copy of each module under a
  fixed name in the temporary folder and deletes it after loading, so two
  KLayout runs that start together can delete each other's copy and stop with
  a FileNotFoundError. The Makefile therefore gives every KLayout call the
  temporary folder ``build/tmp`` of the tree being built, and
  ``tests/test_parallel_layout.py`` starts four layout builds at once against a
  shared folder in which every such file name is blocked.
