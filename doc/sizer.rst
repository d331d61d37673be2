=====
Sizer
=====

``kunline size`` chooses the section count, the device widths and current
densities, the line impedances and padding, the peaking and damping spirals, the
gate termination, the supply bypass and the bias of the splitter, and writes
``design/sizing.json``. ``make`` builds the netlists and layouts from that file,
and ``make sizing`` reruns the sizer. The search minimises the worst-corner
supply current against an analytic small-signal model of the whole splitter,
held to every binding row of the specification with a margin and to the design
constraints of the review.

Target
======

``design/target.toml`` names the band (1 to 8 GHz on the 50 MHz grid of the sp
bench), the nominal supply, the bench fixture of the architecture notes (50 Ω
ports, 100 pF DC blocks, a 1 nH and 0.1 Ω supply needle), the margin held on
each binding row, the limits table to read, and the design constraints. The
corners and the limits come from ``signoff/splitter.limits.toml`` and are not
repeated in the target. Another band or another limits table is a new target
file.

The margins are 1 dB on S21 and S31, 2 dB on S11, S22 and S33, 3 dB on S23,
0.05 dB and 0.5° on the imbalance rows and 4 mA on the supply current.

Model
=====

The model is built at every corner of the limits table.

Bias
----

The planned constant-gm reference holds gm·R constant, so the sizer states each
stage by the gm/ID that its replica has at tt, 27 °C and VDS = 0.4 V, and at
another corner finds the bias that gives the same gm per µm divided by the rppd
temperature factor. M1 and M3 carry the replica's current density, which
assumes the cascoded replica of the architecture notes. The first stage hangs
from the filtered supply (VDD less every R1 current through the filter
resistor) and R1. The second stages hang from the drain line, which sits below
VDD by the line current through Rd. The cascode gate of each stack is placed so
that both devices keep the same margin above saturation, taken as 2/(gm/ID). The
bias generator is counted as two reference branches at 1/16 of a first-stage
current and one replica of each stage at 1/8 of its size.

The gate termination is self-biased, so its trip point is where the NMOS and
PMOS currents meet, with 20 mV left for the PD footer.

Small signal
------------

Every transistor is the quasi-static device of the gm/ID tables at its bias: Ri
into an inner gate node, Cgs, Cgd, Cds, gds and gm, per µm of width and taken
from ``data/gmid``. The tables are swept with 4 µm fingers, as the cell is
drawn. The first sweep used 1 µm fingers, which at equal current gave 5 to 6 %
less gm per stage than the drawn fingers and made the model's cell 11 to 15 %
low against the gain bench.

A gain cell is stamped as a nodal admittance matrix over frequency and reduced to
a four-port at the gate-line tap, both drain-line taps and the first-stage
supply. It holds M1 and M2, R1 with Ld1, the two coupling capacitors with their
bias resistors, and on each side M3, M4 with RG and Lg in its gate and Ld2 in its
drain. The bias nodes vc1, vc2 and vb3 are AC ground. Wiring capacitance to
ground is added at the inner nodes in proportion to the device widths, with the
values per µm read off the extracted gain cell of a sign-off run (105 fF in all
for that cell). Every spiral is the stated lumped model of
``kunline/spiral.py``, series L with R = 2π·5 GHz·L/10, and the sizing file
carries each spiral's R so that the benches use the same value.

The splitter places N cells on a gate line and two drain lines of constant-k
sections with half sections at both ends, built from the same spiral model. The
drain lines end in Rd to VDD. The gate line ends in the termination, and the
supply node carries the needle, the direct and the damped bypass, and the filter
to the first-stage supply. The RF ports are terminated and the node impedance
matrix is inverted once per frequency. With a source EMF behind port j,
S_ij = 2·Z_ij/R0 − δ_ij, and the same matrix gives |Z_VDD| at the supply node.

Lines are synchronous. Each line section has the delay of the larger device load
(Cgs + 2·Cgd of M1 on the gate line, Cds + Cgd of M4 on the drain line) times
one plus the padding, and L = Z0²·C. The section cutoff is read with
``kunline/lines.py``.

Imbalance
---------

The A/B ratio S21/S31 changes with the transconductance of each side's M3. The
first-order change of ln(S21/S31) for each cell follows from the same impedance
matrix (dZ = −Z·dY·Z), and side B mirrors side A. The relative sigma of a stage's
transconductance comes from the kit's per-instance mismatch parameters
(threshold, mobility, width and length), read from the kit's model files. The
threshold term is scaled by gm/ID. Magic extracts every finger as its own
instance, so the extracted netlist draws the length and width errors once per
finger and averages them, while a schematic device draws them once. The model
gives both. The imbalance rows are judged on the extracted netlist, so the
extracted sigma is held at 3.5σ under the row's limit less its margin, and the
schematic sigma is reported beside it.

