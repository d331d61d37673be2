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
each binding row, the limits table to read, the range of section counts that
the search tries (``[search]``, ``sections = [2, 8]``) and the design
constraints. The corners and the limits come from
``signoff/splitter.limits.toml`` and are not repeated in the target. Another
band or another limits table is a new target file, and ``examples/`` holds
three of them (see Other bands).

The section range must be two whole numbers, the least first, from 2 to 12.
Every count of the range is screened, so a wider range costs trials. A target
without ``[search]`` loads, but ``kunline size`` refuses it with exit status 2.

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
the previous sizing (26 and 17 fingers, commit f096df2), M1 and M3 come within
−2.8 to +3.3 % of the model's gm per µm at the five corners. M1 and M3 carry
their cascoded replicas' current density. The first stage hangs from the
filtered supply (VDD less every R1 current through the filter resistor) and R1.
The second stages hang from the drain line, which sits below VDD by the line
current through Rd. bias_gen's cascode diodes put the drain of M1 and of M3 at
2/(gm/ID) + 0.12 V at tt, and that voltage scales with the stage's current
density and the rppd temperature factor at the other corners. The cascode gate
carries the upper device's body effect (0.10 V per volt of source above bulk).
The headroom of a device is its VDS above the kit model's own saturation voltage
(vdss), which the gm/ID tables carry. bias_gen's current is counted as its
circuit draws it: the reference pair and both cascode diodes at one 4 µm finger
of their stage's density each, the wake detector at 7/8 of one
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
has a nine-finger M1 replica where its 22 first-stage fingers alone would give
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
is 0.32. In the splitter sized at that time it takes S11 to −10.4 dB at ss_cold,
past the −12 dB held with margin.

The termination therefore gains an rppd from the gate-line end to the bypassed
gate-line bias node gl, which also brings the bias to the line. The sizer picks
the termination on a grid of inverter widths (4 µm fingers, as the tables are
swept), width ratios, feedback resistors, coupling capacitors and shunts, apart
from the rest, because its trip point and current depend on nothing else. It
keeps the candidates whose reflection over the band stays 3 dB under the held
S11 at every corner, whose capacitance fits half of the largest section that the
cutoff bound allows, and whose PD footer drops at most 20 mV at every corner,
and among them takes the largest shunt, then the least current. The footer drop
follows the trip point alone, which the width ratio sets. Before the footer was
part of the grid, the 0.6 to 5 GHz and 1.5 to 10 GHz targets took a PMOS three
times the NMOS, whose footer drops 22.0 mV at ff_hot, and no trial on either
band could meet footer_drop. The committed sizing has a 130 Ω shunt beside a 32
µm NMOS and 64 µm PMOS inverter with 200 Ω feedback and 10 pF coupling. Its
worst reflection is 0.18 at ss_cold, and it draws 0.26 to 1.78 mA.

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

Optuna's TPE sampler (multivariate, one thread) searches the section count and
18 values: the first-stage fingers (even, because the first stage sits on the
mirror axis), the second-stage fingers, both gm/ID, R1, Ld1, the coupling
capacitor, RG, Lg, Ld2, both line impedances, the padding, the two bypass
capacitors, the damping resistor, and the filter resistor and capacitor. The
bias resistor RB is fixed at 5 kΩ. Every value is rounded to four significant
figures before the model sees it, and the ranges follow the target (see Search
bounds).

The section count
-----------------

The count is searched in two stages.

- The screen. Each count of the target's range gets its own TPE study, seeded
  from the seed and the count, and the same number of trials: 30 % of all
  trials shared among the counts, at most 40 each. Each study begins with its
  start designs and then draws 10 trials at random before TPE takes over.
- The rest. The count with the best standing after the screen takes every
  remaining trial, continuing its own study. The standing is the least
  worst-corner current among the trials that meet every constraint, or, where
  none does, the least total violation. A count that meets everything ranks
  before one that does not, and of two equal standings the fewer sections win.
  The best trial of every other count, its fingers shared among the chosen
  count's cells as below, is tried first.

The result is the trial with the lowest worst-corner current among those of
every study that meet every constraint. If none does, ``kunline size`` exits
with status 1 and prints each constraint that the least-violating trial missed
(see Running the sizer).

We chose the staged search over TPE on an integer count for two reasons. The
good ranges of the other values move with the count (the fingers of one cell
roughly as 1/N at a given current), so one model of all counts mixes designs
that have little in common, and the count that first meets the target draws
the trials of the rest. The screen instead gives every count its own model,
its own start designs and the same trials, and its standings are printed, so
the choice of N can be read. The price is the screen's trials. At 1000 trials
it takes 280, and the chosen count keeps 720.

