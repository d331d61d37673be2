=============
Design review
=============

The splitter core was planned before any of it was drawn, and the plan was read
for failures in normal operation, at limits and mode changes, and against the
budgets. That review worked by reading and hand calculation, with short ngspice
runs on single kit devices and on a mock extracted core. Each row below gives a
finding, its severity, the case in which the plan as first written fails, and
the fix that the architecture notes now carry. The last column says "exists
now" only for a test or run that runs today. Everything else is marked planned,
with the step that builds it as numbered in the architecture notes, The sizing
tool. Every part that is not built yet is listed in signoff/pending.

Today the project has gain_cell, drawn in xschem and laid out in KLayout Python
with the kit's PCells, and taken through the kit DRC deck, LVS and extraction by
``signoff``. The splitter core is drawn in xschem with three gain cells,
gate_term, drain_term, bias_gen and supply (design note Splitter), and only
gain_cell is laid out. ``signoff run signoff/splitter.toml`` runs two
testbenches on the extracted cell at tt, ss_cold, ss_hot, ff_cold and ff_hot,
each biasing the cell as the core biases its middle cell, from the schematics of
bias_gen, supply and drain_term (design note Gain cell). The gain bench prints
the cell current, the tap-to-output transconductance at 1 and 8 GHz, the A/B
ratio and the lowest real part of the output impedance from 1 to 40 GHz, as
stretch rows of the project's own. The kick bench holds the binding row
ring_ratio, which signoff holds on the bias cells' schematics until they are
laid out.

The same run holds the schematic of splitter_core to every row of the splitter
at all five corners. The sp, core kick, noise, p1db, pd, off and ramp benches
run on splitter_core and the term bench on gate_term, and the imbalance rows
run in 40 mismatch samples at each corner. In the sign-off run of commit
a798825 every binding row, of the specification and of our own, is met on the
schematic, with the worst values below. The rows stay pending until the core is
laid out (step 6). The line equations, the gm/ID tables and the sizer exist,
and the sizer holds the constraints of findings 1, 2 and 4 on its model at
every corner (design note Sizer). The CACE datasheet runs on the schematic
only. The layout of the core and of its other cells is not built yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - At
   * - s21, s31 (lowest from 1 to 8 GHz)
     - at least 3 dB
     - 6.04 dB
     - ff_hot
   * - s11 (highest)
     - at most −10 dB
     - −13.1 dB
     - ss_cold
   * - s22, s33 (highest)
     - at most −10 dB
     - −22.5 dB
     - ff_hot
   * - s23 (highest)
     - at most −20 dB
     - −39.3 dB
     - ff_hot
   * - magnitude_imbalance
     - at most 0.5 dB
     - 0.24 dB
     - ff_cold, sample 26
   * - phase_imbalance
     - at most 5°
     - 0.67°
     - ss_cold, sample 26
   * - supply_current
     - at most 40 mA
     - 27.3 mA
     - ff_hot
   * - core_ring_ratio
     - at most 0.01
     - 0.0032
     - ss_hot
   * - startup_ratio
     - 0.99 to 1.01
     - 0.9962
     - ss_cold
   * - off_current
     - at most 17 µA
     - 3.16 µA
     - ff_hot
   * - power_down_again
     - at most 0.5
     - 0.302
     - ss_cold
   * - power_on_fast, power_on_slow
     - 0.99 to 1.01
     - 1.000
     - every corner

Findings on the plan
====================

