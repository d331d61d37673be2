========
Splitter
========

The splitter core places three gain cells on one gate line and two drain lines.
The gate line enters at g1, passes the three first stages and ends in the gate
termination at gt. Drain line A starts at its termination at at, collects the
A outputs of the three cells at a1 to a3 and leaves at a3 for output A, and
drain line B mirrors it. The line spirals, the peaking spirals Ld1 and Ld2 and
the damping spirals Lg are not part of the core. The splitter level of each
testbench places their lumped models (series L and R, Q = 10 at 5 GHz) between
the core's pins. Every value comes from ``design/sizing.json`` (design notes
Sizer and Gain cell).

.. image:: splitter_core_schematic.svg
   :width: 100 %

The schematic pictures of this note are exported by xschem with ``make
pictures``.

Cells
=====

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - gain_cell
     - one section, design note Gain cell
   * - gate_term
     - the current-reuse inverter (MN, MP) with its rppd feedback RF, AC-coupled
       to the line end through cap_cmim CC, the PD footer MF under MN, and the
       rppd shunt RSH from the line end to the bypassed gate-line bias gl
   * - drain_term
     - one rppd Rd from each drain line's end to VDD, which also carries the
       drain-line DC
   * - bias_gen
     - a constant-gm reference (beta multiplier, K = 8) with start-up, the
       cascoded replicas of M1 and M3 that set gl and vb3, the cascode diodes
       that set vc1 and vc2, the PD inverter and pull-downs, a wake-up boost
       into gl, and cap_cmim bypass on every bias node
   * - supply
     - the direct VDD bypass, the damped bypass behind its rppd, and the rppd
       and cap_cmim filter of the first-stage supply vdd1
   * - splitter_core
     - the three gain cells, cap_cmim padding on every tap, both terminations,
       bias_gen and supply
   * - splitter
     - testbench level only: splitter_core with the lumped spirals. It is
       defined inside each testbench netlist and is never a sign-off cell or an
       include (design review, finding 3)

.. image:: gate_term_schematic.svg
   :width: 60 %

.. image:: bias_gen_schematic.svg
   :width: 100 %

Ports of splitter_core
======================

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - 1.2 V supply and ground
   * - PD
     - power-down, high = off
   * - g1, g2, g3, gt
     - gate-line taps of cells 1 to 3 and the gate termination
   * - a1, a2, a3, at
     - drain line A taps and its termination; output A is reached from a3
       through the last half section
   * - b1, b2, b3, bt
     - drain line B, the mirror of A
   * - vc2
     - the second-stage cascode bias, far end of every Lg
   * - ld1_k, r1_k
     - the two ends of cell k's Ld1 (M2 drain and R1)
   * - lg_a_k, lg_b_k
     - the damping-resistor ends of cell k's Lg spirals
   * - ld2_a_k, ld2_b_k
     - the M4 drain ends of cell k's Ld2 spirals; their other ends are ak, bk

Testbenches
===========

The sp bench (``xschem/tb_sp.sch``) drives the splitter level as the fixture of
the architecture notes does: three 50 Ω ngspice port sources, each behind a
100 pF DC block, VDD from a {vdd} source behind a 1 nH and 0.1 Ω probe needle,
PD at 0 V and ideal ground. After the operating point it runs ``sp`` on the
141-point grid from 1 to 8 GHz in 50 MHz steps and prints s21_min_db,
s31_min_db, s11_max_db, s22_max_db, s33_max_db, s23_max_db (the larger of
\|S23\| and \|S32\|), imbalance_db, imbalance_deg, idd_ma and gd_ripple_ps.
``signoff`` runs it at every corner and, for the two imbalance rows, in 40
mismatch samples at each. The core kick bench (``xschem/tb_core_kick.sch``)
puts a 1 mA, 10 ps pulse into all six lg pins of the core, with the RF ports
terminated in 50 Ω, and prints ring_ratio as the gain-cell kick bench does. It
instantiates splitter_core with its own copy of the spirals, because the
splitter level does not bring the lg pins out, and a test holds that copy equal
to the wrapper's. Its row core_ring_ratio (at most 0.01 at every corner) is one
of our own.