We also ran TPE on an integer count, one study over 2 to 8 sections that
begins with the start designs of every count (seed 1, 1000 trials, the same
tree otherwise). On ``design/target.toml`` it put 892 trials at three sections
and ended at 26.97 mA, against 27.09 mA for the staged search. On 1.5 to 10
GHz it put 915 trials at six sections and met nothing, where the staged search
met the target at three sections (see Other bands). A second variant of the
staged search, with 5 random trials and 64 candidates for each TPE draw, met
both targets too (27.15 mA, and 34.23 mA at five sections) and was not kept,
because it was no better.

Start designs
-------------

Each count starts from up to three designs, in this order:

- the ``[start]`` design of the target, if it has one, at the target's own
  values,
- the earlier sizing (``sizer.EARLIER``, the sizing committed before the wake-up
  rules, 22 and 18 fingers in three cells, which meets the target of
  ``design/target.toml``),
- the budget design of the architecture notes (``sizer.START``, 16 and 16
  fingers in three cells).

Each is moved to the count and, the last two, to the target. The fingers are
shared among the cells so that the current stays (22 fingers in three cells
become 16 in four), the padding keeps the section capacitance, scaled to the
target's largest section, and every other value takes the scale of its bound
in the table below. Every value is then clipped into its bound, and a design
that an earlier one already gives is left out. For ``design/target.toml`` the
earlier sizing and the ``[start]`` design are the same, so every count starts
from two designs. A model change that leaves the earlier sizing feasible
therefore cannot make the search end above the current that it draws, 29.00 mA
at ff_hot.

``kunline size`` refuses a ``[start]`` entry that is not a search value (the
section count included), lies outside its bound or is not a whole (or even)
number where one is needed.

Search bounds
-------------

Every bound follows the target by one rule. Most are the range of the 1 to 8
GHz reference target (50 Ω ports, cutoff ratio 2, 5 Ω supply impedance, 1.2 V
and a 36 mA supply-current bound) times a scale that the target sets, so the
bounds of ``design/target.toml`` are the ranges that the sizer searched before,
apart from the fingers (6 to 32 before).
R is the port resistance of the fixture, k the cutoff ratio, f_low and f_high
the band edges, zvdd_max the supply-impedance limit and I_max the
supply-current row's limit less its margin.

.. list-table::
   :header-rows: 1

   * - Bound
     - Rule
     - design/target.toml
   * - sections
     - ``search.sections`` of the target
     - 2 to 8
   * - first_fingers
     - most: the even count whose gate load (Cgs + 2·Cgd of M1 at tt, 27 °C,
       VDS = 0.4 V and gm/ID = 16, the least the search can give, 6.625 fF a
       finger) fills the largest section 1/(π·R·k·f_high); least: a tenth of
       the most, rounded up to even, at least 2
     - 6 to 60 (397.9 fF hold 60.06 fingers)
   * - second_fingers
     - the same count without the parity, at least 1, because M3's gate loads
       the first stage as M1's loads the gate line
     - 6 to 60
   * - first_gm_id, second_gm_id
     - 6 to 16 V⁻¹ on any target
     - 6 to 16 V⁻¹
   * - r1, rg
     - 60 to 300 Ω and 50 to 300 Ω times R/50 Ω, and no lower than the rppd
       of the widest drawn width at the kit's least length (19.99 Ω at 10 µm,
       49.91 Ω at 4 µm)
     - 60 to 300 Ω, 50 to 300 Ω
   * - z0_gate, z0_drain
     - R ± 10 %, z0_drain no lower than the rppd of 10 µm at the least length
     - 45 to 55 Ω
   * - ld1, lg, ld2
     - 0.3 to 3 nH, 0.1 to 1.5 nH and 0 to 1 nH times the section inductance
       R/(π·k·f_high) over 0.9947 nH
     - 0.3 to 3 nH, 0.1 to 1.5 nH, 0 to 1 nH
   * - cc
     - 0.3 to 1.5 pF times 1 GHz/f_low, so that its corner with RB keeps its
       place under the band
     - 0.3 to 1.5 pF
   * - padding
     - 0 to 3 on any target, the cutoff constraint holding the padded section
     - 0 to 3
   * - c_decouple, c_damped, c_filter
     - 5 to 60 pF, 5 to 80 pF and 2 to 30 pF times (1 GHz · 5 Ω)/(f_low ·
       zvdd_max), so that each keeps its reactance at the band's low edge in
       proportion to zvdd_max
     - 5 to 60 pF, 5 to 80 pF, 2 to 30 pF
   * - r_damp
     - least: 1.5 Ω, the least rppd drawn 160 µm wide; most: 10 Ω times
       zvdd_max/5 Ω
     - 1.5 to 10 Ω
   * - r_filter
     - least: 1.5 Ω; most: 30 Ω times (VDD/I_max)/(1.2 V/36 mA), so that the
       filter drops at most 30 % of VDD while the first stages draw a third
       of I_max
     - 1.5 to 30 Ω

