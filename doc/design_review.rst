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
``signoff``. ``signoff run signoff/splitter.toml`` runs two testbenches on the
extracted cell at tt, ss_cold, ss_hot, ff_cold and ff_hot. The gain bench
prints the cell current, the tap-to-output transconductance at 1 and 8 GHz, the
A/B ratio and the lowest real part of the output impedance from 1 to 40 GHz, as
stretch rows of the project's own. The kick bench holds the binding row
ring_ratio. The line equations, the gm/ID tables and the sizer exist, and the
sizer holds the constraints of findings 1, 2 and 4 on its model at every corner
(doc/sizer.rst). The splitter core with gate_term, drain_term, bias_gen and
supply, the sp, noise, p1db and pd benches, the CACE datasheets and most faults
are not built yet.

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
       cannot hold S11 (finding 12). Planned: a gate_term bench printing its
       input resistance at every corner, step 5. sp rows s11 and s21 at
       ss_cold, step 6.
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
       its limit. The committed sizing predicts 2.5 Ω with 109 pF of bypass.
       Planned: sp rows s23, s22 and s33 at every corner, step 6, with the
       supply impedance printed as a figure by the sp bench, step 5.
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
     - Planned: ``signoff sim signoff/splitter.toml sp --schematic`` before
       layout, step 5, and the whole run judging the sp rows on
       splitter_core, step 6.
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
     - Exists now: the damping resistor (93 Ω in the committed sizing) is
       drawn in gain_cell, and the kick bench row ring_ratio runs on the
       extracted gain_cell at tt, ss_cold, ss_hot, ff_cold and ff_hot in
       ``signoff run signoff/splitter.toml``. The fault gate_damping_removed
       (about 25 Ω with Lg 3 nH) fails that row at all five corners, with
       ring ratios of 1.6 to 2.1 in the run of the committed sizing. The
       sizer's gate_loop and output_resistance constraints hold at every
       corner, with tests just past each limit.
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
       and reads the real cutoff of the result (doc/sizer.rst, Cutoff fault).
       Planned: its [[fault]] entries on spec:s21 and spec:s11, with the core
       schematic, step 4.
   * - 6
     - A coarse sp grid reads resonant peaks low
     - medium
     - Five points a decade sample 1.00 and 1.58 GHz, and the needle
       resonance with 16 pF lies between them at 1.26 GHz. With Q = 10 a true
       −8 dB S23 peak reads −21.5 dB and passes.
     - A linear 50 MHz grid, 141 points from 1 to 8 GHz, in every sp run
       including the mismatch samples. Netlist expansion dominates a run, so
       the extra points cost little.
     - Planned: the sp bench and a test that its grid step is at most
       50 MHz, step 5.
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
     - Planned: pd bench rows wake_time and startup_ratio at every corner,
       step 6.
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
     - Planned: CI time in the closing note of every landing, held against
       the budget once the sp, noise, p1db and pd benches and the faults run,
       steps 5 and 6.

Power-down and start-up
=======================

A second review of the plan found three cases in power-down and start-up. They
were found by reading alone. Nothing was simulated for them, because the parts
they concern (bias_gen, the pd bench and the splitter core) are not built. Each
row gives the rule that the part must follow when it is built.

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
     - None yet, because bias_gen and the pd bench are not built. Rule when
       built: the pd bench keeps the 100 pF input block and DC-couples only
       the outputs, and the bias generator has a wake-up path (for example a
       switch that bypasses the large rppd until the gate line settles).
     - Not built yet. Planned: pd bench rows wake_time and startup_ratio
       with the input block in place, step 6.
   * - 10
     - No figure checks that power-down turns the core off
     - medium
     - A PD logic error that leaves the reference and the stages running
       passes LVS and every planned row. In the planned pd bench the output
       sources also draw about 3.5 mA each through Rd while the core is off,
       which masks the true off current.
     - None yet, because bias_gen and the pd bench are not built. Rule when
       built: a binding row of the project's own for the supply current with
       PD high at every corner, with every RF port DC-blocked and a stated
       maximum set by leakage.
     - Not built yet. Planned: the off-current row on the pd bench, step 6.
   * - 11
     - Start-up with a rising supply is never simulated
     - medium
     - The planned benches start the reference only by the PD edge. A
       constant-gm reference with a stable zero-current state that starts on
       that edge, but not when VDD rises with PD held low, would pass every
       row.
     - None yet, because bias_gen and the pd bench are not built. Rule when
       built: a transient at every corner with PD low and VDD ramped from
       0 V, once fast and once slowly, whose settled supply current must lie
       within 0.99 to 1.01 of the enabled current.
     - Not built yet. Planned: the supply-ramp transient at every corner,
       step 6.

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
       the held S11 at every corner (100 Ω in the committed sizing, worst
       reflection 0.18).
     - Exists now: the termination grid and its choice in the sizer, and the
       predicted S11 of at most −13.2 dB (doc/sizer.rst). Planned: the
       gate_term cell with the shunt and its bench, steps 4 and 5.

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
(doc/sizer.rst), and noise and P1dB will be once their benches exist.