Results on the schematic
========================

``signoff run signoff/splitter.toml`` on the committed sizing held the
schematic of splitter_core to every row (the ROW/schematic items), because the
core is not laid out yet. Every binding row was met at every corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
   * - lowest S21 = S31 (dB)
     - 7.18
     - 7.13
     - 6.50
     - 7.28
     - 6.84
     - ≥ 3
   * - highest S11 (dB)
     - −17.7
     - −13.3
     - −16.2
     - −17.9
     - −18.1
     - ≤ −10
   * - highest S22 = S33 (dB)
     - −21.5
     - −21.3
     - −21.9
     - −21.1
     - −21.8
     - ≤ −10
   * - highest S23 (dB)
     - −35.9
     - −36.7
     - −36.2
     - −34.7
     - −35.0
     - ≤ −20
   * - supply current (mA)
     - 23.0
     - 20.3
     - 27.6
     - 21.8
     - 28.7
     - ≤ 40
   * - largest magnitude imbalance, 40 samples (dB)
     - 0.132
     - 0.148
     - 0.103
     - 0.212
     - 0.082
     - ≤ 0.5
   * - largest phase imbalance, 40 samples (°)
     - 0.40
     - 0.44
     - 0.44
     - 0.52
     - 0.52
     - ≤ 5
   * - core ring ratio
     - 1.7e-3
     - 1.8e-3
     - 3.0e-3
     - 1.5e-3
     - 2.0e-3
     - ≤ 0.01
   * - group delay ripple (ps), stretch
     - 27.8
     - 18.6
     - 23.3
     - 32.7
     - 33.3
     - ≤ 20

The group delay ripple misses its stretch row at four corners. The gain rises
to a peak in the upper band and the ripple follows it. The core ring ratio reads
the slow recovery of the shared vc2 node after six simultaneous kicks rather
than ringing, so a smaller vc2 bypass could fail that row with no oscillation.

.. image:: splitter_imbalance.png
   :width: 100 %

The histograms hold the 40 mismatch samples of both imbalance rows at every
corner from the same run (``make report`` draws them from its values.csv).

Power-down and power-on
=======================

Three benches check that PD turns the core off and on and that the core starts
with the supply. They all keep the fixture of the sp bench around the splitter
level, and their rows of our own are held to the schematic of splitter_core at
every corner.

- The pd bench (``xschem/tb_pd.sch``) keeps the 100 pF input block and the
  50 Ω input port, and DC-couples each output through 50 Ω to a source at its
  enabled level. The levels come from an operating point with PD low and the
  outputs open, and a second operating point with the sources set gives the
  enabled current. The transient starts from the powered-down operating
  point, releases PD at 10 ns with a 1 ns edge, asserts it again at 3010 ns
  and ends at 3510 ns. It prints wake_ns (from the release until the supply
  current stays within 1 % of the enabled current, and no figure if it is
  still outside at 3010 ns), startup_ratio (the current 200 ns after the
  release over the enabled current) and down_ratio (the current at the end of
  the run over the enabled current).
- The off bench (``xschem/tb_off.sch``) is an operating point with PD high and
  every RF port DC-blocked. It prints off_ua.
- The ramp bench (``xschem/tb_ramp.sch``) holds PD low and ramps VDD from 0 V,
  once in 10 ns and once in 10 µs, and lets each run settle for 3 µs after the
  ramp. It prints power_on_fast_ratio and power_on_slow_ratio, the last
  current of each run over the enabled current.

The pd bench starts from the operating point because the PD source carries a
dc value of 0 V for the operating points and a pwl waveform that starts high
for the transient. The ramp bench uses the same split on its VDD source.

Results
-------