Kit limits stay as they are: the least rppd, the drawn resistor widths and the
even first-stage fingers. A bound whose least value lies above its most cannot
be met by any design. ``kunline size`` then exits with status 1 before the
search, names each such bound with its rule and numbers, and writes nothing.
A target with a 0.5 Ω supply-impedance limit ends in::

   kunline: the target sets 1 search bound that cannot be met; nothing was searched
     r_damp: the least, 1.5 ohm (least rppd drawn 160 um wide), lies above the most, 1 ohm (10 ohm times zvdd_max = 0.5 ohm over 5 ohm)

The width rule fails first at a band top near 240 GHz, where two first-stage
fingers no longer fit a section, and the resistance rules below a port
resistance of 18.2 Ω, where z0_drain's most (1.1·R) falls under what 10 µm of
rppd draws.

The sizing file
---------------

The sizing file records the generator, the seed, the trial count, the target,
the search (section range, screen trials, the chosen count and every bound),
the drawn values of every cell (gain_cell, gate_term, drain_term, supply, the
padding and bias_gen, the last by the rules of ``kunline/bias.py``), the
spirals with their series resistance, the bias at tt, the band grid of the
benches, the line sections with N and N_opt, every chosen value and the
predicted figures at every corner. ``make sizing-check``, part of ``make
test``, reruns the sizer into ``build/sizer`` and fails with the difference
unless the committed file comes back unchanged. numpy and optuna are pinned in
``pyproject.toml`` for that reason.

The Makefile runs 1000 trials at seed 1. The run that wrote the committed file
took 364 s of wall time on one core of the development machine, and ``make
sizing-check`` took 426 s (7.1 minutes), each with two other sizer runs beside
it. The earlier search, with three sections and 600 trials, took 194 s on the
same machine. A screen trial at eight sections costs more than one at three,
and TPE's own time grows with the trials of a study.

Five seeds
----------

``design/target.toml`` was sized at seeds 1 to 5 with 1000 trials each
(``kunline size --target design/target.toml -o RUN/sizing.json --trials 1000
--seed S``, one core each, three at a time, the search of commit 37f43ea, 21
December 2026). Every seed met the target.

.. list-table::
   :header-rows: 1

   * - Seed
     - Feasible
     - N
     - Screen, best of 40 trials at N = 2, 3, 4
     - Worst-corner current (mA)
   * - 1
     - yes
     - 3
     - missed by 3.6, 29.00 mA, missed by 0.667
     - 27.09
   * - 2
     - yes
     - 3
     - missed by 3.9, 29.00 mA, missed by 0.667
     - 26.09
   * - 3
     - yes
     - 3
     - missed by 5.94, 29.00 mA, missed by 0.667
     - 27.01
   * - 4
     - yes
     - 3
     - missed by 3.05, 29.00 mA, missed by 0.667
     - 27.13
   * - 5
     - yes
     - 3
     - missed by 2.82, 29.00 mA, missed by 0.667
     - 26.29