.. list-table::
   :header-rows: 1
   :widths: 3 14 6 30 27 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Gate-termination stack does not fit in 1.2 V
     - high
     - With a header, PMOS and NMOS stacked, the termination needs 1.31 V at
       ss, −40 °C and 2.5 mA. M1 shares the NMOS gate voltage, falls from
       2.08 to 0.92 mA (gm1 from 20.1 to 12.1 mS) and loses 4.4 dB of S21
       against a 1.5 dB margin, and at tt the PMOS alone adds 0.7 to 1.7 pF
       to the line end, which takes S11 above −10 dB from about 1.2 GHz.
     - The termination is the current-reuse inverter of the thesis Wideband
       Splitter Amplifier Design, Chapter 4.3. It is self-biased near 1 mA
       without a header and AC-coupled to the line end through cap_cmim, with
       its capacitance budgeted in the end section. The gate-line DC comes from a
       cascoded M1 replica through rppd, and the PD footer drops under 20 mV.
       The sizer holds stack headroom at ss, −40 °C and the termination
       capacitance as constraints.
     - Exists now: the sizer's headroom and termination_capacitance
       constraints at every corner, with tests just past each limit
       (``tests/test_sizer.py``). The sizer found that the inverter alone
       cannot hold S11 (finding 12). The gate_term bench
       (``xschem/tb_term.sch``) runs in ``tests/test_cells.py`` at every
       corner against the model, with the figures and tolerances in that
       test. It is also the sign-off bench term, whose stretch rows
       termination_rin_1g, termination_rin_5g and termination_rin_8g hold
       the input resistance on the schematic of gate_term to 34.9 to 71.6 Ω,
       the real parts that the sizer's reflection goal allows (design note
       Splitter, Supporting figures). In the sign-off run of commit a798825
       they read 39.8 to 65.1 Ω at the five corners, the largest reflection
       is 0.170 and the footer drops at most 17 mV.
       ``tests/test_term_bench.py`` checks the measurement on an R parallel
       C stand-in. The sp rows s11 and s21 are met on the core schematic at
       every corner. gate_term is now laid out and the term rows judge its
       extraction with wire resistance, where the real parts read 40.3 to
       66.0 Ω, but the largest reflection rises to 0.254 at ss_cold and
       0.193 at ss_hot, past the sizer's 0.178, because the extracted plates
       of CC load the inner node (stretch row termination_reflection; design
       note Splitter, Layout). Planned: the sp rows on the extracted core,
       step 6.
   * - 2
     - S23 through the shared supply node
     - high
     - Rd_A, Rd_B and every R1 return to VDD, so \|S23\| ≈ \|Z_VDD\|/Z0. With
       the 1 nH needle and 20 pF of bypass, \|Z_VDD\| peaks at 45 Ω near
       1.1 GHz, S23 reads about −1 dB (−13.5 to −15.3 dB with 40 pF) and S22
       and S33 reach −7 dB.
     - \|Z_VDD\| ≤ 5 Ω from 1 to 8 GHz is a sizer constraint, met by about
       60 pF of damped cap_cmim (about 40,000 µm²). The R1 loads return to
       their own filtered node. A bypass per termination does not help while
       both terminations share VDD.
     - Exists now: the sizer's supply_impedance constraint (\|Z_VDD\| ≤ 5 Ω
       from 1 to 8 GHz with the needle) at every corner, with tests just past
       its limit. The committed sizing predicts at most 2.06 Ω with
       117.5 pF of direct and damped bypass. The sp bench prints the largest
       \|Z_VDD\| from 1 to 8 GHz as zvdd_max_ohm, and the stretch row
       supply_impedance holds it to 5 Ω on the schematic of splitter_core.
       The sign-off run of commit a798825 reads 2.03 to 2.04 Ω at the five
       corners, 0.8 % under the model at tt
       (``tests/test_supply_impedance.py``, which also checks the
       measurement on a capacitor stand-in). The sp rows s23, s22 and s33
       are met on the core schematic at every corner. Planned:
       supply_impedance and the sp rows on the extracted core, step 6.
   * - 3
     - The splitter wrapper would hide the core from signoff
     - high
     - Signoff replaces the subcircuit body of every listed cell. With
       splitter listed, the sp bench holds only splitter, every row on
       splitter_core is refused and the extracted core is never simulated,
       and with the wrapper in spice.include the deck instantiates no listed
       cell.
     - The wrapper is defined inside each testbench netlist and is never a
       cell or an include.
     - Exists now: the wrapper splitter is defined inside the sp bench
       netlist and is never a sign-off cell or an include, and the core kick
       bench places its spirals around splitter_core itself.
       ``tests/test_splitter_netlist.py`` checks that the sp bench holds one
       wrapper around one core. ``signoff run`` judges the sp rows on the
       schematic of splitter_core. Planned: the whole run judging them on the
       extracted splitter_core, step 6.
   * - 4
     - The M4 gate loop oscillates unseen
     - high
     - Lg, the M4 gate capacitance and the M3 drain capacitance form a loop
       outside the drain line. With 25 Ω on the drain the real part into
       M4's gate at 8 GHz is −42 Ω at tt and −73 Ω at ss, −40 °C, any Lg
       from 0.4 to 9 nH resonates between 8 and 35 GHz, and the spiral loss
       adds only 3.1 Ω per nH, while small-signal benches linearise and pass.
     - An rppd damping resistor in series with every M4 gate (about 100 Ω at
       ss, −40 °C), the gain budget redone with it, and a loop-margin
       constraint in the sizer at every corner. The kick bench carries the
       project's own binding row ring_ratio ≤ 0.01 at every corner. The
       interstage is modelled as R1 with Ld1 shunt peaking and no longer as
       an Lg section.
     - Exists now: the damping resistor (74.1 Ω in the committed sizing) is
       drawn in gain_cell, and the kick bench row ring_ratio runs on the
       extracted gain_cell at tt, ss_cold, ss_hot, ff_cold and ff_hot in
       ``signoff run signoff/splitter.toml``. Since commit a25ce7f the kick
       bench biases the cell from the schematics of bias_gen, supply and
       drain_term, so signoff holds the row as ring_ratio/schematic until
       those cells are laid out (step 6). With that bias it reads 7.0e-4 to
       1.16e-3, mostly the slow recovery of vc2 in bias_gen rather than
       ringing. The core kick bench row core_ring_ratio runs on the schematic of splitter_core at every
       corner. The fault gate_damping_removed (RG drawn 16 µm by 0.5 µm,
       about 12.5 Ω, with Lg 5 nH) fails ring_ratio at all five corners,
       with ring ratios of 2.48 to 2.84 in the sign-off run of commit
       a798825. The sizer's gate_loop and output_resistance constraints hold
       at every corner, with tests just past each limit. Planned:
       core_ring_ratio on the extracted core, step 6.
   * - 5
     - The cutoff fault had no path to a failing row
     - medium
     - The fault was meant to detune an interstage Lg section that does not
       exist. Both lines take L = Z0²·C, so a factor on the cutoff changes no
       element unless the cutoff is an active constraint.
     - The cutoff is returned in Hz, fc = 1/(π√(LC)). The sizer minimises
       current and grows the devices until the sections reach their cutoff
       bound, where the faulty 1/√(LC) reads π times high and the real cutoff
       falls near 6 GHz. If the sized design does not reach the bound, the
       fault stays listed as a miss with its analysis.
     - Exists now: ``tests/faults/cutoff_formula.patch`` and
       ``tests/test_cutoff_fault.py``, which reruns the sizer with the patch
       and reads the real cutoff of the result. On the committed sizing the
       test passes: the faulty sizer puts the real cutoff at 13.7 GHz
       (17.3 GHz without it), inside twice the band top (design note Sizer,
       Cutoff fault). The schematic with the faulty sizing still meets s21
       (4.79 dB at ss_hot) and s11 (−12.7 dB at ss_cold), so the fault is
       not caught. Its [[fault]] entries on spec:s21 and spec:s11 are in
       ``signoff/splitter.toml`` and are listed as pending, also because
       signoff judges a spec fault only on a row that passes without it,
       and both rows stay open until the core is laid out. Planned: both
       entries on the extracted core, step 6.
   * - 6
     - A coarse sp grid reads resonant peaks low
     - medium
     - Five points a decade sample 1.00 and 1.58 GHz, and the needle
       resonance with 16 pF lies between them at 1.26 GHz. With Q = 10 a true
       −8 dB S23 peak reads −21.5 dB and passes.
     - A linear 50 MHz grid, 141 points from 1 to 8 GHz, in every sp run
       including the mismatch samples. Netlist expansion dominates a run, so
       the extra points cost little.
     - Exists now: the sp bench sweeps the 141-point grid from 1 to 8 GHz
       in every run, the mismatch samples included, and
       ``tests/test_splitter_netlist.py`` checks that its grid step is at
       most 50 MHz, with sweeps just past the step and garbled sweeps that
       fail. ``tests/test_s23_grid.py`` runs the sp bench at tt on the 50 MHz
       grid and on a 10 MHz grid of 701 points and requires the two S23
       peaks to agree within 0.5 dB. Both read −39.8 dB. The finer grid is
       not run at the other corners.
   * - 7
     - Wake time was set by the fixture, and start-up was never tested
     - medium
     - In power-down each 100 pF output block charges to 1.2 V, and after
       release it recharges through Rd and 50 Ω with τ = 10 ns, which keeps
       the supply current off its final value for about 33 ns at every
       corner. No bench started from the off state, so a constant-gm
       reference stuck at zero current would pass CI.
     - The pd bench starts from power-down with the ports DC-coupled to their
       enabled levels through 50 Ω, and the datasheet states the 33 ns
       fixture floor. The project's own binding row startup_ratio (supply
       current 200 ns after release over the enabled current) must lie
       between 0.99 and 1.01 at every corner. Case 9 shows that this bench
       still hides a slow gate line.
     - Exists now: the pd bench (``xschem/tb_pd.sch``) starts from the
       powered-down operating point with the outputs DC-coupled through
       50 Ω to their enabled levels and runs in ``signoff run`` at every
       corner. In the sign-off run of commit a798825 startup_ratio reads
       0.9962 to 0.9987 on the schematic of splitter_core, and the stretch
       row wake_time reads 107 to 150 ns against 20 ns. The datasheet does
       not state the fixture floor yet. ``tests/test_pd_bench.py`` checks
       the measurements on stand-ins. Planned: both rows on the extracted
       core, step 6.
   * - 8
     - CI time did not close
     - high
     - On a mock extracted core of 948 fingers an sp run took 3.6 s (3.0 s of
       netlist expansion) and a transient step 23 ms. 205 sp runs, 235 fault
       runs, 23 to 46 CPU-minutes of P1dB and 8 of power-down came to 57 to
       80 CPU-minutes, or 50 to 62 minutes of CI on two cores against the
       60 minutes allowed.
     - Faults name cheap rows only (s21, s11, s22, lvs, drc) and never an
       imbalance row, which costs 200 runs. P1dB uses about six input powers
       with short windows and is compared once, outside CI, with a long
       sweep. CI time is recorded at every landing and budgeted at 45 minutes
       on two cores.
     - Planned: the CI time of the whole run recorded and held against the
       budget, step 6. The sp, noise, p1db, pd, off, ramp and term benches
       and the faults run today. In the sign-off run of commit a798825 the
       spec check took 80 s and the faults 408 s of wall time.