The figures come from ``signoff sim signoff/splitter.toml pd off ramp
--schematic --samples 0`` (one bench per call) on the committed sizing:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
   * - wake_ns, stretch
     - 266.1
     - 275.7
     - 277.2
     - 259.4
     - 251.3
     - ≤ 20
   * - startup_ratio
     - 0.971
     - 0.966
     - 0.966
     - 0.973
     - 0.977
     - 0.99 to 1.01
   * - down_ratio
     - 0.299
     - 0.306
     - 0.303
     - 0.295
     - 0.292
     - none
   * - off_ua (µA)
     - 0.0117
     - 0.00022
     - 0.183
     - 0.0045
     - 2.76
     - ≤ 16
   * - power_on_fast_ratio
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 0.99 to 1.01
   * - power_on_slow_ratio
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 0.99 to 1.01

startup_ratio misses its row at every corner, and wake_ns misses its stretch
row by more than ten times. We reran the ss_hot and ff_hot decks of that run
with a wrdata line added. In both, vb3, vc1 and vc2 settle within about 150 ns
of the release, while gl and the gate line behind the 100 pF input block are
still rising with a time constant of about 60 ns. At ss_hot gl reads 0.662 V
200 ns after the release against 0.672 V final, and at ff_hot 0.544 V against
0.551 V. The first-stage current follows the gate line, so the row needs gl to settle
sooner, for example through a longer wake-up boost or a stiffer gl node.

down_ratio is about 0.3 at every corner because the output sources stay at the
enabled level in power-down and drive current through the drain terminations
(6.9 mA of the 23.0 mA at tt). The off bench, with its DC blocks, carries none
of it. After the 10 ns and the 10 µs ramps the current ends within 1e-8 of the
enabled current at every corner.

Off-current limit
-----------------

The maximum of the off_current row is set by leakage. We count every device
that holds the supply off in power-down, take each alone with the full 1.2 V
across it at ff_hot, and sum the drain currents. A stack counts once, by its
upper device (M2 over M1 in each first stage, M4 over M3 in each second
stage, MBC over MB in bias_gen). The single-device runs are made by
``tests/test_pd_bench.py`` (test_off_limit_follows_the_leakage_estimate):

.. list-table::
   :header-rows: 1

   * - Devices
     - Device
     - Width (µm)
     - Off current at ff_hot (µA)
   * - M2, M4A and M4B of the three gain cells, MF of gate_term, MBC, MSI and MBN of bias_gen
     - sg13_lv_nmos, L = 130 nm
     - 794
     - 7.20
   * - MIP and MBST of bias_gen
     - sg13_lv_pmos, L = 130 nm
     - 20
     - 0.23
   * - MPA, MP1, MP3, MPC1, MPC2 and MPDET of bias_gen
     - sg13_lv_pmos, L = 1 µm
     - 584
     - 0.44
   * - MSU of bias_gen
     - sg13_lv_pmos, L = 10 µm
     - 0.5
     - 0.0001

The sum is 7.88 µA. The row allows twice that, rounded up to 16 µA, to leave
room for the junctions that the layout adds and for model spread. One stage
left on draws about 2 mA and exceeds the limit more than a hundred times. At
ff_hot the bench reads 2.76 µA, 0.35 of the estimate, because a stacked pair
leaks less than its upper device alone. The lower device holds the middle node
above ground, which takes VDS from the upper device and biases its gate below
its source.

Prediction against simulation
=============================

