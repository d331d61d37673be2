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

The ``limits`` path is read relative to the folder of the target file, not to
the working folder, so a copy of the target in another folder needs its path
adjusted. For a copy in ``study/copy/target.toml`` the first line becomes::

   limits = "../../signoff/splitter.limits.toml"

and the copy is sized from the top of the repository with::

   .venv/bin/kunline size --target study/copy/target.toml -o study/copy/sizing.json

which writes ``study/copy/sizing.json`` and its deck ``study/copy/sizing_tt.sp``.
Left at ``../signoff/splitter.limits.toml``, the copy is refused with exit
status 2, because ``study/copy/../signoff/splitter.limits.toml`` does not exist.

The margins are 1 dB on S21 and S31, 2 dB on S11, S22 and S33, 3 dB on S23,
0.05 dB and 0.5° on the imbalance rows and 4 mA on the supply current.

Model
=====

The model is built at every corner of the limits table.

Bias
----

The constant-gm reference of bias_gen holds gm·R constant, so the sizer states
each stage by the gm/ID that its replica has at tt, 27 °C and VDS = 0.4 V, and
at another corner finds the bias that gives the same gm per µm divided by the
rppd temperature factor. In the enabled runs of ``tests/test_bias_gen.py`` on
the committed sizing, M1 and M3 come within −2.8 to +3.3 % of the model's gm per
µm at the five corners. M1 and M3 carry their cascoded replicas' current
density. The first stage hangs from the filtered supply (VDD less every R1
current through the filter resistor) and R1.
The second stages hang from the drain line, which sits below VDD by the line
current through Rd. bias_gen's cascode diodes put the drain of M1 and of M3 at
2/(gm/ID) + 0.12 V at tt, and that voltage scales with the stage's current
density and the rppd temperature factor at the other corners. The cascode gate
carries the upper device's body effect (0.10 V per volt of source above bulk).
The headroom of a device is its VDS above the kit model's own saturation
voltage (vdss), which the gm/ID tables carry. bias_gen's current is counted as
its circuit draws it: the reference pair and both cascode diodes at one 4 µm
finger of their stage's density each, the wake detector at 7/8 of one
(``model.DETECT_SHARE``), and the replicas at the stages' finger counts over 8,
rounded half up. The M1 replica never has fewer than nine fingers
(``model.WAKE_REPLICA_FINGERS``).

The floor and the detector share come from the wake-up. After power-down the M1
replica charges the fixture's 100 pF input block through the gate line. With
the three-finger replica and the detector at 0.75 of a finger, gl and the gate
line crept with a time constant of about 60 ns once the boost turned off, and
startup_ratio missed at every corner (0.966 to 0.977). The attempts and the
choice are described in design note Splitter. With nine fingers and the detector
at 7/8, startup_ratio reads 0.9962 to 0.9987 in the sign-off run of commit
a798825. The cost is bias current. The sizer counts it, and the committed design
has a nine-finger M1 replica where its 26 first-stage fingers alone would give
three.

The gate termination is self-biased, so its trip point is where the NMOS and
PMOS currents meet. The NMOS stands on the PD footer, which is drawn 2.5 times
as wide, and the footer's drop comes from its on-resistance in the tables.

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
S_ij = 2·Z_ij/R0 − δ_ij, and the same matrix gives \|Z_VDD\| at the supply node.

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
follows its trip point. The best inverter on the grid whose capacitance fits
half of the largest section that the cutoff bound allows (80 µm NMOS and PMOS,
200 Ω feedback, 20 pF coupling) draws 1.36 mA at tt and 0.45 mA at ss_cold, its
input resistance spans 34 Ω (ff_hot) to 77 Ω (ss_cold), and its worst reflection
is 0.32. In the committed splitter it takes S11 to −10.4 dB at ss_cold, past
the −12 dB held with margin.

The termination therefore gains an rppd from the gate-line end to the bypassed
gate-line bias node gl, which also brings the bias to the line. The sizer picks
the termination on a grid of inverter widths (4 µm fingers, as the tables are
swept), width ratios, feedback resistors, coupling capacitors and shunts, apart
from the rest, because its trip point and current depend on nothing else. It
keeps the candidates whose reflection over the band stays 3 dB under the held
S11 at every corner and whose capacitance fits half of the largest section that
the cutoff bound allows, and among them takes the largest shunt, then the least
current. The committed sizing has a 130 Ω shunt beside a 32 µm NMOS and 64 µm
PMOS inverter with 200 Ω feedback and 10 pF coupling. Its worst reflection is
0.18 at ss_cold, and it draws 0.26 to 1.78 mA.