Gate termination
================

The current-reuse inverter alone cannot hold S11 at every corner. Its current
follows its trip point and falls from 1.3 mA at tt to 0.4 mA at ss_cold for the
best inverter on the grid whose capacitance fits half of the largest section
that the cutoff bound allows (80 µm NMOS and PMOS, 200 Ω feedback, 20 pF
coupling). Its input resistance then ranges from
33 Ω (ff_hot) to 83 Ω (ss_cold), its worst reflection is 0.35, and in the
splitter model S11 reaches −9.6 dB at ss_cold, over the −10 dB limit before any
margin. In the sized line its capacitance also exceeds half a section, by 3 to
52 %, at every corner but ss_cold.

The termination therefore gains an rppd from the gate-line end to the bypassed
gate-line bias node, which also replaces the large rppd that brought the bias
there. The sizer picks the termination on a grid of inverter widths, width
ratios, feedback resistors, coupling capacitors and shunts, apart from the rest,
because its trip point and current depend on nothing else. It keeps the
candidates whose reflection over the band stays 3 dB under the held S11 at every
corner and whose capacitance fits half of the largest section that the cutoff
bound allows, and among them takes the largest shunt, then the least current.
The result is a 100 Ω shunt beside a 20 µm NMOS and 40 µm PMOS inverter with
200 Ω feedback and 5 pF coupling. Its worst reflection is 0.18 at ss_cold, and
it draws 0.14 to 1.1 mA.

Constraints
===========

Each constraint is held at every corner. A violation is counted in a unit of its
own (0.5 dB, 1°, 1 mA, 0.05 V, 1 Ω, 10 Ω or 0.1) so that Optuna weighs them
alike.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Figure of the model
     - Held at
     - From
   * - s21, s31
     - lowest \|S21\|, \|S31\| from 1 to 8 GHz
     - at least 4 dB
     - specification with margin
   * - s11, s22, s33
     - highest \|S11\|, \|S22\|, \|S33\|
     - at most −12 dB
     - specification with margin
   * - s23
     - highest \|S23\|
     - at most −23 dB
     - specification with margin
   * - magnitude_imbalance, phase_imbalance
     - 3.5 times the extracted sigma of the A/B ratio
     - at most 0.45 dB, 4.5°
     - specification with margin
   * - supply_current
     - current from VDD
     - at most 36 mA
     - specification with margin
   * - headroom
     - least drain-source voltage above 2/(gm/ID) in every stack, the
       termination included
     - at least 0.05 V
     - design review, finding 1
   * - termination_capacitance
     - termination capacitance at 8 GHz over half a gate-line section
     - at most 1
     - design review, finding 1
   * - supply_impedance
     - largest \|Z_VDD\| from 1 to 8 GHz with the needle
     - at most 5 Ω
     - design review, finding 2
   * - gate_loop
     - real part of Z_in(M4 gate) + RG + Z(Lg) at each series resonance from
       0.5 to 100 GHz
     - at least 0 Ω
     - design review, finding 4
   * - output_resistance
     - lowest real part into a drain tap through Ld2, from 1 GHz to the
       drain-line cutoff
     - at least 0 Ω
     - architecture notes, Budgets, Gain
   * - cutoff
     - lower section cutoff over the band top
     - at least 2
     - architecture notes, Match and isolation

The output-resistance constraint came in after the first sized cell, whose
extracted gain bench showed a real part of −40.7 Ω at ss_cold into the drain
tap (model −102 Ω). The gate-loop margin alone did not see it.

Search
======

Optuna's TPE sampler (multivariate, seed 1, 600 trials, one thread) searches 19
values: N from 2 to 8, the first-stage fingers (even, 6 to 32, because the first
stage sits on the mirror axis), the second-stage fingers (6 to 32), both
gm/ID, R1, Ld1, the coupling capacitor, RG, Lg, Ld2, both line impedances (45 to
55 Ω), the padding, the two bypass capacitors, the damping resistor, and the
filter resistor and capacitor. The bias resistor RB is fixed at 5 kΩ. Every
value is rounded to four significant figures before the model sees it, and the
first trial is the budget design of the architecture notes. The best trial is
the one with the lowest worst-corner current among those that meet every
constraint. If none does, ``kunline size`` exits with status 1 and prints each
constraint that the least-violating trial missed, with its figure and limit.