The sizer's committed prediction includes the wiring estimate of the extracted
gain cell, which the schematic does not have, so it is shown beside the model
run without it. Both are at the committed sizing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Sizer (with wiring)
     - Model without wiring
     - Schematic
   * - lowest S21 (dB)
     - tt
     - 4.78
     - 6.93
     - 7.18
   * -
     - ss_cold
     - 4.99
     - 7.13
     - 7.13
   * -
     - ss_hot
     - 4.44
     - 6.66
     - 6.50
   * -
     - ff_cold
     - 4.71
     - 6.78
     - 7.28
   * -
     - ff_hot
     - 4.26
     - 6.40
     - 6.84
   * - highest S11 (dB)
     - tt
     - −18.1
     - −18.2
     - −17.7
   * -
     - ss_cold
     - −13.5
     - −13.5
     - −13.3
   * -
     - ss_hot
     - −16.5
     - −16.5
     - −16.2
   * -
     - ff_cold
     - −18.8
     - −18.9
     - −17.9
   * -
     - ff_hot
     - −18.5
     - −18.7
     - −18.1
   * - highest S22 (dB)
     - tt
     - −21.1
     - −21.2
     - −21.5
   * -
     - ss_cold
     - −21.0
     - −21.1
     - −21.3
   * -
     - ss_hot
     - −22.2
     - −22.4
     - −21.9
   * -
     - ff_cold
     - −20.5
     - −20.6
     - −21.1
   * -
     - ff_hot
     - −21.6
     - −21.8
     - −21.8
   * - highest S23 (dB)
     - tt
     - −34.3
     - −34.3
     - −35.9
   * -
     - ss_cold
     - −34.9
     - −34.9
     - −36.7
   * -
     - ss_hot
     - −34.9
     - −34.9
     - −36.2
   * -
     - ff_cold
     - −33.7
     - −33.7
     - −34.7
   * -
     - ff_hot
     - −33.8
     - −33.8
     - −35.0
   * - supply current (mA)
     - tt
     - 23.2
     - 23.2
     - 23.0
   * -
     - ss_cold
     - 20.8
     - 20.8
     - 20.3
   * -
     - ss_hot
     - 28.1
     - 28.1
     - 27.6
   * -
     - ff_cold
     - 21.5
     - 21.5
     - 21.8
   * -
     - ff_hot
     - 28.2
     - 28.2
     - 28.7

``tests/test_splitter_prediction.py`` runs the sp bench at tt and holds the
model without wiring to it: S21 and S31 within 0.5 dB (half the margin held on
S21), S11, S22 and S33 within 1.5 dB, S23 within 3 dB and the current within
3 %. Every tt figure lies inside. At the other corners every figure lies within
the same tolerances, S21 at ff_cold just so (6.78 against 7.28 dB). The model
puts S23 1.0 to 1.8 dB high, on the pessimistic side, at every corner.

For the imbalance the model is pessimistic in magnitude and partly optimistic
in phase. Its schematic sigma at 3.5σ is 0.39 to 0.44 dB and 0.31 to 0.61°. The
40 samples reach at most 0.08 to 0.21 dB and 0.40 to 0.52°, above the model's
3.5σ phase at ff_cold and ff_hot. The model counts M3 only; bias_gen's replicas, M4, Rd
and the termination are matched in it.

Faults
======

The same run planted each fault in a copy of the project:

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted
     - Result
   * - first_stage_halved
     - M1 and M2 of every cell drawn at half width in the sizing, bias_gen's
       replica unchanged
     - caught by spec:s21 on the schematic: S21 falls to 0.94 to 1.89 dB at
       the five corners
   * - cutoff_formula_s21, cutoff_formula_s11
     - the section cutoff written as 1/√(LC), the sizer rerun
     - not caught: the faulty sizing still meets s21 and s11 on the schematic,
       and its real cutoff stays above twice the band top (design note Sizer,
       Cutoff fault). Listed in ``signoff/pending``
   * - gate_damping_removed, cascode_shorted, poly_space_cut
     - the gain cell (design note Gain cell)
     - caught by spec:ring_ratio, lvs and drc

Supporting figures
==================

The gate termination's input resistance and the supply impedance back the
binding rows and are stretch rows of our own in ``signoff/splitter.toml``. The
values below come from ``signoff sim signoff/splitter.toml term --schematic``
and ``signoff sim signoff/splitter.toml sp --schematic`` at all five corners on
the committed sizing. A test of the sp grid on S23 completes the set.

Gate termination input resistance
---------------------------------

The term bench (``xschem/tb_term.sch``) drives the in pin of gate_term alone
through a 100 pF block, with gl and VDD on ideal sources and the footer
enabled. It prints the real and imaginary parts of the input impedance at 1, 5
and 8 GHz, the largest reflection against 50 Ω over the 141-point grid, and the
termination's current, footer drop and trip point. It is a sign-off bench, and
the rows termination_rin_1g, termination_rin_5g and termination_rin_8g hold its
real parts on gate_term.