Constraints
===========

Each constraint is held at every corner. A violation is counted in a unit of its
own (0.5 dB, 1°, 1 mA, 0.05 V, 2 mV, 1 Ω, 10 Ω or 0.1) so that Optuna weighs them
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
     - least drain-source voltage above vdss in every stack, the termination
       included
     - at least 0.05 V
     - design review, finding 1
   * - footer_drop
     - drop across the PD footer
     - at most 20 mV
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

Optuna's TPE sampler (multivariate, seed 1, 600 trials, one thread) searches 18
values: the first-stage fingers (even, 6 to 32, because the first stage sits on
the mirror axis), the second-stage fingers (6 to 32), both gm/ID, R1, Ld1, the
coupling capacitor, RG, Lg, Ld2, both line impedances (45 to 55 Ω), the
padding, the two bypass capacitors, the damping resistor, and the filter
resistor and capacitor. The section count was searched from 2 to 8 while the
sizer was built, and the runs gave 3 or 6. It is held at 3 now, because the core
is drawn in xschem with three sections. The bias resistor RB is fixed at
5 kΩ, and every resistor range can be drawn in rppd. Every value is rounded to
four significant figures before the model sees it. The first trial is the
budget design of the architecture notes, and the second is the ``[start]``
design of the target file, which holds the sizing committed before the wake-up
rules (22 and 18 fingers). A model change that leaves a known design feasible
therefore cannot make the search end at a worse current than that design draws
under the new model. ``kunline size`` refuses a ``[start]`` entry that is not a
search value, lies outside its range or is not a whole (or even) number where
one is needed. The best trial is the one with the
lowest worst-corner current among those that meet every constraint. If none
does, ``kunline size`` exits with status 1 and prints each constraint that the
least-violating trial missed (see Running the sizer).

The sizing file records the generator, the seed, the trial count, the target,
the drawn values of every cell (gain_cell, gate_term, drain_term, supply, the
padding and bias_gen, the last by the rules of ``kunline/bias.py``), the
spirals with their series resistance, the bias at tt, the line sections, every
chosen value and the predicted figures at every corner. The run that wrote the
committed file took 226 s of wall time for 600 trials on one core of the
development machine, with other simulations running beside it. ``make
sizing-check``, part of ``make test``, reruns the sizer into ``build/sizer`` and
fails with the difference unless the committed file comes back unchanged.
numpy and optuna are pinned in ``pyproject.toml`` for that reason.

The search is not robust against small changes of the model. Four runs with
successive model corrections gave worst-corner currents of 25.7, 29.0, 32.2 and
28.2 mA, and one run with the section count held at 3 found no trial that met
every constraint. The wake-up rules then added bias current to every design. The
earlier sizing still meets every constraint under them and draws 29.0 mA at
ff_hot, yet the rerun search found a design of 26.24 mA. 600 trials of 18 values
leave TPE short of convergence.

Running the sizer
=================