Power-down and start-up
=======================

A second review of the plan found three cases in power-down and start-up. They
were found by reading alone. Nothing was simulated for them, because the parts
they concern (bias_gen, the pd bench and the splitter core) were not built then.
bias_gen and the core are now drawn in xschem, and the pd, off and ramp benches
run in ``signoff run`` on the schematic of splitter_core at every corner
(design note Splitter, Power-down and power-on). Each row gives the rule that
the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 3 14 6 30 27 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 9
     - The pd bench would hide a microsecond wake-up
     - medium
     - After a long power-down the gate line sits at 0 V, and the replica
       must charge the 100 pF input block and about 10 pF of termination
       coupling through the large rppd. With 5 kΩ, τ ≈ 0.55 µs, so 200 ns
       after release the line is at about 0.15 V of its 0.5 V with M1 off
       and about 7 of 24 mA missing, and 1 % settling takes about 2.5 µs. The
       planned pd bench drives the input at its enabled level through 50 Ω,
       so wake_time and startup_ratio could pass.
     - Rule: the pd bench keeps the 100 pF input block and DC-couples only
       the outputs, and the bias generator has a wake-up path (for example a
       switch that bypasses the large rppd until the gate line settles).
     - Exists now: bias_gen drives gl, which reaches the gate line through
       the termination shunt (130 Ω), and has a wake-up boost into gl. The
       pd bench keeps the 100 pF input block and DC-couples only the
       outputs. Its first runs showed the case: startup_ratio missed at
       every corner (0.966 to 0.977), because gl and the gate line were
       still creeping 200 ns after release. The M1 replica now has at least
       nine fingers and the wake detector runs at 7/8 of a finger, and the
       sign-off run of commit a798825 reads startup_ratio 0.9962 to 0.9987.
       bias_gen's own bench (``xschem/tb_bias.sch``, run by
       ``tests/test_bias_gen.py``) settles the stage current within 1 % in
       102 to 143 ns after release. The replica takes bias_gen to 1.70 and
       1.74 mA at ss_hot and ff_hot, past the 1.5 mA of its bench (a listed
       miss). Planned: the rows on the extracted core, step 6.
   * - 10
     - No figure checks that power-down turns the core off
     - medium
     - A PD logic error that leaves the reference and the stages running
       passes LVS and every planned row. In the planned pd bench the output
       sources also draw about 3.5 mA each through Rd while the core is off,
       which masks the true off current.
     - A binding row of the project's own for the supply current with PD
       high at every corner, with every RF port DC-blocked and a stated
       maximum set by leakage.
     - Exists now: the off bench (``xschem/tb_off.sch``) is an operating
       point with PD high and every RF port DC-blocked, and the binding row
       of our own off_current holds it to 17 µA, twice the leakage estimate
       of 8.45 µA at ff_hot (``tests/test_pd_bench.py``). The sign-off run
       of commit a798825 reads 0.0003 to 3.16 µA. The row power_down_again
       holds the pd bench's current after PD is asserted again to 0.5 of the
       enabled current, which the output sources' share of about 0.3 stays
       under and a core left on (about 1.3) does not, and reads 0.287 to
       0.302. bias_gen's own bench holds its current in power-down under
       5 µA and every bias node under 50 mV at every corner
       (``tests/test_bias_gen.py``). Planned: both rows on the extracted
       core, step 6.
   * - 11
     - Start-up with a rising supply is never simulated
     - medium
     - The planned benches start the reference only by the PD edge. A
       constant-gm reference with a stable zero-current state that starts on
       that edge, but not when VDD rises with PD held low, would pass every
       row.
     - A transient at every corner with PD low and VDD ramped from 0 V,
       once fast and once slowly, whose settled supply current must lie
       within 0.99 to 1.01 of the enabled current.
     - Exists now: the ramp bench (``xschem/tb_ramp.sch``) ramps VDD from
       0 V in 10 ns and in 10 µs with PD low, and the binding rows of our own
       power_on_fast and power_on_slow hold the current 3 µs after each ramp
       to 0.99 to 1.01 of the enabled current. Both read 1.000 at every
       corner in the sign-off run of commit a798825. bias_gen's own bench
       ramps VDD in 10 ns and in 20 µs at tt and ss_hot
       (``tests/test_bias_gen.py``). Planned: both rows on the extracted
       core, step 6.