The bounds come from the goal that the sizer gives the termination when it
picks the shunt. The termination alone must reflect 3 dB under the held S11,
which is the −10 dB limit less the 2 dB margin, so the goal is −15 dB or
\|Γ\| ≤ 0.178 against 50 Ω at every corner and frequency. The impedances that
meet it fill a circle in the Z plane that is symmetric about the real axis, and
its two crossings of that axis are its extremes of real part:

- lowest, 50 Ω · (1 − 0.178)/(1 + 0.178) = 34.9 Ω
- highest, 50 Ω · (1 + 0.178)/(1 − 0.178) = 71.6 Ω

A real part inside 34.9 to 71.6 Ω is needed to meet the goal but does not
prove it, because the reactance adds to the reflection. The bench's
reflection_max carries the whole condition, and ``tests/test_cells.py`` holds
it to the goal at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
   * - Re Z at 1 GHz (Ω)
     - 48.7
     - 65.1
     - 54.8
     - 42.2
     - 40.9
     - 34.9 to 71.6
   * - Re Z at 5 GHz (Ω)
     - 48.3
     - 64.6
     - 54.6
     - 41.6
     - 40.1
     - 34.9 to 71.6
   * - Re Z at 8 GHz (Ω)
     - 48.2
     - 63.8
     - 54.5
     - 41.4
     - 39.8
     - 34.9 to 71.6
   * - largest reflection, 1 to 8 GHz
     - 0.083
     - 0.170
     - 0.099
     - 0.121
     - 0.135
     - ≤ 0.178, tests only

The sizer's model gives 48.7, 65.1, 54.7, 42.1 and 40.7 Ω at 1 GHz at the same
corners. ``tests/test_term_bench.py`` checks the measurement by replacing
gate_term with 80 Ω parallel to 0.5 pF and with 30 Ω parallel to 2 pF. The
printed real and imaginary parts must equal R/(1 + jωRC) at all three
frequencies within 1e-5. The same file holds the rows' bounds to the sizer's
goal within 0.05 Ω.

Supply impedance
----------------