Every seed chose three sections, because only the earlier sizing meets the
target in the screen and no other count found a feasible trial in 40. The
spread of 1.0 mA is the spread of TPE over 720 trials of 18 values from one
start. The earlier search found 26.24 mA at seed 1 in 600 trials of the
narrower finger range (6 to 32).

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
     - trial count (600 by default), at least one for each section count of
       the target
   * - ``--seed S``
     - seed of the TPE sampler (1 by default)
   * - ``--deck-folder DIR``
     - folder of the linear-equivalent deck, made if missing (the sizing
       file's own folder by default)

After every 50 trials, and after the last one, the sizer prints on stderr the
trials done, the trials so far that meet every constraint, and the least
worst-corner supply current among them. After the screen it prints the
standing of every section count and the count that takes the rest of the
trials. ``make sizing-check`` prints::

   kunline: 50 of 1000 trials, 1 feasible, best worst-corner supply current 29.00 mA
   ...
   kunline: 250 of 1000 trials, 1 feasible, best worst-corner supply current 29.00 mA
   kunline: screen of 40 trials for each section count: 2 missed by 3.6, 3 29.00 mA, 4 missed by 0.667, 5 missed by 1.84, 6 missed by 1.25, 7 missed by 1.99, 8 missed by 3.44; 720 more for 3 sections
   kunline: 300 of 1000 trials, 3 feasible, best worst-corner supply current 29.00 mA
   ...
   kunline: 950 of 1000 trials, 75 feasible, best worst-corner supply current 27.09 mA
   kunline: 1000 of 1000 trials, 80 feasible, best worst-corner supply current 27.09 mA

and then, on stdout, the line that ends every written sizing, with the trials,
the seed, N beside N_opt, the worst-corner current and the deck::

   kunline: wrote build/sizer/sizing.json from 1000 trials (seed 1) in 426 s; 3 sections (N_opt 139); worst-corner supply current 27.09 mA; linear equivalent in build/sizer/sizing_tt.sp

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
     - no trial meets the target, or the target sets a search bound that no
       design can meet (see Search bounds)
   * - 2
     - the command line or the target was refused (a target without
       ``[search]``, fewer trials than section counts), or the model could not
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
S21 with three sections, and ``kunline size --target
tests/cases/sizer/unreachable.toml -o unmet.json --trials 60`` (seed 1) ends
with::

   kunline: no trial of 60 meets the target; the best, of 3 sections, misses 4 constraints
     s21 at ff_hot: s21_min_db = 7.527, must be at least 30 + margin 1 = 31
     headroom at ss_hot: headroom_min_v = 0.02701, must be at least 0.05
     output_resistance at ss_cold: rout_min_ohm = -9.572, must be at least 0
     cutoff at ff_cold: cutoff_ratio = 1.735, must be at least 2

Result
======

The committed ``design/sizing.json`` (the command of ``make sizing``, 1000
trials, seed 1, the search of commit 37f43ea, 21 December 2026, reproduced by
``make sizing-check``) sizes three sections, the count that took the 720 trials
after the screen. M1 and M2 are 88 µm in 22 fingers, M3 and M4 are 60 µm in 15
fingers, all at 0.13 µm. The stages run at 2.305 mA and 2.122 mA at tt. R1 is
103.0 Ω with Ld1 2.80 nH, the coupling capacitors 0.438 pF, RG 68.1 Ω with Lg
0.218 nH, and Ld2 0.216 nH. The gate line is 47.2 Ω with 0.363 pF sections and
the drain lines 49.8 Ω with 0.344 pF sections, both padded. The supply carries
46.7 pF of direct and 66.0 pF of damped bypass (1.65 Ω), and the first-stage
supply is filtered by 11.06 Ω and 14.99 pF. The gate termination is the one of
the previous sizing (see Gate termination).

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
     - 4.89
     - 5.23
     - 4.58
     - 4.79
     - 4.32
     - ≥ 4
   * - highest S11 (dB)
     - −18.2
     - −13.4
     - −16.4
     - −19.2
     - −19.0
     - ≤ −12
   * - highest S22 = S33 (dB)
     - −20.8
     - −20.7
     - −21.7
     - −20.2
     - −21.1
     - ≤ −12
   * - highest S23 (dB)
     - −33.2
     - −34.1
     - −33.7
     - −32.6
     - −32.6
     - ≤ −23
   * - supply current (mA)
     - 22.2
     - 19.9
     - 27.0
     - 20.6
     - 27.1
     - ≤ 36
   * - imbalance sigma, extracted (dB)
     - 0.079
     - 0.087
     - 0.065
     - 0.087
     - 0.067
     - 3.5σ ≤ 0.45
   * - imbalance sigma, schematic (dB)
     - 0.122
     - 0.129
     - 0.114
     - 0.128
     - 0.115
     - reported
   * - imbalance sigma, extracted (°)
     - 0.061
     - 0.105
     - 0.059
     - 0.062
     - 0.048
     - 3.5σ ≤ 4.5
   * - least headroom above vdss (V)
     - 0.127
     - 0.118
     - 0.097
     - 0.111
     - 0.135
     - ≥ 0.05
   * - footer drop (mV)
     - 6.8
     - 2.2
     - 7.6
     - 8.1
     - 18.3
     - ≤ 20
   * - largest \|Z_VDD\| (Ω)
     - 1.94
     - 1.94
     - 1.94
     - 1.94
     - 1.94
     - ≤ 5
   * - gate-loop margin (Ω)
     - 65.3
     - 63.6
     - 68.9
     - 65.1
     - 68.8
     - ≥ 0
   * - least output resistance (Ω)
     - 6.40
     - 0.32
     - 14.12
     - 5.92
     - 15.52
     - ≥ 0
   * - cutoff over band top
     - 2.32
     - 2.31
     - 2.44
     - 2.20
     - 2.34
     - ≥ 2
   * - termination capacitance over half a section
     - 0.43
     - 0.41
     - 0.42
     - 0.47
     - 0.51
     - ≤ 1
   * - group delay ripple (ps)
     - 25.6
     - 15.6
     - 20.8
     - 32.5
     - 33.4
     - stretch row, not held

The output resistance at ss_cold (0.32 Ω against 0 Ω) and the lowest gain at
ff_hot (4.32 dB against 4 dB) are the constraints that bind. The footer drop at
ff_hot (18.3 mV, set by the termination alone) and the cutoff at ff_cold (2.20
times the band top) come next. The worst-corner current is 27.09 mA at ff_hot,
against the architecture's estimate of about 32 mA and 26.24 mA for the
previous sizing, which the earlier search found with three sections held and
fingers up to 32. The bypass is 112.7 pF, about twice the architecture's
60 pF, because area is not part of the objective.

Other bands
===========

``examples/`` holds three targets beside ``design/target.toml``, each with a
limits table that copies the specification's corners, rows and limits with its
own band in the row texts. The tables say in their first lines that they are
not the locked specification.

- ``examples/band_0p6_5``, 0.6 to 5 GHz. Its spot frequencies of noise and
  compression are 3 GHz.
- ``examples/band_1p5_10``, 1.5 to 10 GHz, with spot frequencies of 6 GHz.
- ``examples/infeasible_1_30``, 1 to 30 GHz with S21 and S31 of at least 10 dB
  in at most 20 mA, spot frequencies of 15 GHz.

The proof design reads noise and compression at 5 GHz, 5/8 of its band top, in
the upper half of the band and away from both edges. The examples keep that
place in their bands, rounded to a whole GHz. The 30 GHz target takes the
middle of its band, because it is not meant to be sized.

The two bands were sized with ``kunline size --target
examples/NAME/target.toml -o examples/NAME/sizing.json --deck-folder
build/examples/NAME --trials 1000 --seed 1`` from the top of the repository,
one core each, on the search of commit 37f43ea (21 December 2026). Both met
their targets with three sections.

.. list-table::
   :header-rows: 1

   * - Figure, worst corner
     - 0.6 to 5 GHz
     - 1.5 to 10 GHz
     - Held at
   * - screen, best of 40 trials at N = 2, 3, 4
     - missed by 0.401, 0.341, 1.47
     - missed by 15.8, 1.65, 8.63
     -
   * - first feasible trial
     - 351 to 400
     - 851 to 900
     -
   * - N, N_opt
     - 3, 230
     - 3, 175
     -
   * - fingers of M1, M3
     - 20, 17
     - 26, 15
     -
   * - worst-corner current (mA)
     - 21.93 (ff_hot)
     - 33.27 (ss_hot)
     - ≤ 36
   * - lowest S21 = S31 (dB)
     - 4.32 (ff_hot)
     - 4.23 (ff_hot)
     - ≥ 4
   * - highest S11 (dB)
     - −12.5 (ss_cold)
     - −12.3 (ss_cold)
     - ≤ −12
   * - highest S22 = S33 (dB)
     - −19.9 (ff_cold)
     - −22.8 (ff_hot)
     - ≤ −12
   * - highest S23 (dB)
     - −33.8 (ff_cold)
     - −37.3 (ss_hot)
     - ≤ −23
   * - 3.5σ imbalance (dB, °)
     - 0.342, 0.322 (ss_cold)
     - 0.293, 0.410 (ss_cold)
     - ≤ 0.45, 4.5
   * - least headroom above vdss (V)
     - 0.101 (ss_hot)
     - 0.086 (ss_hot)
     - ≥ 0.05
   * - footer drop (mV)
     - 12.7 (ff_hot)
     - 15.8 (ff_hot)
     - ≤ 20
   * - largest \|Z_VDD\| (Ω)
     - 2.04
     - 1.61
     - ≤ 5
   * - gate-loop margin (Ω)
     - 83.4 (ss_cold)
     - 59.6 (ss_cold)
     - ≥ 0
   * - least output resistance (Ω)
     - 0.81 (ss_cold)
     - 1.47 (ss_cold)
     - ≥ 0
   * - cutoff over band top
     - 3.20 (ff_cold)
     - 2.56 (ff_cold)
     - ≥ 2
   * - termination capacitance over half a section
     - 0.59 (ff_hot)
     - 0.42 (ff_hot)
     - ≤ 1

On 0.6 to 5 GHz the output resistance at ss_cold and the gain at ff_hot bind,
and the bypass sits near the top of its bounds (94.4 of 100 pF direct, 123.9
of 133.3 pF damped), so the supply impedance at the low band edge, which
missed on this band against the fixed bounds, now holds at 2.04 Ω. On 1.5 to 10
GHz the gain at ff_hot, S11 at ss_cold and the output resistance at ss_cold
bind, the coupling capacitor lies at 0.204 pF, 2 % above its least, and the
current is 6 mA above the proof design's. The 1.5 to 10 GHz band is the
harder one. At seed 1 no trial met it before trial 851, and TPE on an integer count
(one study over 2 to 8 sections with every start design, seed 1, 1000 trials)
put 915 trials at six sections and met nothing.

Both bands were also sized at seeds 2 and 3, with the command above otherwise
unchanged, outside CI and into folders of their own. Every run met its target.

.. list-table::
   :header-rows: 1

   * - Seed
     - 0.6 to 5 GHz: N, worst-corner current
     - 1.5 to 10 GHz: N, worst-corner current, first feasible trial
   * - 1
     - 3, 21.93 mA
     - 3, 33.27 mA, 851 to 900
   * - 2
     - 2, 20.00 mA
     - 4, 32.14 mA, 551 to 600
   * - 3
     - 2, 18.32 mA
     - 3, 31.79 mA, 551 to 600

On 0.6 to 5 GHz the choice of N is close. At seed 1 two and three sections
stood at 0.401 and 0.341 after the screen, three took the rest and the sizing
draws 21.93 mA. Seeds 2 and 3 chose two sections, and seed 3 met the target
with two sections in the screen itself, so the committed example is 3.6 mA
above the best that the search found on that band.

``kunline size --target examples/infeasible_1_30/target.toml -o
unmet.json --trials 1000`` (seed 1, 15.5 minutes on one core, because the
band takes 581 grid points) ends with status 1 and writes nothing::

   kunline: screen of 40 trials for each section count: 2 missed by 122, 3 missed by 127, 4 missed by 120, 5 missed by 108, 6 missed by 112, 7 missed by 119, 8 missed by 108; 720 more for 5 sections
   kunline: 1000 of 1000 trials, none feasible so far
   kunline: no trial of 1000 meets the target; the best, of 5 sections, misses 6 constraints
     s21 at ff_hot: s21_min_db = -8.034, must be at least 10 + margin 1 = 11
     s31 at ff_hot: s31_min_db = -8.034, must be at least 10 + margin 1 = 11
     magnitude_imbalance at ff_cold: imbalance_db = 0.4674, must be at most 0.5 - margin 0.05 = 0.45
     supply_current at ss_hot: idd_ma = 28.5, must be at most 20 - margin 4 = 16
     headroom at ss_hot: headroom_min_v = 0.04591, must be at least 0.05
     output_resistance at ss_cold: rout_min_ohm = -54.73, must be at least 0

(the progress lines before the last are left out). No bound is unmeetable on
this band. Its largest section of 106 fF holds 16 first-stage fingers, and the
least-violating trial has a gain of −8 dB in 28.5 mA.
``tests/test_sizer_examples.py`` runs the same target with 7 trials and holds
the exit status, the report of misses and that no file is left.

Sign-off of the other bands
---------------------------

Each example band has a sign-off configuration of its own,
``examples/NAME/signoff.toml``, which includes its own limits table and runs
the sp, noise, pd and p1db benches on the schematic of its sizing at the five
corners, with the 40 mismatch samples of the imbalance rows. Its netlists are
built with ``make netlists SIZING_FILE=examples/NAME/sizing.json
BUILD=build/examples/NAME``. Both were run once with ``signoff run
examples/NAME/signoff.toml`` on the tree of commit a996ed6, outside CI, two
cores each (21 December 2026). Every binding row is met on the schematic at
every corner. Each run still ends SIGNOFF FAIL, because no cell of these
configurations is laid out, so signoff fails each binding row with "no layout
yet; met on the schematic", as it does for the proof design's core.

.. list-table::
   :header-rows: 1

   * - Row, worst corner on the schematic
     - 0.6 to 5 GHz
     - 1.5 to 10 GHz
     - Limit
   * - s21, s31 (dB)
     - 6.30 (ss_hot)
     - 6.03 (ff_hot)
     - ≥ 3
   * - s11 (dB)
     - −12.01 (ss_cold)
     - −13.15 (ss_cold)
     - ≤ −10
   * - s22, s33 (dB)
     - −20.39 (ff_cold)
     - −23.87 (ff_hot)
     - ≤ −10
   * - s23 (dB)
     - −34.17 (ff_cold)
     - −37.41 (ff_hot)
     - ≤ −20
   * - magnitude_imbalance, 200 samples (dB)
     - 0.312 (ff_cold)
     - 0.198 (ff_cold)
     - ≤ 0.5
   * - phase_imbalance, 200 samples (°)
     - 0.661 (ss_cold)
     - 0.766 (ff_cold)
     - ≤ 5
   * - supply_current (mA)
     - 22.78 (ff_hot)
     - 34.72 (ss_hot)
     - ≤ 40
   * - noise_figure at the spot frequency, stretch (dB)
     - 7.51 (ff_hot), missed
     - 5.94 (ss_hot)
     - ≤ 7
   * - input_p1db at the spot frequency, stretch (dBm)
     - −15.65 (ss_cold), missed
     - −15.38 (ss_cold), missed
     - ≥ −10
   * - group_delay_ripple, stretch (ps)
     - 37.30 (ss_cold), missed
     - 34.74 (ff_hot), missed
     - ≤ 20
   * - wake_time, stretch (ns)
     - 239.6 (ss_cold), missed
     - 180.8 (ss_hot), missed
     - ≤ 20

The sizer holds the binding rows only, so the stretch rows of the examples
fall where the sizing puts them. The wake time grows with the bypass that the
lower band edge asks for, and the compression and group-delay ripple are not
modelled at all. The missed stretch rows stand in signoff/pending under
kunline:step3 with these figures.

Sections against N_opt
======================

From the Beyer losses of the device arms alone at the band top (Ri and Cgs of
M1, the M3–M4 cascode output with Cds + Cgd of M4), N_opt is 139 for the sized
cell at tt, and 230 and 175 for the example sizings of 0.6 to 5 GHz and 1.5 to
10 GHz. The sizing gives it as ``lines.n_opt`` beside ``lines.sections``, and
``kunline size`` prints both. The tables carry only the intrinsic gate
resistance, so the gate-line loss is tiny and N_opt says nothing useful here.
The search chooses N from the predicted figures instead. The committed sizing
of every target so far has three sections.

Second simulations
==================

The linear equivalent and the extracted gain cell were read on the previous
sizing (26 and 17 fingers, 600 trials with three sections held, commit
f096df2) and have not been read again on the sizing of 22 and 15 fingers. The
gain cell against its bench and the splitter against its schematic are read on
the sizing of 22 and 15 fingers.

- The linear equivalent. ``kunline size`` writes the model's network at tt as an
  ngspice deck named after the sizing file (``kunline/equivalent.py``), with
  every R, C, spiral and transconductance as the model stamps it and the three
  ports as ngspice port sources. On the previous sizing at 1, 4.5 and 8 GHz the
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
  sizing of 22 and 15 fingers (a rerun of the test's comparison, 21 December
  2026):

  .. list-table::
     :header-rows: 1

     * - Figure
       - Model
       - Bench
       - Difference
     * - tt, gm at 1 GHz (mS)
       - 30.17
       - 30.96
       - −2.6 %
     * - tt, gm at 8 GHz (mS)
       - 32.94
       - 34.38
       - −4.2 %
     * - tt, cell current (mA)
       - 6.549
       - 6.549
       - 0.0 %
     * - ss_hot, gm at 1 GHz (mS)
       - 29.28
       - 30.19
       - −3.0 %
     * - ss_hot, gm at 8 GHz (mS)
       - 32.81
       - 33.69
       - −2.6 %
     * - ss_hot, cell current (mA)
       - 8.065
       - 8.065
       - 0.0 %

  The model stays low on transconductance at both corners, and at tt and 8 GHz
  it is 4.2 % under the bench, close to the 5 % allowed (4.5 % on the previous
  sizing). With the model's currents put straight into the bench's replicas,
  which are cascoded like the stages they copy, the cell draws 6.611 mA at tt
  and 8.116 mA at ss_hot, 0.9 % and 0.6 % above the model. The replicas were
  first plain diodes at VDS = VGS, and the cell then drew 12.8 % and 16.3 %
  less than the model (previous sizing).
- The splitter against its schematic. ``tests/test_splitter_prediction.py`` runs
  the sp bench at tt and compares the model without wiring capacitance, for the
  committed sizing and for both example sizings. It allows 0.5 dB on S21 and
  S31, 1.5 dB on the reflections, 3 dB on S23 and 3 % on the current. Its run
  on the tree of commit 41610b9 (21 December 2026) read:

  .. list-table::
     :header-rows: 1

     * - Figure at tt
       - 1 to 8 GHz, model / schematic
       - 0.6 to 5 GHz, model / schematic
       - 1.5 to 10 GHz, model / schematic
     * - lowest S21 = S31 (dB)
       - 7.12 / 7.21
       - 6.54 / 6.79
       - 6.88 / 6.98
     * - highest S11 (dB)
       - −18.26 / −17.70
       - −17.07 / −16.16
       - −16.00 / −16.98
     * - highest S22 = S33 (dB)
       - −20.89 / −21.05
       - −20.71 / −20.77
       - −25.41 / −24.91
     * - highest S23 (dB)
       - −33.18 / −34.14
       - −34.75 / −35.58
       - −37.20 / −37.69
     * - supply current (mA)
       - 22.21 / 22.63 (−1.9 %)
       - 17.69 / 18.01 (−1.8 %)
       - 26.83 / 27.52 (−2.5 %)

  Every figure lies within its tolerance. The largest share of a tolerance is
  S11 on 0.6 to 5 GHz, 0.91 of 1.5 dB.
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

With the staged search of 1000 trials the test is a listed miss. The faulty
search takes another path (28 and 14 fingers, padding 0.934, three sections,
26.56 mA) and ends at a real cutoff of 17.0 GHz, 2.13 times the band top and
above the 16 GHz bound, against 18.6 GHz (padding 1.23) for the committed
sizing. The fault still takes the cutoff out of the search, and the faulty run
ends 0.53 mA below the committed one, but at this seed its real cutoff still
meets the bound. With the earlier search of 600 trials and three sections the
faulty sizing ended at 13.7 GHz (30 and 15 fingers, padding 1.33), against
17.3 GHz for the sizing of that time.

The model computes S11 and S21 from the sections' own L and C, so the faulty
sizing of the earlier search still met every held S-parameter in its own
prediction (S21 at least 4.24 dB, S11 at most −12.6 dB). It also met both rows
on the schematic: the sp bench at every corner on that faulty sizing gave S21
of 4.79 dB at ss_hot and S11 of −12.7 dB at ss_cold, against 6.04 dB and
−13.1 dB in the sign-off run of commit a798825. The faulty sizing of the staged
search predicts S21 of at least 4.27 dB and S11 of at most −13.3 dB. The fault
runs of the CI run on commit 446aa69 built it and ran it on the schematic at
every corner: S21 of 6.59 dB at ss_hot and S11 of −13.19 dB at ss_cold, against
6.28 dB and −13.13 dB for the committed sizing, and it draws 26.99 mA at ff_hot
against 28.15 mA. With a real cutoff of 17.0 GHz it meets both rows with more
gain and less current than the committed sizing, which keeps 18.6 GHz. The sign-off faults on spec:s21 and spec:s11 did
not catch the earlier faulty sizing, and while the core has no layout signoff
refuses those entries in any case. Both stay pending (signoff/pending).

Known weaknesses
================

- Ri in the tables comes from the kit's rfmode 0, the intrinsic term only, so
  the gate-line loss is optimistic and N_opt meaningless.
- The wiring capacitance is scaled from one extracted cell. A cell of other
  proportions will differ, and coupling between signal nets is counted as
  capacitance to ground at both ends, which makes the model about 8 % low at
  8 GHz against the extracted cell.
- The bias nodes vc1, vc2 and vb3 are ideal AC grounds. bias_gen's current is
  counted from its branches' densities. With bias_gen resized for design review
  finding 14 it lies within −2.4 to +6.1 % of what bias_gen's own bench draws
  at the five corners, the most at ss_hot (2.157 against 2.033 mA, bench
  ``signoff sim signoff/splitter.toml bias --schematic`` on commit aa27c61).
- In bias_gen's own bench the M3 replica sets a second-stage current above the
  model's at ff_cold, past the 5 % that ``tests/test_bias_gen.py`` allows (5.4 %
  in the same run), a listed miss of that test.