The sizing file records the generator, the seed, the trial count, the target,
the drawn values of the gain cell, the spirals with their series resistance, the
bias at tt, the line sections, every chosen value and the predicted figures at
every corner. The run that wrote the committed file took 282 s of wall time for
600 trials on one core of the development machine, with a second sizer running
beside it. ``make sizing-check``, part of ``make test``, reruns the sizer into
``build/sizer`` and fails with the difference unless the committed file comes
back unchanged. numpy and optuna are pinned in ``pyproject.toml`` for that
reason.

Result
======

The committed ``design/sizing.json`` (``make sizing``, 600 trials, seed 1) sizes
three sections. M1 and M2 are 88 µm in 22 fingers, M3 and M4 are 64 µm in 16
fingers, all at 0.13 µm. The stages run at 2.29 mA and 2.09 mA at tt. R1 is
121.5 Ω with Ld1 2.80 nH, the coupling capacitors 0.37 pF, RG 93.1 Ω with Lg
0.41 nH, and Ld2 0.92 nH. The gate line is 50.7 Ω with 0.25 pF sections and the
drain lines 47.4 Ω with 0.27 pF sections, both padded. The supply carries 44 pF
of direct and 65 pF of damped bypass (2.7 Ω), and the first-stage supply is
filtered by 18.8 Ω and 12.9 pF.

Predicted figures of that file at every corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Held at
   * - lowest S21 = S31 (dB)
     - 4.82
     - 5.08
     - 4.24
     - 4.84
     - 4.04
     - ≥ 4
   * - highest S11 (dB)
     - −16.7
     - −13.2
     - −15.6
     - −17.7
     - −18.0
     - ≤ −12
   * - highest S22 = S33 (dB)
     - −18.9
     - −19.0
     - −18.9
     - −19.1
     - −18.9
     - ≤ −12
   * - highest S23 (dB)
     - −29.8
     - −30.7
     - −30.5
     - −29.1
     - −29.4
     - ≤ −23
   * - supply current (mA)
     - 20.7
     - 18.6
     - 25.7
     - 19.0
     - 25.3
     - ≤ 36
   * - imbalance sigma, extracted (dB)
     - 0.080
     - 0.089
     - 0.064
     - 0.088
     - 0.066
     - 3.5σ ≤ 0.45
   * - imbalance sigma, schematic (dB)
     - 0.123
     - 0.130
     - 0.112
     - 0.129
     - 0.113
     - reported
   * - imbalance sigma, extracted (°)
     - 0.058
     - 0.088
     - 0.050
     - 0.057
     - 0.042
     - 3.5σ ≤ 4.5
   * - least headroom (V)
     - 0.19
     - 0.23
     - 0.085
     - 0.23
     - 0.10
     - ≥ 0.05
   * - largest \|Z_VDD\| (Ω)
     - 2.48
     - 2.48
     - 2.48
     - 2.49
     - 2.48
     - ≤ 5
   * - gate-loop margin (Ω)
     - 76.8
     - 71.4
     - 80.1
     - 77.1
     - 84.3
     - ≥ 0
   * - least output resistance (Ω)
     - 13.1
     - 2.7
     - 16.4
     - 12.7
     - 21.0
     - ≥ 0
   * - cutoff over band top
     - 3.12
     - 3.13
     - 3.19
     - 2.97
     - 3.06
     - ≥ 2
   * - termination capacitance over half a section
     - 0.42
     - 0.40
     - 0.40
     - 0.45
     - 0.48
     - ≤ 1
   * - group delay ripple (ps)
     - 17.8
     - 17.2
     - 15.5
     - 21.2
     - 22.9
     - stretch row, not held

S21 at ff_hot (4.04 dB) and the output resistance at ss_cold (2.7 Ω) are the
constraints that bind. The cutoff sits at about three times the band top, so the
cutoff bound does not bind in this sizing. The worst-corner current is 25.7 mA
at ss_hot, against the architecture's estimate of about 32 mA.

Sections against N_opt
======================

From the Beyer losses of the device arms alone at 8 GHz (Ri and Cgs of M1, the
M3–M4 cascode output with Cds + Cgd of M4), N_opt is 217 for the sized cell.
The tables carry only the intrinsic gate resistance, so the gate-line loss is
tiny and N_opt says nothing useful here. N = 3 is set by gain per milliampere,
the padding needed for synchronous lines, and the S21 floor at ff_hot.

Second simulations
==================