After ``make`` (or ``make venv``) the command is ``.venv/bin/kunline``, and
``.venv/bin/python -m kunline`` does the same:

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--target FILE``
     - target file
   * - ``-o FILE``
     - sizing file to write, in a folder that exists
   * - ``--trials N``
     - trial count (600 by default)
   * - ``--seed S``
     - seed of the TPE sampler (1 by default)
   * - ``--deck-folder DIR``
     - folder of the linear-equivalent deck, made if missing (the sizing
       file's own folder by default)

After every 50 trials, and after the last one, the sizer prints on stderr the
trials done, the trials so far that meet every constraint, and the least
worst-corner supply current among them. ``make sizing-check`` begins and ends
with::

   kunline: 50 of 600 trials, 1 feasible, best worst-corner supply current 29.00 mA
   kunline: 100 of 600 trials, 1 feasible, best worst-corner supply current 29.00 mA
   kunline: 150 of 600 trials, 3 feasible, best worst-corner supply current 29.00 mA
   ...
   kunline: 550 of 600 trials, 124 feasible, best worst-corner supply current 27.26 mA
   kunline: 600 of 600 trials, 140 feasible, best worst-corner supply current 26.24 mA

The lines are set by the trial count alone. The callback that prints them only
reads the finished trials, and ``make sizing-check`` reproduces the committed
sizing with the lines printed.

When some trial meets the target, the sizer writes the linear equivalent at tt
(see Second simulations) and then the sizing. The deck is named after the
sizing file (``sizing_tt.sp`` for ``sizing.json``), so two runs in one folder
with different sizing files never write the same deck. Each file is written
under a scratch name in its own folder and renamed into place, the sizing last.
Before the search the sizer checks that the deck folder can be made and
written and that no folder takes either name, so such a refusal comes at once
and not after minutes of search. ``make sizing`` puts its deck in
``build/sizer/design`` and ``make sizing-check`` puts its deck beside its sizing
in ``build/sizer``, so neither writes into ``design/``.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - the sizing and its deck were written
   * - 1
     - no trial meets the target
   * - 2
     - the command line or the target was refused, or the model could not
       size it
   * - 3
     - the sizing or its deck could not be written (a plain file in place of
       the deck folder, a folder that cannot be written, a failure of the deck
       writer)

Every status but 0 leaves the sizing and the deck as they were before the run,
with no scratch file and no folder made by the run. Each refusal is one line on
stderr starting with ``kunline:``. With status 1 the line is followed by each
constraint that the least-violating trial missed, at its worst corner, with the
limit of the specification and the margin apart. Design constraints carry no
margin. The target ``tests/cases/sizer/unreachable.toml`` asks for 30 dB of
S21, and ``kunline size --target tests/cases/sizer/unreachable.toml -o
unmet.json --trials 60`` (seed 1) ends with::

   kunline: no trial of 60 meets the target; the best misses 2 constraints
     s21 at ff_hot: s21_min_db = 5.175, must be at least 30 + margin 1 = 31
     output_resistance at ss_cold: rout_min_ohm = -40.62, must be at least 0

Result
======

The committed ``design/sizing.json`` (``make sizing``, 600 trials, seed 1) sizes
three sections. M1 and M2 are 104 µm in 26 fingers, M3 and M4 are 68 µm in 17
fingers, all at 0.13 µm. The stages run at 2.195 mA and 2.111 mA at tt. R1 is
79.8 Ω with Ld1 2.76 nH, the coupling capacitors 0.318 pF, RG 74.1 Ω with Lg
0.10 nH, and Ld2 0.65 nH. The gate line is 45.2 Ω with 0.41 pF sections and the
drain lines 49.0 Ω with 0.38 pF sections, both padded. The supply carries
48.6 pF of direct and 68.9 pF of damped bypass (1.91 Ω), and the first-stage
supply is filtered by 13.1 Ω and 2.43 pF.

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
     - 4.72
     - 5.23
     - 4.56
     - 4.53
     - 4.09
     - ≥ 4
   * - highest S11 (dB)
     - −17.9
     - −13.0
     - −15.9
     - −18.8
     - −18.6
     - ≤ −12
   * - highest S22 = S33 (dB)
     - −21.8
     - −21.8
     - −21.8
     - −21.8
     - −21.7
     - ≤ −12
   * - highest S23 (dB)
     - −40.3
     - −40.0
     - −39.3
     - −41.1
     - −40.0
     - ≤ −23
   * - supply current (mA)
     - 21.5
     - 19.2
     - 25.9
     - 20.0
     - 26.2
     - ≤ 36
   * - imbalance sigma, extracted (dB)
     - 0.077
     - 0.086
     - 0.063
     - 0.084
     - 0.065
     - 3.5σ ≤ 0.45
   * - imbalance sigma, schematic (dB)
     - 0.120
     - 0.127
     - 0.112
     - 0.124
     - 0.112
     - reported
   * - imbalance sigma, extracted (°)
     - 0.092
     - 0.138
     - 0.083
     - 0.089
     - 0.068
     - 3.5σ ≤ 4.5
   * - least headroom above vdss (V)
     - 0.121
     - 0.114
     - 0.142
     - 0.109
     - 0.148
     - ≥ 0.05
   * - footer drop (mV)
     - 6.8
     - 2.2
     - 7.6
     - 8.1
     - 18.3
     - ≤ 20
   * - largest \|Z_VDD\| (Ω)
     - 2.05
     - 2.06
     - 2.05
     - 2.05
     - 2.05
     - ≤ 5
   * - gate-loop margin (Ω)
     - 86.0
     - 85.7
     - 85.5
     - 86.0
     - 85.9
     - ≥ 0
   * - least output resistance (Ω)
     - 15.8
     - 4.1
     - 19.4
     - 14.5
     - 22.5
     - ≥ 0
   * - cutoff over band top
     - 2.17
     - 2.15
     - 2.28
     - 2.05
     - 2.18
     - ≥ 2
   * - termination capacitance over half a section
     - 0.39
     - 0.36
     - 0.37
     - 0.42
     - 0.46
     - ≤ 1
   * - group delay ripple (ps)
     - 21.5
     - 31.4
     - 22.4
     - 24.8
     - 24.5
     - stretch row, not held

The lowest gain at ff_hot (4.09 dB against 4 dB) is the constraint that binds.
The cutoff at ff_cold (2.05 times the band top), the output resistance at
ss_cold (4.1 Ω) and the footer drop at ff_hot (18.3 mV) come next. The
worst-corner current is 26.24 mA at ff_hot, against the architecture's estimate
of about 32 mA. The bypass is 117.5 pF, about twice the architecture's
60 pF, because area is not part of the objective.

Sections against N_opt
======================

From the Beyer losses of the device arms alone at 8 GHz (Ri and Cgs of M1, the
M3–M4 cascode output with Cds + Cgd of M4), N_opt is 136 for the sized cell.
The tables carry only the intrinsic gate resistance, so the gate-line loss is
tiny and N_opt says nothing useful here. N = 3 is the count of the drawn core.

Second simulations
==================

- The linear equivalent. ``kunline size`` writes the model's network at tt as an
  ngspice deck named after the sizing file (``kunline/equivalent.py``), with
  every R, C, spiral and transconductance as the model stamps it and the three
  ports as ngspice port sources. On the committed sizing at 1, 4.5 and 8 GHz the
  largest difference between the model's and ngspice's S11, S21, S31, S22, S33
  and S23 is 9.8e-11 dB and 2.9e-10°. ``tests/test_equivalent.py`` holds the
  same comparison on the budget design within 0.1 dB and 1° and shows that a
  doubled transconductance or swapped output ports would fail.
- The gain cell against the transistor-level gain bench.
  ``tests/test_model_bench.py`` runs a fixed-bias form of the gain bench
  (``tests/cases/tb_gain_model.sch``, ideal currents into cascoded replicas and
  ideal cascode gates) on the schematic cell at tt and ss_hot, with the
  replica currents trimmed until M1 and M3 carry the model's currents, and compares the model's cell without wiring capacitance. It holds
  the transconductance within 5 % and the cell current within 2 %. On the
  committed sizing:

  .. list-table::
     :header-rows: 1

     * - Figure
       - Model
       - Bench
       - Difference
     * - tt, gm at 1 GHz (mS)
       - 23.67
       - 24.39
       - −2.9 %
     * - tt, gm at 8 GHz (mS)
       - 34.66
       - 36.31
       - −4.5 %
     * - tt, cell current (mA)
       - 6.417
       - 6.417
       - 0.0 %
     * - ss_hot, gm at 1 GHz (mS)
       - 23.06
       - 23.89
       - −3.4 %
     * - ss_hot, gm at 8 GHz (mS)
       - 35.02
       - 36.25
       - −3.4 %
     * - ss_hot, cell current (mA)
       - 7.806
       - 7.806
       - 0.0 %

  The model stays low on transconductance at both corners, and at tt and 8 GHz
  it is 4.5 % under the bench, close to the 5 % allowed. With the model's currents put straight
  into the bench's replicas, which are cascoded like the stages they copy, the
  cell draws 6.492 mA at tt and 7.876 mA at ss_hot, 1.2 % and 0.9 % above the
  model. The replicas were first plain diodes at VDS = VGS, and the cell then
  drew 12.8 % and 16.3 % less than the model.
- The splitter against its schematic. ``tests/test_splitter_prediction.py`` runs
  the sp bench at tt and compares the model without wiring capacitance. On the
  committed sizing the model gives S21 0.16 dB low (6.54 against 6.70 dB), S11
  0.50 dB lower (−17.96 against −17.46 dB), S22 and S23 within 0.3 dB, and a
  current 2.0 % low (21.50 against 21.93 mA). The test allows 0.5 dB on S21 and
  S31, 1.5 dB on the reflections, 3 dB on S23 and 3 % on the current.
- The gain cell against its extracted netlist. The sign-off run of commit
  a798825 ran the gain bench on the extracted cell (134 fF of wiring). At tt it
  read 6.49 mA, 24.1 mS at 1 GHz and 30.6 mS at 8 GHz, where the model with its
  wiring estimate predicts 6.42 mA, 23.0 mS and 26.3 mS. The model's wiring takes
  24 % off its own 8 GHz transconductance (34.7 to 26.3 mS at tt), while the
  extraction takes 18 % off the same bench on the schematic (37.2 to 30.6 mS,
  ``signoff sim signoff/splitter.toml gain --schematic``). The wiring estimate
  is therefore pessimistic by about 8 % at 8 GHz, because it counts each
  capacitor between two signal nets as capacitance to ground at both ends. For
  this cell it also adds up to 168 fF, against the 134 fF extracted.
- N_opt. ``tests/test_nopt.py`` works the Beyer a and b, the per-section losses
  and N_opt out from their formulas for the budget design and holds
  ``kunline/lines.py`` and the model's N_opt to them.

Cutoff fault
============

``tests/faults/cutoff_formula.patch`` writes the section cutoff as 1/√(LC), π
times high. ``tests/test_cutoff_fault.py`` applies it to a copy, reruns the
sizer on the committed target with the same seed and trial count, and reads the
real cutoff of the faulty sizing with the unpatched formula.

The test passes. With the fault the search takes
another path (30 and 15 fingers, padding 1.33) and ends at a real cutoff of
13.7 GHz, inside the 16 GHz bound, against 17.3 GHz (padding 1.14) for the
committed sizing. The cutoff bound is close to binding in the committed sizing
(2.05 to 2.28 times the band top), so a formula that reads π times high lets the
search pad the lines past it.

The model computes S11 and S21 from the sections' own L and C, so the faulty
sizing still meets every held S-parameter in its own prediction (S21 at least
4.24 dB, S11 at most −12.6 dB). It also meets both rows on the schematic: the sp
bench at every corner on the faulty sizing gives S21 of 4.79 dB at ss_hot and
S11 of −12.7 dB at ss_cold, against 6.04 dB and −13.1 dB in the sign-off run of
commit a798825. The sign-off faults on spec:s21 and spec:s11 therefore do not
catch it, and while the core has no layout signoff refuses those entries in any
case. Both stay pending (signoff/pending).

Known weaknesses
================

- Ri in the tables comes from the kit's rfmode 0, the intrinsic term only, so
  the gate-line loss is optimistic and N_opt meaningless.
- The wiring capacitance is scaled from one extracted cell. A cell of other
  proportions will differ, and coupling between signal nets is counted as
  capacitance to ground at both ends, which makes the model about 8 % low at
  8 GHz against the extracted cell.
- The bias nodes vc1, vc2 and vb3 are ideal AC grounds. bias_gen's current is
  counted from its branches' densities, and it lies within −2.2 to +3.5 % of
  what bias_gen's own bench draws at the five corners.
- In bias_gen's own bench the M3 replica sets a second-stage current 5.9 %
  above the model's at ff_cold, past the 5 % that ``tests/test_bias_gen.py``
  allows, and bias_gen draws 1.70 and 1.74 mA at ss_hot and ff_hot against the
  bench's 1.5 mA budget, because of the nine-finger M1 replica. Both are listed
  misses of that test.
- The rppd temperature factor is that of a 1 µm by 10 µm resistor, while R1, RB,
  RG and Rd are stamped at their 27 °C values.
- Resistor and capacitor process corners are not modelled, because the limits
  table sets none.
- Area is not part of the objective. The sized bypass is 117.5 pF, against
  about 60 pF in the architecture notes, and its drawn arrays take about
  78,000 µm² of cap_cmim.
- The imbalance sigma counts M3 only. M4, Rd and the spirals are taken as
  matched.