Found by the sizer
==================

.. list-table::
   :header-rows: 1
   :widths: 3 14 6 30 27 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 12
     - The current-reuse termination alone cannot hold S11 at every corner
     - high
     - The self-biased inverter's current follows its trip point. The best
       inverter whose capacitance fits half of the largest section that the
       cutoff bound allows draws 1.3 mA at tt
       and 0.4 mA at ss_cold, its input resistance spans 33 to 83 Ω over the
       corners, and the sized splitter's S11 reaches −9.6 dB at ss_cold
       before any margin.
     - An rppd shunt from the gate-line end to the bypassed gate-line bias
       node, which also carries the bias, beside a smaller inverter. The
       sizer picks the largest shunt whose termination reflects 3 dB under
       the held S11 at every corner (130 Ω in the committed sizing, whose
       termination reflects at most 0.170 and draws 0.26 to 1.77 mA in the
       term bench).
     - Exists now: the termination grid and its choice in the sizer, and the
       predicted S11 of at most −13.0 dB (design note Sizer). gate_term is
       drawn in xschem with the shunt, its bench runs in
       ``tests/test_cells.py`` at every corner (finding 1), and the core
       schematic reads S11 of at most −13.1 dB. The bench is the sign-off
       bench term (finding 1). Planned: the gate_term layout, step 6.