- The linear equivalent. ``kunline size`` writes the model's network at tt as an
  ngspice deck, ``build/sizer/splitter_tt.sp`` (``kunline/equivalent.py``), with
  every R, C, spiral and transconductance as the model stamps it and the three
  ports as ngspice port sources. On the committed sizing at 1, 4.5 and 8 GHz the
  largest difference between the model's and ngspice's S11, S21, S31, S22, S33
  and S23 is 5.4e-11 dB and 2.6e-10°. ``tests/test_equivalent.py`` holds this
  within 0.1 dB and 1° and shows that a doubled transconductance or swapped
  output ports would fail.
- The gain cell against the transistor-level gain bench.
  ``tests/test_model_bench.py`` runs the schematic gain bench at tt and ss_hot
  with the bench's replica currents trimmed until M1 and M3 carry the model's
  currents, and compares the model's cell without wiring capacitance. It holds
  the transconductance within 5 % and the cell current within 2 %. On the
  committed sizing:

  .. list-table::
     :header-rows: 1

     * - Figure
       - Model
       - Bench
       - Difference
     * - tt, gm at 1 GHz (mS)
       - 34.75
       - 35.12
       - −1.1 %
     * - tt, gm at 8 GHz (mS)
       - 33.92
       - 35.00
       - −3.1 %
     * - tt, cell current (mA)
       - 6.463
       - 6.463
       - 0.0 %
     * - ss_hot, gm at 1 GHz (mS)
       - 32.24
       - 32.63
       - −1.2 %
     * - ss_hot, gm at 8 GHz (mS)
       - 32.09
       - 32.63
       - −1.7 %
     * - ss_hot, cell current (mA)
       - 8.078
       - 8.078
       - 0.0 %

  With the model's currents put straight into the bench's replicas, which are
  cascoded like the stages they copy, the cell draws 6.523 mA at tt and
  8.111 mA at ss_hot, 0.9 % and 0.4 % above the model. The replicas were first
  plain diodes at VDS = VGS, and the cell then drew 12.8 % and 16.3 % less than
  the model.
- The gain cell against its extracted netlist. ``signoff run
  signoff/splitter.toml`` on the committed sizing ran the gain bench on the
  extracted cell (125 fF of wiring). At tt it read 6.53 mA, 34.7 mS at 1 GHz
  and 30.4 mS at 8 GHz, where the model with its wiring estimate predicts
  6.46 mA, 33.7 mS and 27.2 mS. The wiring estimate is therefore pessimistic by
  about 11 % at 8 GHz, because it counts each capacitor between two signal nets
  as capacitance to ground at both ends.
- N_opt. ``tests/test_nopt.py`` works the Beyer a and b, the per-section losses
  and N_opt out from their formulas for the start design and holds
  ``kunline/lines.py`` and the model's N_opt to them.

Cutoff fault
============

``tests/faults/cutoff_formula.patch`` writes the section cutoff as 1/√(LC), π
times high. ``tests/test_cutoff_fault.py`` applies it to a copy, reruns the
sizer on the committed target with the same seed and trial count, and reads the
real cutoff of the faulty sizing with the unpatched formula.

The fault does not bring the real cutoff under twice the band top, and the test
is kept as a listed miss. With the fault the sizer pads the lines more
(padding 1.25 against 0.57) and the real cutoff falls from 24.9 to 17.6 GHz,
above the 16 GHz bound. The cutoff bound is not what holds the honest sizing
back (it sits at about three times the band top), and the model computes S11
and S21 from the sections' own L and C, so the faulty sizer still meets every
held S-parameter in its own prediction. A sign-off fault on spec:s21 and
spec:s11 is therefore not expected to catch it either.

Known weaknesses
================

- Ri in the tables comes from the kit's rfmode 0, the intrinsic term only, so
  the gate-line loss is optimistic and N_opt meaningless.
- The wiring capacitance is scaled from one extracted cell. A cell of other
  proportions will differ, and coupling between signal nets is counted as
  capacitance to ground at both ends, which makes the model about 11 % low at
  8 GHz against the extracted cell.
- The bias nodes vc1, vc2 and vb3 are ideal AC grounds, the bias generator's
  current is an estimate, and the PD footer is a fixed 20 mV.
- The rppd temperature factor is that of a 1 µm by 10 µm resistor, while R1, RB,
  RG and Rd are stamped at their 27 °C values.
- Resistor and capacitor process corners are not modelled, because the limits
  table sets none.
- Area is not part of the objective. The sized bypass is 109 pF, against about
  60 pF in the architecture notes, and will cost about 73,000 µm² of cap_cmim.
- The imbalance sigma counts M3 only. M4, Rd and the spirals are taken as
  matched.