- The rppd temperature factor is that of a 1 µm by 10 µm resistor, while R1, RB,
  RG and Rd are stamped at their 27 °C values.
- Resistor and capacitor process corners are not modelled, because the limits
  table sets none.
- Area is not part of the objective. The sized bypass is 112.7 pF, against
  about 60 pF in the architecture notes, and its drawn arrays take about
  75,000 µm² of cap_cmim.
- The imbalance sigma counts M3 only. M4, Rd and the spirals are taken as
  matched.
- The screen gives each count 40 trials, which rarely meet a target that no
  start design meets, so counts are mostly ranked by their least violation.
  Close standings make the choice of N a matter of the seed (0.6 to 5 GHz,
  seed 1, see Other bands).
- On 1.5 to 10 GHz the first feasible trial came between trials 551 and 900 in
  the three seeds tried, so a few hundred trials fewer would have met nothing.
- The sizer does not hold bias_gen's own 1.5 mA budget. The committed sizing
  runs the first stage at gm/ID 9.6 (10.3 before), and bias_gen's own bench
  draws 1.76, 1.59, 2.03, 1.66 and 2.09 mA at tt, ss_cold, ss_hot, ff_cold and
  ff_hot (resized bias_gen, commit aa27c61), past that budget at every corner,
  where the previous sizing passed it at three. ``tests/test_bias_gen.py``
  lists all five as misses.
- The coupling capacitor presses on its least value, the place of its corner
  with RB under the band (0.204 pF against 0.2 pF on 1.5 to 10 GHz). RB is
  fixed at 5 kΩ, so a smaller coupling capacitor would need a larger RB.
- The bounds are the 1 to 8 GHz ranges scaled by rules that hold for a band
  within a factor of two or so of that one. Far from it, at 30 GHz for
  example, the rules still give a range, but none of them was tried there
  with a design that meets a target.