Review of the sized schematic
=============================

A review of the sized schematic (Design review of the architecture, Review of
the sized schematic) ran decks of its own against the splitter schematic, tried
the sizer on other targets and on bad inputs, and took the S-parameter path
through a matched and isolated 3-port. Its deck agreed with the design note
within 0.05 dB and 0.3 % at tt, ss_hot and ff_hot, and it found K ≥ 9.2 and
μ ≥ 1.13 for every port pair from 50 MHz to 30 GHz. It found six more cases.

.. list-table::
   :header-rows: 1
   :widths: 3 14 6 30 27 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - Common ground inductance destabilises the splitter
     - high
     - The ports return to the fixture's ground. 0.2 nH between it and the
       core's VSS gives S11 −8.7 dB, S23 −13.5 dB and K −0.035 at
       12.65 GHz, and 1 nH with 0.1 Ω takes S21 to 0.35 to 0.84 dB and
       \|S11\| to 2.6 at 11.7 GHz. Extraction with "c" has no R or L, so no
       row sees a thin ground.
     - VSS is drawn as a mesh that reaches every port's ground pin short and
       symmetric. A binding row of our own, stability, holds the smallest μ
       of each port pair from 50 MHz to 30 GHz at 1 or more on the extracted
       core. The tolerated common ground inductance is measured at every
       corner and stated in the datasheet, and design changes are tried if
       it is under 0.3 nH.
     - Planned: the stability row and the ground_inductance stretch row on
       the extracted core, with the tolerated inductance in the splitter
       note and the datasheet, step 6 (the core's faults, cutoff and
       stability rows).
   * - 14
     - Bias generator devices below saturation
     - medium
     - VDS − VDSsat of MA is 26 to 42 mV under at all five corners, the M2
       and M4 copies 59 and 50 mV under at ff_hot, MPC1 31 mV and MPC2
       75 mV under at ss_hot and MPC2 12 mV under at ff_hot. With MA in
       triode the K = 8 beta multiplier does not hold, so the reference is
       not constant-gm.
     - bias_gen is resized before it is laid out, and every bias_gen device
       is held at or above saturation at every corner in its own test.
     - Exists now: MA's cascode MAC is one 4 µm finger at the first stage's
       density, so MA's drain sits where M1's does, and MA is 40 to 57 mV
       above its saturation voltage at the five corners (bias_gen's bench at
       commit 2a54168). ``tests/test_bias_gen.py``
       (test_bias_devices_saturated) holds the 18 devices that carry bias
       current at 20 mV at each corner. Thirteen cases are listed misses
       that the resize could not mend with the model unchanged: M2R and
       M4R at ff_hot, MPC1 at ss_hot and ff_hot, MPC2 at four corners and
       the detector MDET at all five (design note Splitter, Bias
       generator). The layout of bias_gen follows this sizing, step 6.
   * - 15
     - The sizer sizes only the proof design
     - high
     - The section count is held at three and the search bounds are those
       of the 1–8 GHz design. On a lower band no trial of 600 met the
       supply impedance at the band's low edge, and on a band above 8 GHz
       three sections gave under 1 dB of S21 at ss_hot. The schematic and
       the benches' grids are fixed for three sections and 1–8 GHz.
     - The section count is searched, the bounds follow the target's band,
       supply and fixture, and the core schematic, the bench grids and the
       layout are written for N and the band from the sizing.
     - Exists now: the sizer searches the section count over the target's
       range, a screen of every count and the rest of the trials on the
       best, and every search bound follows the target's band, supply and
       fixture by the rules of design note Sizer (Search bounds). A bound
       that no design can meet is reported by name with its rule and numbers,
       with exit status 1 and no file. The footer drop is now part of the
       termination grid, which on both other bands had picked a termination
       that no trial could pass. ``examples/`` holds sized targets of 0.6 to
       5 GHz and 1.5 to 10 GHz and a 1 to 30 GHz target that ends unmet,
       held by ``tests/test_sizer_bounds.py`` and
       ``tests/test_sizer_examples.py`` (design note Sizer, Other bands).
       ``kunline views`` writes the core schematic and symbol, the splitter
       level of the benches and the core kick, gain and kick benches for the
       sizing's section count, the committed views of ``xschem/`` are those
       of ``design/sizing.json`` and a test holds them to the generator, and
       every bench takes its grid and spot frequencies from the sizing's band
       (design note Splitter, Views of the section count). Both example bands
       meet every binding row on their schematics at every corner with 40
       samples, in sign-off runs of their own configurations (design note
       Sizer, Sign-off of the other bands); their missed stretch rows stand
       in signoff/pending.
   * - 16
     - The sizer fails after a success and leaves its output
     - medium
     - The sizer wrote design/sizing.json, then its linear-equivalent deck
       into build/sizer under the working folder. Where that folder could
       not be made it ended in a traceback with exit 1, the code of an
       unmet target, with the sizing already written, and two runs in one
       folder wrote the same deck.
     - The deck goes beside the output or into a folder given on the
       command line, named after the output. The sizing is written last and
       whole, and a failure to write is one line with its own exit code
       and leaves no output.
     - Exists now: ``tests/test_sizer_output.py`` blocks the deck folder
       with a plain file and fails the deck and the sizing at write time,
       each ending in exit 3 with one line and no output left, and runs two
       short searches in one folder with different outputs, each deck
       intact and named after its output (design note Sizer, Running the
       sizer).
   * - 17
     - The cutoff fault passes every S-parameter row
     - medium
     - The faulty sizer puts the real section cutoff at 13.7 GHz (17.3 GHz
       without it), and the schematic still meets s21 (4.79 dB) and s11
       (−12.7 dB).
     - A binding row of our own, gate_cutoff, measured on the core and at
       least twice the band top, which the sizer already holds as a
       constraint. The design is not changed.
     - Planned: the gate_cutoff row on the extracted core and the
       cutoff_formula faults named on it, step 6 (the core's faults, cutoff
       and stability rows). Until then both cutoff_formula entries stay in
       signoff/pending.
   * - 18
     - The S-parameter agreement check fails on small entries
     - low
     - On a matched and isolated 3-port (S11 and S23 near 1e-9) the check
       reported that S33 differs by 445 dB, because it compared decibels.
     - An absolute floor of 1e-5 on \|ΔS\|, under which two entries agree
       whatever their dB and phase read (design note S-parameters from AC
       analyses, Comparing two networks).
     - Exists now: ``tests/test_sparams.py`` measures a matched and
       isolated 3-port built in ngspice against its closed form in
       scikit-rf (largest \|ΔS\| 1.0e-9, which failed before the floor),
       with cases just past and just under the floor in both orders, and
       keeps the cases where two unequal large entries fail in both orders.

The first review found the following parts of the plan sound, from hand
calculation and short ngspice runs:

* the supply current at ss, 125 °C, about 32.5 to 33 mA with a constant-gm
  reference
* the drain-line headroom, 0.74 V at ss, 125 °C
* the low-frequency gain product, and about 6 dB at 8 GHz with shunt peaking
* the imbalance σ, at most 0.42 to 0.45 dB at 3.5σ with Rd mismatch included,
  and the phase imbalance
* the S23 path through the devices
* the kit's mismatch coefficients and the AC gate capacitance of 1.26 fF/µm
* the table generation time
* the faults on first-stage width, a shorted cascode, an opened termination
  and a poly spacing

Noise figure, P1dB and the sizer's run time were not recomputed. They are
stretch rows or software budgets. The sizer's run time is now measured
(design note Sizer), and the noise and p1db benches run at every corner. In
the sign-off run of commit a798825 the noise figure at 5 GHz reads 4.67 to
6.87 dB and meets its stretch row of 7 dB, and the input P1dB reads −13.6 to
−11.5 dBm and misses its stretch row of −10 dBm at every corner (design note
Splitter, Noise and Input compression).