After the S-parameters the sp bench measures \|Z_VDD\| at the splitter's VDD
pin. The current source Iinj is placed from VDD to ground with ac 0, and the
control block switches it to 1 A with ``alter``, sets the AC magnitude of the
three port sources to 0 so that they stay 50 Ω loads, and reruns ``ac`` on the
same 50 MHz grid. The largest \|v(VDD)\| is printed as zvdd_max_ohm. At tt,
nominal and in mismatch sample 5, the figures printed before it read the same
to every printed digit as without the extra run. The extra run costs about
0.07 s of CPU on top of 0.45 s per sp run (medians of 12 runs at tt), which is
about 15 s over the 205 runs of the five corners and their mismatch samples. The row supply_impedance (at most 5 Ω, the
sizer's zvdd_max) is judged on splitter_core, because the bypass is part of the
core.

.. list-table::
   :header-rows: 1

   * - \|Z_VDD\| peak (Ω)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - schematic
     - 1.807
     - 1.813
     - 1.793
     - 1.817
     - 1.798
   * - sizer's prediction
     - 1.819
     - 1.819
     - 1.817
     - 1.819
     - 1.816

The 40 mismatch samples at each corner read 1.792 to 1.825 Ω. The needle
resonates with the 125 pF of bypass near 450 MHz, below the band, so the peak
lies at 1 GHz at every corner. ``tests/test_supply_impedance.py`` checks the
measurement by replacing the splitter with a capacitor from VDD to VSS (8, 100
and 0.2 pF, so that the peak falls inside the band, at 1 GHz and at 8 GHz) and
a resistive star from the ports to VDD. The printed figure must equal the
closed-form peak of the needle, the capacitor and the star over the grid within
1e-5, which a port left driving misses by 3 %. At tt the schematic must lie
within 10 % of the sizer's prediction, and it lies 0.6 % under it.

S23 on a finer grid
-------------------

``tests/test_s23_grid.py`` runs the sp bench at tt on the 141-point grid and on
a 701-point grid in 10 MHz steps and requires the two S23 peaks (the larger of
S23 and S32) to agree within 0.5 dB. Both read −35.893 dB, with the peak at
3.50 and 3.48 GHz. The S23 response of the schematic is broad at tt, so no
peak hides between the points of the 50 MHz grid there. The other corners and
the mismatch samples are not run on the finer grid.

Noise bench
===========

The noise bench (``xschem/tb_noise.sch``) places the splitter level in the
same fixture as the sp bench. It runs two ``noise`` analyses from the port 1
source, one to out_a and one to out_b, on the 141-point grid from 1 to 8 GHz,
with the other ports terminated by their port sources. The noise figure of each
output follows from the input-referred spectrum with the source at T0 = 290 K:

   F = 1 + inoise² / (4 k T0 · 50 Ω)

ngspice refers inoise_spectrum to the EMF of the port source, and the port
sources' own 50 Ω is noiseless in ``.noise`` (ngspice 45), so the spectrum
holds the noise of the splitter alone. At each grid point we take the worse of
the two outputs. The bench prints nf_db at 5 GHz for the noise_figure row and
nf_1g_db to nf_8g_db for the datasheet.

The termination of the other output is noiseless in the bench as well. A real
50 Ω load at T0 would add \|S23\|²/\|S21\|² to F. With S23 at most −34.7 dB
and S21 at least 6.50 dB at every corner (section Results on the schematic),
that is below 1e-4 and changes the noise figure by less than 0.001 dB, so we
leave it out.

``.noise`` floors the squared gain at 1e-20 when it refers the output noise to
the input, so an output that carries no signal and no noise reads as a perfect
0 dB. To avoid that, the bench first runs ``sp`` on the same grid and prints no
noise figure when \|S21\| or \|S31\| falls below −60 dB at any point, which
fails the row.

``tests/test_noise_bench.py`` runs the built deck with the splitter replaced by
matched resistive pads, at deck temperatures of 125 °C and −40 °C so that T and
T0 differ. It holds every printed figure within 0.001 dB of the passive
two-port result F = 1 + (T/T0)(1/Ga − 1), with output A and then output B as
the worse one, and with one stand-in whose worse output changes across the
band. Lossless paths must read 0 dB. The figures must be missing when either
output is dead or sits 0.2 dB under the −60 dB floor.

Noise results on the schematic
------------------------------

``signoff sim signoff/splitter.toml noise --schematic`` gave these figures at
the committed sizing (worse output, dB):

.. list-table::
   :header-rows: 1

   * - Frequency
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1 GHz
     - 6.21
     - 4.63
     - 7.11
     - 5.67
     - 7.86
   * - 2 GHz
     - 6.22
     - 4.71
     - 7.16
     - 5.64
     - 7.82
   * - 3 GHz
     - 6.06
     - 4.73
     - 7.07
     - 5.39
     - 7.51
   * - 4 GHz
     - 5.78
     - 4.68
     - 6.88
     - 5.02
     - 7.05
   * - 5 GHz (nf_db)
     - 5.47
     - 4.59
     - 6.65
     - 4.63
     - 6.58
   * - 6 GHz
     - 5.20
     - 4.48
     - 6.44
     - 4.32
     - 6.20
   * - 7 GHz
     - 5.02
     - 4.37
     - 6.29
     - 4.14
     - 5.99
   * - 8 GHz
     - 4.98
     - 4.30
     - 6.26
     - 4.13
     - 5.99

The noise_figure stretch row (at most 7 dB at 5 GHz) is met at every corner,
with 0.35 dB to spare at ss_hot. The noise figure is highest in the lower part
of the band. At the two hot corners it is above 7 dB there (up to 3 GHz at
ss_hot and up to 4 GHz at ff_hot), where the row does not look.

Input compression
=================

The p1db bench (``xschem/tb_p1db.sch``) places the splitter in the fixture of
the sp bench and drives the input port source with a 5 GHz sine, while the two
output port sources stay at 0 V and act as 50 Ω loads. We step the available
power of the source (P = A²/(8 · 50 Ω) for an EMF amplitude A) through −30,
−18, −15, −12, −9 and −6 dBm. At each power a transient starts from the
operating point on a 2 ps step. After 5 periods of settling, the fundamental of
each output is taken over the next 5 periods by a single-bin Fourier sum on the
linearized grid. The gain of an output is the power in its 50 Ω load over the
available power, so at −30 dBm it is the transducer gain \|S21\| or \|S31\| at
5 GHz, and a test holds the two within 0.1 dB at tt.

The 1 dB point of an output is the power at which its gain has fallen 1 dB
below its gain at −30 dBm, interpolated linearly in dBm between the two powers
that bracket it. The bench prints ss_gain_a_db, ss_gain_b_db, p1db_a_dbm,
p1db_b_dbm and p1db_dbm, the lower of the two points, which the stretch row
input_p1db holds to at least −10 dBm. Two cases leave p1db_dbm unprinted, so
the row fails:

- neither output loses 1 dB of gain up to −6 dBm,
- the gain of either output is not finite at some power (a dead output).

An output that stays within 1 dB up to −6 dBm while the other one crosses is
taken to compress above the other one.

``signoff sim signoff/splitter.toml p1db --schematic`` gave these figures. The
two outputs read alike because the schematic has no mismatch. One corner takes
about 12 s of wall time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
   * - small-signal gain, A = B (dB)
     - 9.00
     - 9.20
     - 8.29
     - 9.19
     - 8.52
     -
   * - input P1dB (dBm), stretch
     - −13.50
     - −14.48
     - −12.98
     - −13.89
     - −12.37
     - ≥ −10

The splitter misses the stretch row by 2.4 to 4.5 dB at every corner. Every
point lies between −15 and −12 dBm, more than 3 dB inside the range from −18
to −6 dBm.

We compared the bench once with a long form of itself at tt. ``python -m
kunline.p1db_sweep`` runs the built deck with the kit models that signoff loads,
first as it is and then with 21 powers from −30 to −6 dBm (0.5 dB apart from
−16 to −11 dBm), 200 periods of settling and a 50-period window. Nothing else
in the deck changes, and its run of the bench as built repeats the tt figure
of signoff sim.

.. list-table::
   :header-rows: 1

   * - Form
     - Powers
     - Settling (ns)
     - Window (ns)
     - Input P1dB at tt (dBm)
   * - short (the bench)
     - 6
     - 1
     - 1
     - −13.50
   * - long
     - 21
     - 40
     - 10
     - −12.12

The short form reads the point 1.38 dB low, on the safe side of a minimum
limit. At −30 dBm the two forms agree within 0.02 dB (9.00 and 9.01 dB).
Interpolating the gains of the long form on the six powers of the short form
gives −12.16 dBm, so the coarser steps account for 0.03 dB and the short
settling under drive for the rest. The long run took 18 minutes. Even in the
long form the splitter misses the row by 2.1 dB at tt.

``tests/test_p1db_bench.py`` runs the built deck with the splitter replaced by a
memoryless stand-in, whose outputs are a₁x − a₃x³ of the input voltage behind
50 Ω. Its gains and 1 dB points are known in closed form. The cases hold the
printed point within 0.02 dB of the bench's own interpolation of the exact
gains and within 0.5 dB of the exact 1 dB point, with either output
compressing first, and check that no figure is printed for a linear, an
expanding or a dead output or for a point 0.2 dB above the top power.

Known weaknesses
================

- The core is drawn for three sections. The sizer holds its section count at
  three, and a test fails if the sizing holds another count.
- bias_gen settles the stage current within 1 % in 252 to 276 ns after PD
  falls in its own bench, longer than the 200 ns at which the planned
  startup_ratio row reads it, and its replicas carried about 7 % sigma of
  current mismatch in a 40-sample mismatch run of that bench made while it was
  designed (not part of any test). That mismatch is common to A and B,
  so it moves S21 and the supply current, not the imbalance.
- Some devices inside bias_gen sit under their saturation voltage at some
  corners: the reference device MA at every corner, and the copies of M2 and
  M4 at ff_hot. The reference's cascodes hang on vc1, so the reference and the
  vc1 branch form one loop.
- The 125 pF of bypass and the 10 pF termination coupling will dominate the
  core's area once it is laid out.
