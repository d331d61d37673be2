========
Splitter
========

The splitter core places N gain cells on one gate line and two drain lines,
three in the proof design. The gate line enters at g1, passes the N first
stages and ends in the gate termination at gt. Drain line A starts at its
termination at at, collects the A outputs of the cells at a1 to aN and leaves
at aN for output A, and drain line B mirrors it. The line spirals, the peaking spirals Ld1 and Ld2 and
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
       into gl with its detector, and cap_cmim bypass on every bias node
   * - supply
     - the direct VDD bypass, the damped bypass behind its rppd, and the rppd
       and cap_cmim filter of the first-stage supply vdd1
   * - splitter_core
     - the N gain cells, cap_cmim padding on every tap, both terminations,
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
   * - g1 to gN, gt
     - gate-line taps of cells 1 to N and the gate termination
   * - a1 to aN, at
     - drain line A taps and its termination; output A is reached from aN
       through the last half section
   * - b1 to bN, bt
     - drain line B, the mirror of A
   * - vc2
     - the second-stage cascode bias, far end of every Lg
   * - ld1_k, r1_k
     - the two ends of cell k's Ld1 (M2 drain and R1)
   * - lg_a_k, lg_b_k
     - the damping-resistor ends of cell k's Lg spirals
   * - ld2_a_k, ld2_b_k
     - the M4 drain ends of cell k's Ld2 spirals; their other ends are ak, bk

Views of the section count
==========================

The schematics whose contents follow the section count are written by
``kunline views --sizing FILE -o FOLDER`` from lines.sections of a sizing. The
views in ``xschem/`` are those of ``design/sizing.json`` (N = 3), and ``make
views`` rewrites them. ``tests/test_views.py`` fails when they differ from what
the generator writes, so they are never edited by hand, and each says so in a
text on its first lines. Every value in them stays a placeholder of the sizing,
so a view depends on N only.

.. list-table::
   :header-rows: 1

   * - View
     - Contents for N sections
   * - splitter_core.sch, splitter_core.sym
     - N gain cells, the padding on every tap, both terminations, bias_gen and
       supply; the symbol's pins in the order of the table above
   * - splitter.sch
     - the core with the gate line from in to gt and both drain lines from
       their terminations to the outputs, each with a half section at both ends
       and N − 1 full sections between, then Ld1, two Lg and two Ld2 for every
       cell
   * - tb_core_kick.sch
     - the core with the same spirals, 2N kicks and a starting level on every
       tap
   * - tb_gain.sch, tb_kick.sch
     - the cell on tap (N + 1)/2 rounded down, copies of its current on the
       other N − 1 taps, both drain lines' DC resistance through all N taps,
       and the first-stage copy scaled by lines.other_sections

The generator refuses a sizing whose lines.sections is not a whole number of at
least two, or whose lines.other_sections is not one less.

The generated views of three sections netlist in xschem to the hand-drawn ones
they replaced, device by device and with the same instance names, with one
difference in the gain and kick benches. The hand-drawn benches stopped both
drain lines at the tested tap and drew cell 3's copy there. The generated ones
carry each line on to a3 and b3 through one more section resistance and draw
the copy at the tap of its own cell. Only the copy's own current flows in that
resistor, so no node up to the tested tap moves. In runs of the built decks at
tt before and after the change, on the previous sizing (26 and 17 fingers),
idd_ma and the four transconductances of the gain bench read the same to every
printed digit, and ring_ratio of the kick bench moved from 7.179164e-4 to
7.179161e-4. This comparison has not been repeated on the present sizing.

The sp and pd benches no longer start the line taps from ``.nodeset`` levels,
which named the taps of three sections. The levels of bias_gen and the supply
filter stay. On the previous sizing we ran the sp bench at the five corners
with 40 mismatch samples each, with and without the tap levels. Three of the
200 samples gave the rppd vmax warning either way, in other samples. With the
tap levels moved into splitter.sch instead, four warned, and the noise, p1db
and ramp benches, which have no starting levels of their own, warned at tt.
At the five corners without mismatch, neither bench warned without the tap
levels.

On the present sizing the warning is more frequent. In the CI run on commit
446aa69, 10 of the 200 sp samples give it, and so do the noise, p1db and ramp
benches at tt, while the sp and pd benches at the five corners without
mismatch still do not. In those three benches it came during the operating
point search and named every rppd resistor of the core at once. They now start
from the sp bench's levels of bias_gen and the supply filter, and in plain
ngspice runs of the three benches at the five corners (21 December 2026) none
warns, while nf_db, p1db_dbm and both power-on ratios read as in that CI run.
``tests/test_gain_bench.py`` now fails if any of them warns at any corner. The
10 sp samples are not mended.

Another sizing is built into a folder of its own, for example ``make netlists
SIZING_FILE=study/sizing.json BUILD=build/study``. Its views are written to
``build/study/views``, which xschem searches ahead of ``xschem/``, together
with a copy of splitter.sym, because xschem takes a symbol's schematic from the
symbol's own folder. A sign-off configuration of that build points its
[library] schematic at ``build/study/netlist/{cell}.spice`` and its bench decks
into ``build/study/bench``. ``make netlists`` without SIZING_FILE and BUILD
builds the proof design into ``build`` as before.

Testbenches
===========

Every grid and spot frequency of the benches comes from the band section of
the sizing: the ``sp``, ``ac`` and ``noise`` grids are ``lin band.points
band.low band.high``, the noise figure is read at grid point band.noise_index,
the compression carrier is band.p1db, and the output-resistance sweep of the
gain bench runs ``lin band.rout_points band.low band.rout_high``. The values
given below are those of the proof design. The CACE templates are copied
without the sizing, so they hold their benches with this band filled in.

Every bench below except core_kick and term places the splitter level in the
fixture of the architecture notes: 50 Ω ngspice port sources, each behind a
100 pF DC block, VDD from a {vdd} source behind a 1 nH and 0.1 Ω probe needle,
PD at 0 V unless the bench drives it, and ideal ground. The pd bench changes
the output ports as described in section Power-down and power-on. ``signoff run signoff/splitter.toml``
runs every bench below at tt, ss_cold, ss_hot, ff_cold and ff_hot, and the sp
bench also in 40 mismatch samples at each corner for the two imbalance rows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic
     - Analysis
     - Prints
   * - sp
     - ``xschem/tb_sp.sch``
     - operating point, ``sp`` on the band grid (1 to 8 GHz in 141 points,
       50 MHz steps), then ``ac`` on the same grid with a 1 A current into VDD
     - idd_ma, s21_min_db, s31_min_db, s11_max_db, s22_max_db, s33_max_db,
       s23_max_db (the larger of \|S23\| and \|S32\|), imbalance_db,
       imbalance_deg, gd_ripple_ps, zvdd_max_ohm
   * - core_kick
     - ``xschem/tb_core_kick.sch``
     - transient after a 1 mA, 10 ps pulse into all 2N lg pins, with the RF
       ports terminated in 50 Ω
     - ring_ratio
   * - noise
     - ``xschem/tb_noise.sch``
     - ``sp``, then ``noise`` from the port 1 source to each output on the
       band grid
     - nf_db (at band.noise_index, 5 GHz), nf_low_db, nf_high_db
   * - p1db
     - ``xschem/tb_p1db.sch``
     - six transients with a sine at band.p1db (5 GHz) at the input
     - ss_gain_a_db, ss_gain_b_db, p1db_a_dbm, p1db_b_dbm, p1db_dbm
   * - pd
     - ``xschem/tb_pd.sch``
     - two operating points, then a 3.51 µs transient from power-down with PD
       released and asserted again
     - idd_ma, wake_ns, startup_ratio, down_ratio
   * - off
     - ``xschem/tb_off.sch``
     - operating point with PD high and every RF port DC-blocked
     - off_ua
   * - ramp
     - ``xschem/tb_ramp.sch``
     - operating point, then two transients with VDD ramped from 0 V and PD
       low
     - idd_ma, power_on_fast_ratio, power_on_slow_ratio
   * - term
     - ``xschem/tb_term.sch``
     - operating point and ``ac`` of gate_term alone, driven at its in pin
     - idd_ma, footer_mv, trip_v, rin_low_ohm, rin_noise_ohm, rin_high_ohm,
       xin_low_ohm, xin_noise_ohm, xin_high_ohm, reflection_max

The gain and kick benches of the extracted gain cell run in the same call. They
bias the cell from bias_gen, supply and drain_term as the core biases its
cell on the tested tap, and they are described in the design note Gain cell,
which also gives the reason for the starting levels (``.nodeset``) of the gain,
kick, sp, core_kick, pd and off benches.

The core kick bench instantiates splitter_core with its own copy of the
spirals, because the splitter level does not bring the lg pins out, and a test
holds that copy equal to the wrapper's. It prints ring_ratio as the gain-cell
kick bench does.

The methods of the noise, p1db, pd, off, ramp and term benches and of the
\|Z_VDD\| measurement are given with their results below.

Results on the schematic
========================

The core is not laid out yet, so the CI run on commit 446aa69 holds the
schematic of splitter_core to every row (the ROW/schematic items), at the
sizing of 22 and 15 fingers. Figures of the previous sizing (26 and 17
fingers, 600 trials with the section count held at three) that have not been
read again are marked as such. Every binding row of the specification and
every binding row of our own is met at every corner. They stay open in
``signoff/pending`` until the extracted core is run (step 6).

Rows of the specification
-------------------------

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
     - 7.21
     - 7.44
     - 6.51
     - 7.15
     - 6.28
     - ≥ 3
   * - highest S11 (dB)
     - −17.7
     - −13.1
     - −16.1
     - −18.3
     - −18.6
     - ≤ −10
   * - highest S22 = S33 (dB)
     - −21.1
     - −21.0
     - −21.4
     - −20.7
     - −21.3
     - ≤ −10
   * - highest S23 (dB)
     - −34.1
     - −35.2
     - −35.4
     - −33.0
     - −33.5
     - ≤ −20
   * - supply current (mA)
     - 22.6
     - 19.9
     - 26.8
     - 21.5
     - 28.1
     - ≤ 40
   * - largest magnitude imbalance, 40 samples (dB)
     - 0.118
     - 0.158
     - 0.106
     - 0.222
     - 0.081
     - ≤ 0.5
   * - largest phase imbalance, 40 samples (°)
     - 0.50
     - 0.62
     - 0.51
     - 0.58
     - 0.51
     - ≤ 5
   * - group delay ripple (ps), stretch
     - 31.4
     - 19.8
     - 25.9
     - 37.8
     - 38.5
     - ≤ 20
   * - wake time (ns), stretch
     - 170.8
     - 183.8
     - 188.8
     - 165.2
     - 153.7
     - ≤ 20

The noise_figure and input_p1db stretch rows are given in sections Noise and
Input compression, and the wake time in section Power-down and power-on.

The group delay ripple now meets its stretch row at ss_cold, with 0.2 ps to
spare, and misses it at the other four corners. At tt and at the fast corners
it is worse than on the previous sizing (31.4, 37.8 and 38.5 ps against 29.3,
30.5 and 31.6 ps), and at the slow corners better.

The gain is not flat either. We reran the sp bench at tt, built at commit
9796a53 with S21 written out, and it repeats the tt figures of the CI run. S21
falls from 7.88 dB at 1 GHz to its lowest point, 7.21 dB at 2.1 GHz, and rises
to a peak of 8.58 dB at 5.65 GHz, 1.37 dB higher. On the previous sizing the gain at tt, ss_hot,
ff_cold and ff_hot rose from its lowest point between 2.5 and 3.6 GHz to a
peak between 6.3 and 6.7 GHz, 1.3 to 1.8 dB higher. The other corners have
not been read again.

.. image:: splitter_imbalance.png
   :width: 100 %

The histograms hold the 40 mismatch samples of both imbalance rows at every
corner from the sign-off run of commit a798825, on the previous sizing
(``make report`` draws them from a run's values.csv). They have not been
redrawn from the CI run on commit 446aa69, whose largest samples are those of
the table above.

Rows of our own
---------------

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
   * - core_ring_ratio
     - 2.6e-3
     - 2.6e-3
     - 4.2e-3
     - 2.2e-3
     - 3.1e-3
     - ≤ 0.01
   * - startup_ratio
     - 0.9956
     - 0.9937
     - 0.9928
     - 0.9964
     - 0.9972
     - 0.99 to 1.01
   * - off_current (µA)
     - 0.0123
     - 0.0003
     - 0.256
     - 0.0051
     - 2.94
     - ≤ 16
   * - power_down_again
     - 0.290
     - 0.296
     - 0.293
     - 0.286
     - 0.282
     - ≤ 0.5
   * - power_on_fast
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 0.99 to 1.01
   * - power_on_slow
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 0.99 to 1.01

The stretch rows of our own on the gate termination and the supply impedance
are given in section Supporting figures.

Bias generator
==============

bias_gen copies the stage currents from a constant-gm reference, a beta
multiplier with K = 8. It carries one 4 µm finger's current at the first
stage's density at tt through MA (one 2 µm finger) and MB (eight of them, over
RREF), both cascoded from vc1. MAC is one 4 µm finger at the stage's density,
so MA's drain sits where M1's does. MBC is drawn like MB. A PMOS mirror of
8 µm by 1 µm units copies the reference into the M1 replica (nine fingers),
the M3 replica (two), the cascode diodes MC1 and MC2 (one finger of M2 and of
M4, on RC1 and RC2) and the wake detector. The drawing rules are those of
``kunline/bias.py``, and the sizer writes them into the bias_gen section of
``design/sizing.json``.

RREF comes from the gm/ID tables, with the gate voltages of MA and MB at their
densities, MA's drain at the M1 drain of the model's rule, MB's drain where
MBC puts it and MB's source on the resistor's drop. The tables place MA's drain
about 30 mV above where it sits in the bench at tt, so the resistance is scaled
by 0.986 to centre the bench's tt stage currents on the model's.

Saturation
----------

Design review finding 14 asked for every device that carries bias current to
sit in saturation at every corner. ``tests/test_bias_gen.py`` holds VDS less
the kit's saturation voltage (vdss, as ngspice reads it in vsat) at 20 mV or
more for the 18 devices below, one case for each corner and device. On MA and
MPC1 the vsat reading equals vds less vdss of the same run. The switches,
inverters, the start-up and the wake boost are left out, because they rest at
a rail or off when bias_gen is enabled. The figures are those of bias_gen's
bench in plain ngspice on the tree of commit 2a54168, in mV:

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - MA
     - 48
     - 43
     - 40
     - 47
     - 57
   * - MB
     - 54
     - 50
     - 27
     - 68
     - 68
   * - MAC
     - 222
     - 345
     - 221
     - 212
     - 54
   * - MBC
     - 118
     - 140
     - 21
     - 194
     - 64
   * - MPA
     - 277
     - 245
     - 168
     - 350
     - 295
   * - MPB
     - 348
     - 430
     - 328
     - 337
     - 231
   * - M1R
     - 91
     - 86
     - 85
     - 91
     - 97
   * - M2R
     - 126
     - 254
     - 104
     - 123
     - −55
   * - MP1
     - 377
     - 338
     - 290
     - 441
     - 411
   * - M3R
     - 82
     - 75
     - 56
     - 83
     - 83
   * - M4R
     - 132
     - 260
     - 136
     - 125
     - −41
   * - MP3
     - 342
     - 307
     - 245
     - 409
     - 369
   * - MC1
     - 442
     - 533
     - 441
     - 427
     - 329
   * - MPC1
     - 51
     - 53
     - −64
     - 130
     - 8
   * - MC2
     - 458
     - 546
     - 457
     - 440
     - 347
   * - MPC2
     - 6
     - 14
     - −95
     - 87
     - −39
   * - MDET
     - −14
     - −9
     - −25
     - −12
     - −21
   * - MPDET
     - 812
     - 865
     - 738
     - 859
     - 731

Before the resize MA sat 37 to 72 mV under its saturation voltage (the same
bench on commit 91dba71), because MAC was a 2 µm finger at twice the stage's
density, whose large gate voltage held MA's drain near 0.22 V. MB and MBC had
10 mV each at ss_hot then and keep 27 and 21 mV now. Thirteen cases still miss
and are listed in the test:

- M2R and M4R have the diode node (gl or vb3) as drain, so their margin is
  gl − vc1 + VT less vdss whatever their width. At ff_hot gl is 0.54 V and the
  M1 drain, which the model's rule raises with the current density and the
  rppd temperature factor, is 0.34 V, which leaves 0.20 V against a vdss of
  0.26 V. A mend needs a follower between M2R's drain and gl or a lower M1
  drain at hot, and the latter is a change of the model.
- MPC1 and MPC2 have VDD − vc1 and VDD − vc2 across them. vc2 is M3's drain
  plus M4's gate voltage with its body effect, 1.05 V at ss_hot, which leaves
  0.15 V against a PMOS vdss of 0.25 V. In a trial with the mirror units four
  times as wide, both rose by about 50 mV and still missed at ss_hot (−14 and
  −52 mV), but the stage current reached only 0.917 of its enabled value
  200 ns after the release at ss_hot, and the leakage estimate of the
  off_current row would rise. We did not keep it.
- MDET is the detector's comparator. MPDET gives it 7/8 of its saturated
  current, so its drain rests just below the saturation edge by design.

We also tried the reference pair in 4 µm fingers, MA being one finger at the
stage's density. MA was then in saturation too, but the stage currents fell
5.6 to 7.6 % under the model at ss_cold and ss_hot, and MAC went 55 mV under at
ff_hot like M2R. K = 4 and K = 16 gave the same spread. The trials were runs of
bias_gen's bench in plain ngspice with drawing rules that were not committed.

Stage currents and sign-off bench
---------------------------------

With MA in saturation the reference follows the model less closely at the
slow hot corner than it did with MA in triode. On the previous drawing the
first stage ran +0.7 % and the second −1.1 % against the model at ss_hot
(bias_gen's bench on commit 91dba71), and they now run −3.0 % and −4.7 %.
The model reads the splitter's supply current 4.4 % above the schematic at
ss_hot and 4.0 % below it at ff_cold, past the 3 % that
``tests/test_splitter_prediction.py`` holds, and 2.5 % below it at ff_hot,
which is now within (plain ngspice runs of the sp bench on the tree of commit
2a54168).

The bias rows of ``signoff/splitter.toml`` judge bias_gen on its own. Their
command bench, ``kunline/bias_bench.py``, runs bias_gen's bench
(``build/bench/bias.sp``) with the bias_gen that signoff gives in place of its
own, under signoff's corner header. The schematic gain cell of the bench carries
the currents that the replicas set, so no probe reaches inside bias_gen, whose
devices an extraction renumbers. The model's prediction comes from the sizing
at signoff's corner. bias_first_current is M1's current against the model in
percent, bias_second_current the one of M3A and M3B that is further from it,
both within ±5 %, and the stretch row bias_settle_time is the time from the
release of PD until the stage current stays within 1 % (at most 500 ns).
``tests/test_bias_gen.py`` uses the same run functions. In ``signoff sim
signoff/splitter.toml bias --schematic`` on commit aa27c61:

.. list-table::
   :header-rows: 1

   * - Corner
     - M1 (%)
     - M3A and M3B (%)
     - Settling (ns)
     - bias_gen current (mA)
   * - tt
     - 0.36
     - 1.77
     - 169.8
     - 1.76
   * - ss_cold
     - −1.14
     - −0.66
     - 183.9
     - 1.59
   * - ss_hot
     - −2.96
     - −4.70
     - 198.4
     - 2.03
   * - ff_cold
     - 3.61
     - 5.38
     - 157.4
     - 1.66
   * - ff_hot
     - 2.70
     - 3.48
     - 158.3
     - 2.09

The second stage misses at ff_cold, as it did on the previous drawing (5.7 %),
because the replica copies the current while the model holds gm, and the
second stage runs at lower gm/ID than the first. bias_gen draws more than the
1.5 mA budget of its own bench at every corner, mostly for the nine-finger M1
replica. Both are listed misses of ``tests/test_bias_gen.py``. The figures
above are those of the schematic. signoff runs these rows on bias_gen's
extraction, whose figures are given under Layout, Bias generator cell.

Power-down and power-on
=======================

Three benches check that PD turns the core off and on and that the core starts
with the supply. All of them keep the fixture around the splitter level.

- The pd bench keeps the 100 pF input block and the 50 Ω input port, and
  DC-couples each output through 50 Ω to a source at its enabled level. The
  levels come from an operating point with PD low and the outputs open, and a
  second operating point with the sources set gives the enabled current. The
  transient starts from the powered-down operating point, releases PD at 10 ns
  with a 1 ns edge, asserts it again at 3010 ns and ends at 3510 ns. wake_ns
  runs from the release until the supply current stays within 1 % of the
  enabled current, and no figure is printed if it is still outside at 3010 ns.
  startup_ratio is the current 200 ns after the release over the enabled
  current, and down_ratio the current at the end of the run over the enabled
  current.
- The off bench is an operating point with PD high and every RF port
  DC-blocked.
- The ramp bench holds PD low and ramps VDD from 0 V, once in 10 ns and once
  in 10 µs, and lets each run settle for 3 µs after the ramp. Each ratio is the
  last current of its run over the enabled current.

The pd bench starts from the operating point because the PD source carries a
dc value of 0 V for the operating points and a pwl waveform that starts high
for the transient. The ramp bench uses the same split on its VDD source.

Wake-up
-------

With the first pd bench, on a sizing before the previous one (it also had a
22-finger first stage), the startup_ratio row missed at every corner with 0.966
to 0.977. vb3, vc1 and vc2 had settled 200 ns after the release, but gl and the
gate line behind the 100 pF input block were still creeping up with a time
constant of about 60 ns after the wake-up boost had turned off. The first-stage current follows the
gate line.

Two parts of bias_gen set that tail. The M1 replica charges the input block
through the gate line once the boost is off, and its 1/gm sets how stiff gl
is. The wake detector sets a PMOS mirror output (MPDET) at a share of one
first-stage finger's current against one 4 µm NMOS finger (MDET) on gl, and
the boost MBST stays on until MDET carries that share. A larger share holds
the boost on until gl is closer to its final level. We tried these changes with
the pd bench at the five corners, all on that early sizing:

.. list-table::
   :header-rows: 1

   * - M1 replica (fingers)
     - Detector share
     - startup_ratio
   * - 3
     - 3/4
     - 0.966 to 0.977
   * - 3
     - 7/8
     - 0.974 to 0.983
   * - 6
     - 3/4
     - 0.985 to 0.992
   * - 6
     - 7/8
     - 0.988 to 0.994
   * - 9
     - 7/8
     - 0.992 to 0.997
   * - 12
     - 7/8
     - 0.993 to 0.998

A narrower MDET (2.8 µm), tried instead, reached 0.995 to 0.998, but only
because the boost then never turned off and held gl itself, which moved the
enabled current. We rejected it.

We chose nine replica fingers and a share of 7/8 (model.WAKE_REPLICA_FINGERS
and model.DETECT_SHARE), the smallest replica of the set that meets the row at
every corner with margin. Twelve fingers gain only 0.001 and cost three more
fingers of bias current. The replica no longer follows the first stage's
finger count over eight when that gives fewer than nine. With the 22-finger
first stage of the committed sizing, the six fingers above the rounded 22/8
carry about 0.63 mA at tt (105 µA per finger from the first stage's 2.305 mA in
``design/sizing.json``). The sizer was rerun with the new bias current.

In the CI run on commit 446aa69, startup_ratio reads 0.9928 to 0.9972, against
0.9962 to 0.9987 on the previous sizing. The row is still met at every corner,
but the margin at ss_hot is down to 0.003. The waveforms below were read on the
previous sizing and have not been read again. We reran the tt and ss_hot decks
of the sign-off run of commit a798825 with a wrdata line added. The boost
turned off 80 to 120 ns after the release, and the gate line behind the input
block then settled with a time constant of about 27 ns. 200 ns after the
release it was 0.9 mV (tt) and 1.5 mV (ss_hot) under its final level, and vc1
was 1.6 and 1.7 mV above its own. In bias_gen's own bench
(``xschem/tb_bias.sch``, with the run functions of ``kunline/bias_bench.py``)
the stage current settles within 1 % in 157 to 198 ns after release at the five
corners (section Bias generator).

The resize of bias_gen for design review finding 14 slowed the approach of vc1
after the boost has turned off. In ``signoff sim signoff/splitter.toml pd
--schematic`` on the tree of commit 2a54168, startup_ratio reads 0.99001 at
ss_hot, 0.99293 at ss_cold, 0.99525 at tt, 0.99657 at ff_cold and 0.99671 at
ff_hot. The row is met at every corner, but at ss_hot only by 1e-5.

The wake time row (at most 20 ns, stretch) is missed by 7.7 to 9.4 times in the
CI run on commit 446aa69, against five to eight times on the previous sizing.
On the previous sizing, 20 ns after the release the supply current was at 0.34
of its enabled value at tt and 0.33 at ss_hot, and gl was still about 0.65 V
short. Meeting the row would need the bias nodes and the 100 pF input block
charged about ten times faster than they are now.

Power-down and power-on figures
-------------------------------

In the CI run on commit 446aa69, down_ratio is 0.28 to 0.30 at every corner
because the output sources stay at the enabled level in power-down and drive
current through the drain terminations (6.6 mA of the 22.6 mA at tt). A core
left on read about 1.3 on the previous sizing, so the row power_down_again
holds down_ratio to at most 0.5. The off bench, with its DC blocks, carries
none of that current. After the 10 ns and the 10 µs ramps the current ends
within 1e-7 of the enabled current at every corner.

Off-current limit
-----------------

The maximum of the off_current row is set by leakage. We count every device
that holds the supply off in power-down, take each alone with the full 1.2 V
across it at ff_hot, and sum the drain currents. A stack counts once, by its
upper device (M2 over M1 in each first stage, M4 over M3 in each second
stage, MBC over MB in bias_gen). The single-device runs are made by
``tests/test_pd_bench.py`` (test_off_limit_follows_the_leakage_estimate). We
ran its deck at commit 9796a53, on the sizing of 22 and 15 fingers:

.. list-table::
   :header-rows: 1

   * - Devices
     - Device
     - Width (µm)
     - Off current at ff_hot (µA)
   * - M2, M4A and M4B of the three gain cells, MF of gate_term, MBC, MSI and MBN of bias_gen
     - sg13_lv_nmos, L = 130 nm
     - 722
     - 6.55
   * - MIP and MBST of bias_gen
     - sg13_lv_pmos, L = 130 nm
     - 20
     - 0.23
   * - MPA, MP1, MP3, MPC1, MPC2 and MPDET of bias_gen
     - sg13_lv_pmos, L = 1 µm
     - 1024
     - 0.77
   * - MSU of bias_gen
     - sg13_lv_pmos, L = 10 µm
     - 0.5
     - 0.0001

The sum is 7.55 µA. The row allows twice that, rounded up to 16 µA, to leave
room for the junctions that the layout adds and for model spread. On the
previous sizing the larger stages gave 8.45 µA and a limit of 17 µA, and the
narrower M2 and M4 of this sizing brought it back to 16 µA. One first stage
left on draws about 2.3 mA and exceeds the limit more than a hundred times. At
ff_hot the bench reads 2.94 µA in the CI run on commit 446aa69, 0.39 of the
estimate, because a stacked pair leaks less than its upper device alone. The
lower device holds the middle node above ground, which takes VDS from the upper
device and biases its gate below its source.

Supporting figures
==================

The gate termination's input resistance and the supply impedance back the
binding rows and are stretch rows of our own in ``signoff/splitter.toml``. The
figures below come from the CI run on commit 446aa69 unless a paragraph names
another run. A test of the sp grid on S23 completes the set.

Gate termination input resistance
---------------------------------

The term bench drives the in pin of gate_term alone through a 100 pF block,
with gl and VDD on ideal sources and the footer enabled. It prints the real
and imaginary parts of the input impedance at the band's low edge, at the
noise frequency and at its high edge (1, 5 and 8 GHz), the largest
reflection against 50 Ω over the band grid, and the termination's
current, footer drop and trip point. The rows termination_rin_1g,
termination_rin_5g and termination_rin_8g hold its real parts on gate_term.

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
   * - termination current (mA)
     - 0.79
     - 0.26
     - 0.68
     - 1.05
     - 1.77
     -

gate_term did not change with the resizing, and every figure of the table
reads as it did on the previous sizing. The sizer's model gives 48.7, 65.1,
54.7, 42.1 and 40.7 Ω at 1 GHz at the same corners.
``tests/test_term_bench.py`` checks the measurement by replacing gate_term with
80 Ω parallel to 0.5 pF and with 30 Ω parallel to 2 pF. The printed real and
imaginary parts must equal R/(1 + jωRC) at all three frequencies within 1e-5.
The same file holds the rows' bounds to the sizer's goal within 0.05 Ω.

Supply impedance
----------------

After the S-parameters the sp bench measures \|Z_VDD\| at the splitter's VDD
pin. The current source Iinj is placed from VDD to ground with ac 0, and the
control block switches it to 1 A with ``alter``, sets the AC magnitude of the
three port sources to 0 so that they stay 50 Ω loads, and reruns ``ac`` on the
same 50 MHz grid. The largest \|v(VDD)\| is printed as zvdd_max_ohm. The row
supply_impedance (at most 5 Ω, the sizer's zvdd_max) is judged on
splitter_core, because the bypass is part of the core.

.. list-table::
   :header-rows: 1

   * - \|Z_VDD\| peak (Ω)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - schematic
     - 1.925
     - 1.931
     - 1.908
     - 1.936
     - 1.915
   * - sizer's prediction
     - 1.939
     - 1.940
     - 1.937
     - 1.940
     - 1.937

The 200 mismatch samples read 1.907 to 1.945 Ω. The needle resonates with the
112.7 pF of direct and damped bypass near 470 MHz, below the band, so the peak
lies at the band's low edge. A rerun of the sp bench at tt with \|v(VDD)\|
written out puts it at 1 GHz. ``tests/test_supply_impedance.py`` checks the
measurement by replacing the splitter with a capacitor from VDD to VSS (8, 100
and 0.2 pF, so that the peak falls inside the band, at 1 GHz and at 8 GHz) and
a resistive star from the ports to VDD. The printed figure must equal the
closed-form peak of the needle, the capacitor and the star over the grid within
1e-5, which a port left driving misses by 3 %. At tt the schematic must lie
within 10 % of the sizer's prediction, and it lies 0.7 % under it.

The extra run leaves the other figures alone. On the previous sizing we ran the
tt deck of the sign-off run of commit a798825, nominal and mismatch sample 5,
with and without the block, and every figure printed before it read the same
to every printed digit. It cost 0.09 s of CPU at tt nominal on top of 0.97 s,
and 0.18 s in sample 5 on top of 0.83 s (medians of 12 runs each on the shared
machine), which is under 40 s over the 205 sp runs of the five corners and
their mismatch samples. Neither has been measured again on the present
sizing.

S23 on a finer grid
-------------------

``tests/test_s23_grid.py`` runs the sp bench at tt on the 141-point grid and on
a 701-point grid in 10 MHz steps and requires the two S23 peaks (the larger of
S23 and S32) to agree within 0.5 dB. We ran both grids at commit 9796a53 with
the response written out. Both read −34.14 dB, with the peak at the band's low
edge (1 GHz), and the response stays within 3 dB of it up to 4.1 GHz. The S23
response of the schematic is broad at tt, so no peak hides between the points
of the 50 MHz grid there. On the previous sizing both grids read −39.77 dB,
with the peak at 4.95 and 4.97 GHz. The other corners and the mismatch samples
are not run on the finer grid.

Noise
=====

The noise bench runs two ``noise`` analyses from the port 1 source, one to
out_a and one to out_b, on the 141-point grid, with the other ports terminated
by their port sources. The noise figure of each output follows from the
input-referred spectrum with the source at T0 = 290 K:

   F = 1 + inoise² / (4 k T0 · 50 Ω)

ngspice refers inoise_spectrum to the EMF of the port source, and the port
sources' own 50 Ω is noiseless in ``.noise`` (ngspice 45), so the spectrum
holds the noise of the splitter alone. At each grid point we take the worse of
the two outputs. The bench prints nf_db at grid point band.noise_index (5 GHz)
for the noise_figure row, and nf_low_db and nf_high_db at the band edges.

The termination of the other output is noiseless in the bench as well. A real
50 Ω load at T0 would add \|S23\|²/\|S21\|² to F. With S23 at most −33.0 dB
and S21 at least 6.28 dB at every corner (CI run on commit 446aa69), that is
below 1.2e-4 and changes the noise figure by less than 0.001 dB, so we leave
it out.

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
band. A deck filled with a sizing for 0.6 to 5 GHz must read its figures at
that band's edges and at its own noise index. Lossless paths must read 0 dB. The figures must be missing when either
output is dead or sits 0.2 dB under the −60 dB floor.

The CI run on commit 446aa69 gave these figures (worse output, dB). The bench
prints the noise figure at the band edges and at the noise frequency only.

.. list-table::
   :header-rows: 1

   * - Frequency
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1 GHz (nf_low_db)
     - 6.41
     - 4.81
     - 7.35
     - 5.85
     - 8.08
   * - 5 GHz (nf_db)
     - 5.48
     - 4.67
     - 6.72
     - 4.60
     - 6.55
   * - 8 GHz (nf_high_db)
     - 4.92
     - 4.19
     - 6.20
     - 4.09
     - 5.97

The noise_figure stretch row (at most 7 dB at 5 GHz) is met at every corner,
with 0.28 dB to spare at ss_hot (0.13 dB on the previous sizing). Of the three
points the noise figure is highest at the low band edge at every corner, and
at the two hot corners it is above 7 dB there, where the row does not look.
The points between were read on the previous sizing only (sign-off run of
commit a798825, 1 GHz steps). There the noise figure at both hot corners was
above 7 dB from 1 to 4 GHz.

Input compression
=================

The p1db bench drives the input port source with a 5 GHz sine, while the two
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
that bracket it. p1db_dbm is the lower of the two points, and the stretch row
input_p1db holds it to at least −10 dBm. Two cases leave p1db_dbm unprinted,
so the row fails:

- neither output loses 1 dB of gain up to −6 dBm,
- the gain of either output is not finite at some power (a dead output).

An output that stays within 1 dB up to −6 dBm while the other one crosses is
taken to compress above the other one.

``tests/test_p1db_bench.py`` runs the built deck with the splitter replaced by a
memoryless stand-in, whose outputs are a₁x − a₃x³ of the input voltage behind
50 Ω. Its gains and 1 dB points are known in closed form. The cases hold the
printed point within 0.02 dB of the bench's own interpolation of the exact
gains and within 0.5 dB of the exact 1 dB point, with either output
compressing first, and check that no figure is printed for a linear, an
expanding or a dead output or for a point 0.2 dB above the top power.

The CI run on commit 446aa69 gave these figures. The two outputs read alike
because the schematic has no mismatch.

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
     - 8.46
     - 8.52
     - 7.49
     - 8.79
     - 8.03
     -
   * - input P1dB (dBm), stretch
     - −13.73
     - −14.57
     - −13.16
     - −14.13
     - −12.71
     - ≥ −10

The splitter misses the stretch row by 2.7 to 4.6 dB at every corner, 0.9 to
1.4 dB more than on the previous sizing (1.5 to 3.6 dB), while the gain at
5 GHz rose by 0.8 to 1.3 dB. Every point lies between −14.6 and −12.7 dBm, at
least 3.4 dB inside the range from −18 to −6 dBm.

We compared the bench with a long form of itself at tt on the previous sizing
(26 and 17 fingers). The comparison has not been repeated on the present
sizing. ``make p1db-sweep`` (``python -m kunline.p1db_sweep``) runs the built deck with the kit models that
signoff loads, first as it is and then with 21 powers from −30 to −6 dBm
(0.5 dB apart from −16 to −11 dBm), 200 periods of settling and a 50-period
window. Nothing else in the deck changes, and its run of the bench as built
repeated the tt figure of the sign-off run of commit a798825.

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
     - −12.50
   * - long
     - 21
     - 40
     - 10
     - −11.41

The short form read the point 1.09 dB low, on the safe side of a minimum
limit. At −30 dBm the two forms agreed within 0.01 dB (7.42 dB both).
Interpolating the gains of the long form on the six powers of the short form
gave −11.52 dBm, so the coarser steps accounted for 0.11 dB and the short
settling under drive for the rest. The long run took 20 minutes. Even in the
long form the splitter missed the row by 1.4 dB at tt. If the short form still
reads about 1 dB low, the present sizing misses the row by about 2.6 dB at tt
in the long form.

Prediction against simulation
=============================

The sizer's committed prediction includes the wiring estimate of the extracted
gain cell, which the schematic does not have, so it is shown beside the model
run without it (``model.evaluate`` with wiring off, as
``tests/test_splitter_prediction.py`` calls it). Both are at the committed
sizing of 22 and 15 fingers, and the schematic column is the CI run on commit
446aa69.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Sizer (with wiring)
     - Model without wiring
     - Schematic
   * - lowest S21 (dB)
     - tt
     - 4.89
     - 7.12
     - 7.21
   * -
     - ss_cold
     - 5.23
     - 7.45
     - 7.44
   * -
     - ss_hot
     - 4.58
     - 6.86
     - 6.51
   * -
     - ff_cold
     - 4.79
     - 6.76
     - 7.15
   * -
     - ff_hot
     - 4.32
     - 6.04
     - 6.28
   * - highest S11 (dB)
     - tt
     - −18.2
     - −18.3
     - −17.7
   * -
     - ss_cold
     - −13.4
     - −13.4
     - −13.1
   * -
     - ss_hot
     - −16.4
     - −16.4
     - −16.1
   * -
     - ff_cold
     - −19.2
     - −19.4
     - −18.3
   * -
     - ff_hot
     - −19.0
     - −19.2
     - −18.6
   * - highest S22 (dB)
     - tt
     - −20.8
     - −20.9
     - −21.1
   * -
     - ss_cold
     - −20.7
     - −20.8
     - −21.0
   * -
     - ss_hot
     - −21.7
     - −21.9
     - −21.4
   * -
     - ff_cold
     - −20.2
     - −20.3
     - −20.7
   * -
     - ff_hot
     - −21.1
     - −21.3
     - −21.3
   * - highest S23 (dB)
     - tt
     - −33.2
     - −33.2
     - −34.1
   * -
     - ss_cold
     - −34.1
     - −34.1
     - −35.2
   * -
     - ss_hot
     - −33.7
     - −33.7
     - −35.4
   * -
     - ff_cold
     - −32.6
     - −32.5
     - −33.0
   * -
     - ff_hot
     - −32.6
     - −32.5
     - −33.5
   * - supply current (mA)
     - tt
     - 22.2
     - 22.2
     - 22.6
   * -
     - ss_cold
     - 19.9
     - 19.9
     - 19.9
   * -
     - ss_hot
     - 27.0
     - 27.0
     - 26.8
   * -
     - ff_cold
     - 20.6
     - 20.6
     - 21.5
   * -
     - ff_hot
     - 27.1
     - 27.1
     - 28.1

``tests/test_splitter_prediction.py`` runs the sp bench at tt and holds the
model without wiring to it: S21 and S31 within 0.5 dB (half the margin held on
S21), S11, S22 and S33 within 1.5 dB, S23 within 3 dB and the current within
3 %. Every tt figure lies inside, the current 1.9 % low. At the other corners
every S-parameter lies within the same tolerances, S21 at ff_cold with the
least room (6.76 against 7.15 dB). The model's S11 is 0.2 to 1.1 dB better
than the schematic's at every corner, least so at ss_cold, where S11 is
highest. The current does not hold. The model reads it 4.3 % low at ff_cold
and 3.7 % low at ff_hot, so the sizer's worst-corner 27.09 mA is 28.15 mA on
the schematic. S23 of the model now lies 0.5 to 1.7 dB over the schematic at
every corner, so it is on the pessimistic side everywhere, where on the
previous sizing it lay 1.2 dB under to 1.0 dB over.

For the imbalance the model is pessimistic in magnitude and optimistic in
phase. The model without wiring puts 3.5σ of the schematic at 0.40 to 0.45 dB
and 0.28 to 0.58°. The 40 samples reach at most 0.08 to 0.22 dB and 0.50 to
0.62°, which is above the model's 3.5σ phase at every corner, most at ff_cold
(0.58 against 0.30°) and least at ss_cold (0.62 against 0.58°). On the
previous sizing they exceeded it at two corners only. Both rows keep a
wide margin to their limits. The model counts M3 only. bias_gen's replicas,
M4, Rd and the termination are matched in it.

Faults
======

The CI run on commit 446aa69 planted each fault in a copy of the project:

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted
     - Result
   * - first_stage_halved
     - M1 and M2 of every cell drawn at half width in the sizing, bias_gen's
       replica unchanged
     - caught by spec:s21 on the schematic: S21 falls to −0.10 to 1.48 dB at
       the five corners
   * - cutoff_formula_s21, cutoff_formula_s11
     - the section cutoff written as 1/√(LC), the sizer rerun
     - not caught. The faulty sizer ends at a real section cutoff of
       17.0 GHz (18.6 GHz without the fault), above twice the band top, so
       ``tests/test_cutoff_fault.py`` lists its case as a miss (design note
       Sizer, Cutoff fault). The fault's run sized and built the faulty
       sizing, and its schematic meets s21 (lowest 6.59 dB, at ss_hot,
       against 6.28 dB at ff_hot without the fault) and s11 (highest
       −13.19 dB, at ss_cold, against −13.13 dB) at every corner. It also
       draws less current (26.99 against 28.15 mA at ff_hot). signoff
       refuses both entries while the core has no layout, and both are
       listed in ``signoff/pending``
   * - gate_damping_removed
     - RG drawn 16 µm by 0.5 µm and Lg 5 nH in the sizing, the gain cell
       rebuilt
     - caught by spec:ring_ratio: 0.26 to 0.66 at the five corners (2.48 to
       2.84 on the previous sizing), with bias_gen, supply and drain_term on
       their schematics. With the three cells extracted, the first drawing
       of bias_gen damped the loop through its vc2 wiring and the fault read
       at most 0.0071; with the bypass taps of the present drawing it reads
       0.22 to 0.57 in kick bench runs on commit b3c96b7 (section Bias
       generator cell)
   * - cascode_shorted, poly_space_cut
     - the gain cell layout (design note Gain cell)
     - caught by lvs and drc
   * - drain_term_opened
     - the Metal1 link from RDA's upper contact to the vdd strap left out of
       the drain_term layout
     - caught by lvs (5 nets in the layout against 4 in the schematic) in a
       trial configuration holding this fault alone, on commit 467adee. Its
       spec:s22 catch needs the core and is listed in ``signoff/pending``

No fault was planted for the rows of the noise, p1db, pd, off, ramp and term
benches. These rows see failures that no named fault covers:

- startup_ratio: a bias generator that stays at zero current after PD falls,
  or wakes too slowly (the first pd bench saw the slow case before the
  wake-up change)
- off_current: a power-down path that leaves a stage, the reference or the
  termination running
- power_down_again: a core that does not turn off again when PD rises
- power_on_fast and power_on_slow: a reference that does not start while VDD
  rises with PD low
- the stretch rows termination_rin_1g to 8g, supply_impedance, noise_figure,
  input_p1db and wake_time, which gate nothing

The fault patches that change the sizing are written from the committed
``design/sizing.json`` by ``tests/faults/sizing_patches.py``, and
``tests/test_fault_patches.py`` holds them to it.

Known weaknesses
================

- The sizer searches two to eight sections, but every committed sizing so
  far, the proof design and both example bands, has three. Other counts are
  netlisted only by ``tests/test_views.py`` (two and five sections), which
  runs them to an operating point of the sp bench at tt.
- bias_gen draws 1.76, 1.59, 2.03, 1.66 and 2.09 mA at tt, ss_cold, ss_hot,
  ff_cold and ff_hot against the 1.5 mA budget of its own bench, because of
  the nine-finger M1 replica that the wake-up needs and the lower gm/ID (9.6)
  of this sizing's first stage. The six extra replica fingers carry about
  0.63 mA at tt. All five corners are listed misses in
  ``tests/test_bias_gen.py``.
- The model's second-stage current runs 5.4 % under what the M3 replica sets
  at ff_cold, past the 5 % of bias_gen's bench and of the row
  bias_second_current, a listed miss in ``tests/test_bias_gen.py``. The model
  reads the splitter's supply current 4.4 % high at ss_hot and 4.0 % low at
  ff_cold against the schematic, past the 3 % held at tt (section Bias
  generator).
- Thirteen saturation cases of bias_gen's devices miss and are listed in
  ``tests/test_bias_gen.py``: M2R and M4R at ff_hot (55 and 41 mV under),
  MPC1 at ss_hot (64 mV under) and ff_hot, MPC2 at ss_hot (95 mV under),
  ff_hot (39 mV under), tt and ss_cold, and the detector MDET at every corner
  (section Bias generator). MBC keeps only 21 mV at ss_hot, 1 mV above the
  floor. The reference's cascodes hang on vc1, so the reference and the vc1
  branch form one loop.
- startup_ratio is met at every corner, but at ss_hot only by 1e-5 (0.99001)
  since bias_gen was resized.
- The noise figure meets its stretch row at ss_hot with 0.28 dB to spare, and
  at the hot corners it is above 7 dB at the low band edge.
- Input P1dB misses its stretch row at every corner, by 0.9 to 1.4 dB more
  than on the previous sizing. The long form at tt missed it too on the
  previous sizing.
- The group delay ripple misses its stretch row at four corners and meets it
  at ss_cold by 0.2 ps. At the fast corners it is near 38 ps.
- The wake time misses its stretch row at every corner by 7.7 to 9.4 times.
- The core ring ratio reads the slow recovery of the shared vc2 node after six
  simultaneous kicks rather than ringing, so a smaller vc2 bypass could fail
  that row with no oscillation.
- The laid-out cells alone take 0.140 mm², 78 % of it capacitor squares, so
  the assembled core will land at or above the architecture's 0.15 mm²
  (section Area and extraction of the cells).
- On the gate termination's extraction the largest reflection against 50 Ω
  reaches 0.254 at ss_cold and 0.193 at ss_hot, past the sizer's goal of
  0.178, because the bottom plates of CC load its inner node with about
  66 fF. The sizer's termination model does not count the plates. Every
  real-part row still holds, and the stretch row termination_reflection
  prints the miss.
- The supply cell is extracted for capacitance only, because the kick bench
  stops with "Timestep too small" on its "rc" extraction.
- gate_term's capacitor column sits 2.5 nm right of the axis, because the
  side of CC is an odd number of grid steps, and bias_gen's PMOS mirror is
  symmetric in its plan of units but not shape for shape (sections Gate
  termination and Bias generator cell).
- The corner crossings study is not done; with the laid-out cells
  extracted, S21 misses its row at ss, 125 C and 1.2 V with rppd at
  res_wcs.

Layout
======

Gate termination
----------------

.. image:: gate_term_layout.png
   :width: 60 %

``layout/gate_term.py`` draws gate_term from the gate_term section of the
sizing with the kit's PCells (nmos, pmos, rppd, cmim, ptap1, ntap1), and
``make layout`` builds it into ``build/gds/gate_term.gds``. The cell is a
column on the gate-line axis (x = 0). From the bottom up it holds the VSS strap
over the substrate tie, the footer MF, the NMOS MN, the feedback resistor RF,
the PMOS MP, the VDD strap over the NWell tie, the three coupling capacitors
and the shunt resistor RSH.

MF and MN are stacked, with MF's Metal2 drain plate reaching up to MN's source
bar (node foot). MP is drawn upside down in two mirrored halves of eight
fingers, so that its gate bar faces the gate bar of MN, 3.4 µm apart. RF sits
on the axis between them. Its lower pad lands on the MN gate bar,
and its upper pad reaches through Via1 to the Metal2 plate that joins the
drains of MN and MP (node to). Two Metal1 to Metal4 columns beside the to plate
join both gate bars (node ti) and carry ti up on Metal4 to a Metal5 tab under
the first capacitor. The capacitors are cc_m squares of cc_w in a column, with
their bottom plates joined on Metal5 (ti) and their top plates joined on
TopMetal1 (in). Above the last capacitor, a stack as wide as RSH brings in down
from TopMetal1 to RSH, which runs up to gl at the top edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vss
     - Metal1 to Metal3
     - strap 2.4 µm tall along the bottom edge, reaching both side edges
   * - vdd
     - Metal1 to Metal3
     - strap 2.8 µm tall across the cell above MP, reaching both side edges
   * - en
     - Metal1
     - MF gate bar, reaching both side edges
   * - in
     - TopMetal1
     - stack above the last capacitor, on the axis
   * - gl
     - Metal1
     - upper pad of RSH at the top edge, on the axis

Every shape is mirror-symmetric about the axis except the capacitor column.
A side of 47.085 µm is an odd number of 5 nm grid steps, so the capacitors sit
2.5 nm to the right of the axis. For this reason gate_term is left out of the
``make`` summary, whose mirror check would flag the offset.
``tests/test_layout_gate_term.py`` checks the rest of the cell with
``kunline/mirror.py``, and the offset of each capacitor.

The floor plan follows the sizer's termination grid:

- A device with an odd finger count is drawn whole on the axis. It ends in a
  source on one side and a drain on the other, so its strip wiring breaks the
  mirror symmetry.
- The cell widens to the widest transistor when that is wider than the
  capacitors, and the straps and the en bar follow.
- Where RF is wider than the drain plate of a narrow MN, Metal2 widens around
  RF's upper pad.
- An even capacitor count of four or more stands in two mirrored columns, any
  other count in one column.

The script stops with an error when a finger width is no multiple of 10 nm,
when the sizing has no gate_term section, or when a transistor lies more than
20 µm from its tie. The 20 µm is the kit's LU.b for N+ active, and the script
holds the PMOS to the NWell tie by the same distance.
``tests/cases/gate_term`` holds three sizings at the ends of the grid: the
least termination (4 NMOS fingers, 5 pF in two squares), the largest (40 NMOS
and 160 PMOS fingers, a 38.4 µm RF, 20 pF in six squares) and one with odd
PMOS and footer finger counts (9 and 15). ``signoff run --only drc,lvs,pex`` on
a configuration of its own passes for each of them on commit a5eb0de (4974,
21452 and 8980 µm² by the LVS figure), outside CI. The tests draw all of them
and the refused sizings in one KLayout run.

In the LVS run, Magic extracts every finger as its own 4 µm transistor and each
capacitor square as its own cap_cmim. netgen merges them into the six devices of
the schematic (the merged capacitor has 6651 µm², three squares of 47.085 µm).
The cell measures 48.29 µm by 181.32 µm. Its LVS figure gate_term.area_um2 is
8755.7 µm² in ``signoff run signoff/splitter.toml --only drc,lvs,pex`` on commit
f1d723b, where DRC, LVS and extraction pass for gate_term and gain_cell. The
capacitors take 76 % of the area.

gate_term is extracted with wire resistance (``parasitics = "rc"``). Magic
takes 1.29 s for it on one core with "rc" and 0.82 s with "c", and the whole
pex check 3 s against 1 s. The term bench was run with ``signoff sim
signoff/splitter.toml term --corner C`` at each corner on commit f1d723b, on
the schematic (``--schematic``) and on both extractions:

.. list-table::
   :header-rows: 1

   * - Figure
     - Netlist
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Rin at 1 GHz (Ω)
     - schematic
     - 48.7
     - 65.1
     - 54.8
     - 42.2
     - 40.9
   * -
     - extraction, c
     - 48.7
     - 65.1
     - 54.9
     - 42.2
     - 40.8
   * -
     - extraction, rc
     - 49.9
     - 66.0
     - 56.0
     - 43.4
     - 42.2
   * - Rin at 5 GHz (Ω)
     - schematic
     - 48.3
     - 64.6
     - 54.6
     - 41.6
     - 40.1
   * -
     - extraction, c
     - 47.9
     - 61.8
     - 53.5
     - 41.5
     - 40.0
   * -
     - extraction, rc
     - 49.0
     - 62.7
     - 54.6
     - 42.7
     - 41.3
   * - Rin at 8 GHz (Ω)
     - schematic
     - 48.2
     - 63.8
     - 54.5
     - 41.4
     - 39.8
   * -
     - extraction, c
     - 46.1
     - 55.8
     - 50.6
     - 40.6
     - 39.1
   * -
     - extraction, rc
     - 47.1
     - 56.6
     - 51.6
     - 41.7
     - 40.3
   * - Xin at 1 GHz (Ω)
     - schematic
     - −7.1
     - −5.5
     - −6.4
     - −8.0
     - −8.2
   * -
     - extraction, c
     - −7.9
     - −7.3
     - −7.5
     - −8.5
     - −8.7
   * -
     - extraction, rc
     - −7.9
     - −7.4
     - −7.5
     - −8.4
     - −8.6
   * - Xin at 5 GHz (Ω)
     - schematic
     - −5.6
     - −8.7
     - −6.2
     - −5.0
     - −5.0
   * -
     - extraction, c
     - −10.1
     - −17.8
     - −12.5
     - −8.0
     - −7.7
   * -
     - extraction, rc
     - −10.4
     - −18.1
     - −12.8
     - −8.2
     - −8.0
   * - Xin at 8 GHz (Ω)
     - schematic
     - −8.0
     - −13.7
     - −9.4
     - −6.8
     - −6.5
   * -
     - extraction, c
     - −15.7
     - −26.8
     - −19.4
     - −12.0
     - −11.4
   * -
     - extraction, rc
     - −16.1
     - −27.1
     - −19.9
     - −12.4
     - −11.8
   * - largest reflection, 1 to 8 GHz
     - schematic
     - 0.083
     - 0.170
     - 0.099
     - 0.121
     - 0.135
   * -
     - extraction, c
     - 0.166
     - 0.251
     - 0.190
     - 0.167
     - 0.175
   * -
     - extraction, rc
     - 0.166
     - 0.254
     - 0.193
     - 0.162
     - 0.168
   * - current (mA)
     - schematic
     - 0.785
     - 0.258
     - 0.683
     - 1.052
     - 1.774
   * -
     - extraction, c
     - 0.785
     - 0.258
     - 0.683
     - 1.052
     - 1.774
   * -
     - extraction, rc
     - 0.777
     - 0.256
     - 0.676
     - 1.036
     - 1.744
   * - footer drop (mV)
     - schematic
     - 6.21
     - 1.92
     - 6.87
     - 7.45
     - 17.16
   * -
     - extraction, c
     - 6.21
     - 1.92
     - 6.87
     - 7.45
     - 17.16
   * -
     - extraction, rc
     - 6.46
     - 2.01
     - 7.08
     - 7.75
     - 17.58
   * - trip point above foot (V)
     - schematic
     - 0.601
     - 0.597
     - 0.595
     - 0.608
     - 0.604
   * -
     - extraction, c
     - 0.601
     - 0.597
     - 0.595
     - 0.608
     - 0.604
   * -
     - extraction, rc
     - 0.602
     - 0.598
     - 0.596
     - 0.609
     - 0.606

Every term row holds at every corner on both extractions. On "rc" the real
part spans 40.3 to 66.0 Ω against the rows' 34.9 to 71.6 Ω.

The capacitors' own plates change the input impedance most. The c extraction
holds 66 fF from ti to the substrate, almost all of it the Metal5 bottom plates,
and 16 fF from in. Because the coupling
capacitor is a near short in the band, both load the gate-line end. They make
the reactance at 8 GHz 4.8 to 13.1 Ω more capacitive and lower the real part
at 8 GHz by 0.8 to 8.0 Ω (ss_cold). The largest reflection over the band rises
from 0.083 to 0.170 on the schematic to 0.162 to 0.254 on "rc". With the ti
capacitance taken out of the c netlist at ss_cold, the reflection reads 0.187
and the reactance at 8 GHz −16.2 Ω. This capacitance follows the plate area,
which the sizing sets, so the layout cannot lower it. The sizer holds the
termination's reflection 3 dB under the held S11 (0.178) without it, and on
the extraction that goal is missed at ss_cold (0.254) and ss_hot (0.193). No
row bounds the reflection.

Wire resistance raises the real part by 0.8 to 1.3 Ω, lowers the current by
0.6 to 1.7 % and raises the footer drop by up to 0.42 mV (17.58 mV at ff_hot).
With every wire resistor of the tt netlist set to 1 mΩ in turn, net by net,
the path from in to RSH accounts for 0.3 Ω of the real part at 1 GHz, ti for
0.5 Ω and foot for 0.3 Ω. The drawing of commit 6272d62 read 50.81 Ω at tt and
67.14 Ω at ss_cold on "rc". Two rows of gate contacts, 2 µm ti columns
and an in stack as wide as RSH took 0.9 and 1.1 Ω off them.

Drain termination
-----------------

.. image:: drain_term_layout.png

RDA is drawn left of the axis and RDB as its mirror image, each a single rppd
of the sizing's 10 µm by 1.65 µm lying with its width across the cell. The
lower contact of each resistor is the port. Metal2 runs
from it over the end of the body to the side edge, at on the left and bt on
the right, so that the drain line's current does not pass through the
contact row alone. The upper contacts join the vdd strap along the top edge on
Metal1. A ptap1 runs along the bottom edge under the vss strap. Both straps are
2.5 µm wide, stacked from Metal1 to Metal5 and reach both side edges. Every
shape is mirror-symmetric about the axis, and the labels at and bt are mirror
images of each other.

The cell is 24.06 µm by 8.74 µm, and the LVS figure drain_term.area_um2 is
210.28 µm² (``signoff run signoff/splitter.toml --only drc,lvs,pex`` on
commit d7772aa). It is extracted with wire resistance (``parasitics = "rc"``),
which takes Magic 0.85 s against 0.68 s for capacitance only.

The fault drain_term_opened leaves out the Metal1 link from RDA's upper
contact to the vdd strap. signoff's faults check catches it by LVS (5 nets in
the layout against 4 in the schematic), in a trial configuration that held
only this fault, on commit 467adee.

Supply network
--------------

.. image:: supply_layout.png

The squares sit in a grid whose middle column lies on the axis, at a pitch of
the largest square plus 1.6 µm (49.66 µm for this sizing). Every bottom plate
is vss, so the Metal5 of each slot joins its neighbours into one plane, and a
Metal5 strap runs along the bottom edge. Top plates of one array are joined
by TopMetal1 bridges across the gaps. CDEC fills the rows above the resistor
band, from the band upwards. Below the band CFILT grows down the axis from the
slot beside the band, with a pair beside each of its later axis squares, and
CDAMP fills the rest row by row from the axis outwards. A square on the axis
is its own mirror image and is shared by both halves, so either half holds
exactly half of every array. The script draws the grid with five, seven and
nine columns and keeps the one of least area that holds the sizing. For this
sizing that is five columns, with CDEC in rows of 5, 5 and 4 and CDAMP and
CFILT in five rows, two slots staying empty. CFILT is drawn at 44.66 µm, not
the sizing's 44.655 µm, because a square on the axis can only be centred on
the 5 nm grid with a side in steps of 10 nm. This adds 0.02 % of capacitance,
well within the 1 % of LVS.

RFILT and RDAMP lie in a band between the CDEC rows and the other arrays,
split into parallel pieces of at most 30 µm: RFILT into two pieces of 10 µm
next to the axis and RDAMP into eight pieces of 20 µm outside them, half of
each on either side. The upper contact of every piece is stacked to
TopMetal1 into the vdd strap, which covers the band, reaches both side edges
and runs into the CDEC plates above. The lower contacts are stacked into
TopMetal1 collectors that run into the plates below, one for vdd1 across the
axis over the CFILT square beside the band and one for damp on each side over
the CDAMP squares. A ptap1 column stands at both ends of every piece, so no
point of a resistor body is farther than 11 µm from a tie, and each column
carries vss across the band on Metal5 from the lower plane to the upper. LVS
merges the parallel pieces. In signoff's LVS files for this cell the eight
RDAMP pieces and the two RFILT pieces each appear as one merged device,
matched against the schematic's single device.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Where
   * - vdd
     - TopMetal1
     - strap over the band, to both side edges
   * - vss
     - Metal5
     - strap along the bottom edge, and the plane under every square
   * - vdd1
     - TopMetal1
     - collector across the axis below the band

vdd1 can be reached from TopMetal2 over its collector, or on Metal1 to
Metal4 under the plane at the RFILT stacks, but not from a cell edge.

The cell is 248.30 µm by 408.88 µm, and the LVS figure supply.area_um2 is
101,530 µm² (``signoff run signoff/splitter.toml --only drc,lvs,pex`` on
commit d7772aa). The MIM squares take 84,943 µm² of it (84 %). With seven
columns the cell would be 347.62 µm by 309.57 µm (107,611 µm²), because 38
squares fill five rows of seven and three more. The supply alone takes
0.10 mm² of the 0.13 to 0.15 mm² expected for the core without spirals
(architecture, Area).

The supply is extracted for capacitance only, which takes Magic 1.3 s. With
wire resistance Magic takes 2.1 s, but the extracted plane holds resistors
down to 1.8 mΩ, and the kick bench stops with "Timestep too small" at every
corner (on the seven-column floor plan it stopped at ss_hot only).

Bias generator cell
-------------------

.. image:: bias_gen_layout.png

bias_gen is drawn as three device rows under its bypass capacitors. Each row
has its tie and its rail below it and a routing channel above it. A source,
drain or gate that does not go to the row's rail rises on Metal2 to a Metal3
track of its net in the channel. A net that leaves its channel, and every
port, takes a Metal4 spine placed near the middle of its pins, so the mirror
outputs and the replica currents run on short tracks. The rails are stacked
from Metal1 to Metal3 along the whole row and reach the supply straps at both
ends.

- The lowest row holds the reference pair, the M1 and M3 replicas and RREF,
  RC1 and RC2, which lie along the row with their vss contacts on the rail.
- The middle row holds the reference cascodes, M2R and M4R, the cascode
  diodes MC1 and MC2, and the start-up, power-down and wake-boost NMOS.
- The top row holds MSU and the PMOS switches on the left and the PMOS mirror
  across the rest of the cell. The row has one NWell with its tie along the
  bottom, so no P+ active is farther than 9.0 µm from an NWell tie. No body on
  the substrate is farther than 12.3 µm from a substrate tie.

The K = 8 pair is drawn in common centroid. MA's finger sits between two
halves of MB, four fingers each, of the same 2 µm finger width and the same
orientation, with a dummy tied to vss at each end. MBC, MAC and their dummies
repeat the order in the middle row. Since the resize MAC is one 4 µm finger
and MBC keeps 2 µm fingers, so the cascodes share the centroid but not the
finger width.

The PMOS mirror is one diffusion of two-finger units of 8 µm by 1 µm fingers,
with gate pg along the top and every source on the vdd rail. The drains
follow a mirror-symmetric order. The four units of MPB and of MPA alternate
in the middle, and the units of MP1, MP3, MPC1, MPC2 and MPDET are spread
evenly over each half, so every output has its centroid on the reference. A
device whose finger count is not a multiple of four keeps two fingers out of
the array as single-finger pieces, one at each end, and an odd count one more
finger, which pairs across the array with the odd finger of another device.
For this sizing MP3 has two such pieces and MPC2 and MPDET three each. A dummy
finger tied to vdd ends the array on each side. MPC2's and MPDET's odd
fingers face each other across the array, and this pair is the only part of
the mirror that is not symmetric.

The ten MIM squares are packed over the rows in two shelves, largest array
first, and the squares of one array sit side by side in one shelf. For this
sizing the lowest shelf holds the four CGL and the two CC1 squares and the
upper shelf the two CC2 and the two CB3 squares. Every bottom plate is vss on
Metal5. Neighbouring squares of a shelf share their bottom plate across the
gap between them, and neighbouring squares of one array also share their top
plate on TopMetal1, so each array acts as one plate. Each square drops its
bottom plate on Metal4 to the 1.6 µm vss track of the top channel. A drop from
the upper shelf also joins the two shelves' bottom plates on Metal5, and the
lowest shelf lands on every vss strap that it covers through a Via4 array
beside the vss port. DRC passes with the squares over the devices and the
wiring under them on Metal1 to Metal4.

Each bias output has its port on a tap of its own array. The tap is a
TopMetal1 tab of the square nearest the net's spine, stacked down to Metal4
below the square. A 1 µm Metal4 sense line runs from the tap to the net's
lowest track, which holds the gate where the replica (M1R, M3R) or the diode
(MC1, MC2) senses its own voltage. The sense lines of gl, vb3 and vc2 land
within 3 µm of the spine. The CC1 squares lie at the right end of the lowest
shelf, so vc1's track runs on from its spine, past its last pin, to the tap
there. No bias current flows in the sense lines or in that stretch of track,
so each port holds the sensed voltage while the array hangs on the port
through TopMetal1 alone. The mirror outputs reach their replicas along the
channels and spines as before, and those tracks no longer carry the
capacitor currents.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Where
   * - vdd
     - Metal4
     - 3 µm straps at both side edges, from the bottom edge to the top edge
   * - vss
     - Metal4
     - 3 µm straps outside the vdd straps, from the bottom edge to the top edge
   * - gl, vb3, vc1, vc2
     - TopMetal1
     - tap of the net's capacitor array, over the stack to its sense line
   * - pd, en
     - Metal4
     - spine, at its lowest track

The sense point matters because the mirror current of each output runs along
its track to the replica, and the gain cell must see the voltage that sets
the copied current. The bypass matters because each output is an AC ground
of the core. vc2 grounds the M4 gates through Lg, so any resistance between
the port and the CC2 squares lies inside the loop of Lg, the M4 gate and the
M3 drain.

The table gives the wire resistance from each port to the terminals of its
squares in the extraction with wire resistance. It is the effective
resistance of the net's resistor mesh between the port node and each
square, from ``python -m kunline.wiring`` on
``build/signoff/splitter/netlists/bias_gen.spice``. The earlier drawing
dropped each top plate on Metal4 to the top channel and reached the port
along the channel and the spine.

.. list-table::
   :header-rows: 1

   * - Net
     - Squares
     - Earlier drawing (commit 6529191)
     - Taps on TopMetal1 (commit b3c96b7)
   * - gl
     - 4
     - 11.7 to 16.4 Ω
     - 0.025 to 0.064 Ω
   * - vb3
     - 2
     - 8.4 and 10.5 Ω
     - 0.026 and 0.035 Ω
   * - vc1
     - 2
     - 9.9 and 11.9 Ω
     - 0.025 and 0.045 Ω
   * - vc2
     - 2
     - 8.1 and 17.2 Ω
     - 0.020 and 0.036 Ω
   * - vss (bottom plates)
     - 10
     - 5.2 to 19.3 Ω
     - 0.28 to 0.59 Ω

The cell is 262.05 µm by 96.23 µm, and the LVS figure bias_gen.area_um2 is
25,216 µm² (``signoff run signoff/splitter.toml --only drc,lvs,pex`` on
commit b3c96b7), as before the taps. The MIM squares take 16,262 µm² of it
(64 %). LVS matches uniquely. The halves of MB and MBC, the units and single
pieces of each mirror output and the parallel fingers of every device merge
into the schematic's devices, and the six dummies are dropped as shorted.

bias_gen is extracted with wire resistance (``parasitics = "rc"``). Magic
takes 11.5 s of CPU time for it against 2.3 s for capacitance only, and
11.4 s for the earlier drawing (the extraction scripts of the sign-off runs
on commits b3c96b7 and 34a49b9, rerun alone on one core). Before every gate
bar had its Metal1 strap, the mirror's gate pg was fed through about 190 µm of
poly from one contact, and with wire resistance the release transient of
bias_gen's own bench at ff_cold had not ended after 14 minutes (commit
76eff20). With the strap it ends in under a minute, as at every other corner.

The first floor plan ran every spine to the right edge. On capacitance only
it matched the schematic, but with wire resistance the gain cell drew 8.72 mA
against 6.69 mA at tt, because the replica current of MP1 lost about 0.1 V
along Metal3 tracks over the whole width between M1R and M2R (commit cb3150f,
at the sizing before the resize). Spines near their pins and outputs labelled
at the sense points brought that within 1 %.

The table gives the gain, kick and bias benches with bias_gen extracted as
configured (``signoff sim signoff/splitter.toml gain``, ``kick`` and ``bias``
at each corner on commit b3c96b7, with ``parasitics = "rc"``) and, in
parentheses, the change against the same runs on commit 34a49b9, before the
taps. The drain terminations and the supply are extracted in both. The changes
of first_dev_pct and second_dev_pct are in points.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - idd_ma (mA)
     - 6.6363 (−0.12 %)
     - 5.9545 (−0.12 %)
     - 7.7327 (−0.11 %)
     - 6.2596 (−0.12 %)
     - 8.0111 (−0.12 %)
   * - gm_a_low_ms (mS)
     - 29.915 (−0.20 %)
     - 29.945 (−0.20 %)
     - 25.967 (−0.19 %)
     - 32.03 (−0.21 %)
     - 29.06 (−0.19 %)
   * - gm_b_low_ms (mS)
     - 29.915 (−0.20 %)
     - 29.945 (−0.20 %)
     - 25.967 (−0.19 %)
     - 32.03 (−0.21 %)
     - 29.06 (−0.19 %)
   * - gm_a_high_ms (mS)
     - 27.879 (+1.09 %)
     - 27.895 (+0.97 %)
     - 24.19 (+1.14 %)
     - 29.335 (+1.12 %)
     - 26.697 (+1.26 %)
   * - gm_b_high_ms (mS)
     - 27.879 (+1.09 %)
     - 27.895 (+0.97 %)
     - 24.19 (+1.14 %)
     - 29.335 (+1.12 %)
     - 26.697 (+1.26 %)
   * - ratio_db (dB)
     - 3.5e−06
     - 2.8e−06
     - 7.2e−06
     - 2.9e−06
     - 7.9e−06
   * - ratio_deg (deg)
     - 1.0e−05
     - 9.5e−06
     - 2.0e−05
     - 9.9e−06
     - 3.1e−05
   * - rout_min_ohm (Ω)
     - 14.98 (−24.69 %)
     - 10.955 (−31.55 %)
     - 16.292 (−20.72 %)
     - 15.367 (−25.74 %)
     - 21.149 (−17.21 %)
   * - ring_ratio
     - 0.00089843 (+2.03 %)
     - 0.00090199 (+4.25 %)
     - 0.0013736 (+4.35 %)
     - 0.00080141 (+4.15 %)
     - 0.0010424 (+4.22 %)
   * - first_dev_pct (%)
     - 1.2065 (−0.12)
     - −0.58426 (−0.11)
     - −2.2077 (−0.11)
     - 4.495 (−0.13)
     - 4.0946 (−0.12)
   * - second_dev_pct (%)
     - 1.6173 (−0.13)
     - −0.98098 (−0.12)
     - −4.9529 (−0.11)
     - 5.279 (−0.13)
     - 3.5352 (−0.13)
   * - settle_ns (ns)
     - 178.7 (+17.18 %)
     - 198.27 (+8.33 %)
     - 217.5 (+3.56 %)
     - 158.81 (+40.27 %)
     - 157.58 (+18.60 %)
   * - bias_ma (mA)
     - 1.7172 (+0.06 %)
     - 1.5493 (+0.06 %)
     - 1.9839 (+0.06 %)
     - 1.6216 (+0.06 %)
     - 2.0532 (+0.05 %)

The high-frequency transconductance rises by 1.0 to 1.3 % and rout_min_ohm
falls by 17 to 32 %, while the gain cell's current and low-frequency
transconductance move by 0.1 to 0.2 %. Against bias_gen's schematic (commit
76eff20), the earlier drawing had lost 0.7 to 1.2 % of the high-frequency
transconductance and raised rout_min_ohm by 21 to 47 % (commit 85dfa60), so
the taps take back most of both changes. ring_ratio rises by 2 to 4 % and
stays under 0.0014 against the row's 0.01. bias_gen's currents and the
deviations from the model move by about a tenth of a point, and
second_dev_pct still reads 5.28 % at ff_cold against the row's 5 %.

bias_gen's settling is 4 to 40 % slower, at most 217.5 ns at ss_hot against
the stretch row's 500 ns. We have not traced the cause.

The fault gate_damping_removed was run on copies of commits b3c96b7 and
34a49b9 with ``tests/faults/gate_damping_removed.patch`` applied, built with
``make netlists layout`` and run with ``signoff sim signoff/splitter.toml kick``.
With the taps, the kick bench reads ring_ratio 0.403, 0.574, 0.364, 0.361 and
0.221 at tt, ss_cold, ss_hot, ff_cold and ff_hot against the row's 0.01, so
the row ring_ratio fails under the fault at every corner. The faults check of
``signoff run`` has not been run on the new drawing. The earlier drawing read 0.0071 at
ss_cold, where capacitance only reads 0.66, because its wiring damped the loop
that the fault undamps.

The next table sets capacitance only (c) beside wire resistance (rc) at tt
and ff_hot for the earlier drawing (commit 85dfa60).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, c
     - tt, rc
     - ff_hot, c
     - ff_hot, rc
   * - idd_ma (mA)
     - 6.6235
     - 6.6443
     - 7.9707
     - 8.0207
   * - gm_a_low_ms (mS)
     - 29.864
     - 29.976
     - 28.921
     - 29.115
   * - gm_b_low_ms (mS)
     - 29.864
     - 29.976
     - 28.921
     - 29.115
   * - gm_a_high_ms (mS)
     - 27.823
     - 27.579
     - 26.559
     - 26.366
   * - gm_b_high_ms (mS)
     - 27.823
     - 27.579
     - 26.559
     - 26.366
   * - ratio_db (dB)
     - 3.5e−06
     - 3.6e−06
     - 7.9e−06
     - 8.2e−06
   * - ratio_deg (deg)
     - 1.0e−05
     - 9.8e−06
     - 3.1e−05
     - 2.9e−05
   * - rout_min_ohm (Ω)
     - 14.856
     - 19.89
     - 21.062
     - 25.546
   * - ring_ratio
     - 0.00092298
     - 0.00088053
     - 0.001051
     - 0.0010002
   * - first_dev_pct (%)
     - 0.36239
     - 1.3255
     - 2.6969
     - 4.2154
   * - second_dev_pct (%)
     - 1.7727
     - 1.7441
     - 3.4774
     - 3.6647
   * - settle_ns (ns)
     - 178.11
     - 157.95
     - 157.63
     - 132.18
   * - bias_ma (mA)
     - 1.7572
     - 1.7162
     - 2.0942
     - 2.0521

On capacitance only (runs of commit 76eff20 at every corner) every figure
but two stays within 0.2 % of the schematic. ring_ratio reads about 5 % lower,
and bias_gen's settling is up to 7 % slower (ss_hot). Wire resistance
accounted for the rest of the earlier drawing's changes against the
schematic. In a plain operating point of that drawing alone at tt, gl read
1.3 mV higher with wire resistance, and the vss net spread over 2.2 mV along
the rails and straps. The loss of high-frequency
transconductance and the rise of rout_min_ohm came from the resistance that
the wiring added between the MIM squares and the cascode gates. With the taps
(commit b3c96b7) gm_a_high_ms reads 27.879 mS at tt and 26.697 mS at ff_hot
and rout_min_ohm 14.98 and 21.149 Ω, within 0.6 % and 0.9 % of capacitance
only. The wiring between RREF and MB's sources reads about 30 Ω in the
extraction, in series with RREF.

Gain cell benches on the extracted cells
----------------------------------------

The gain and kick benches bias the extracted gain cell from the supply filter
and the drain terminations. The table gives their figures with both cells
extracted as configured (``signoff sim signoff/splitter.toml gain kick`` at
each corner on commit d7772aa) and, in parentheses, the change against the
same runs on commit 91dba71, where both cells were schematics. ratio_db and
ratio_deg read about 1e-13 on the schematics. The wire resistance of the
extracted drain terminations, which Magic does not cut into exact mirror
images, raises them to the values shown.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - idd_ma (mA)
     - 6.6905 (−0.02 %)
     - 6.0279 (−0.01 %)
     - 8.0195 (−0.03 %)
     - 6.2662 (−0.01 %)
     - 8.0851 (−0.04 %)
   * - gm_a_low_ms (mS)
     - 30.26 (−0.03 %)
     - 30.45 (−0.03 %)
     - 27.013 (−0.08 %)
     - 32.088 (−0.02 %)
     - 29.43 (−0.07 %)
   * - gm_b_low_ms (mS)
     - 30.261 (−0.03 %)
     - 30.45 (−0.03 %)
     - 27.013 (−0.08 %)
     - 32.088 (−0.02 %)
     - 29.43 (−0.07 %)
   * - gm_a_high_ms (mS)
     - 28.199 (−0.02 %)
     - 28.372 (−0.02 %)
     - 25.164 (−0.08 %)
     - 29.382 (−0.02 %)
     - 27.01 (−0.09 %)
   * - gm_b_high_ms (mS)
     - 28.199 (−0.02 %)
     - 28.372 (−0.02 %)
     - 25.164 (−0.08 %)
     - 29.382 (−0.02 %)
     - 27.01 (−0.09 %)
   * - ratio_db (dB)
     - 3.6e-06
     - 2.8e-06
     - 8.0e-06
     - 2.9e-06
     - 8.3e-06
   * - ratio_deg (deg)
     - 1.1e-05
     - 9.8e-06
     - 2.4e-05
     - 1.0e-05
     - 3.4e-05
   * - rout_min_ohm (Ω)
     - 14.926 (+0.73 %)
     - 10.916 (+0.73 %)
     - 16.616 (+1.36 %)
     - 15.261 (+0.59 %)
     - 21.336 (+1.52 %)
   * - ring_ratio
     - 0.00098539 (+0.00 %)
     - 0.00098453 (+0.01 %)
     - 0.0015453 (+0.01 %)
     - 0.00085937 (+0.00 %)
     - 0.0011457 (+0.01 %)

Only rout_min_ohm moves by more than 0.1 %. It rises by 0.6 to 1.5 % at every
corner, and only when the drain terminations are extracted with wire
resistance. With both cells on capacitance only (commit d7772aa, tt and
ff_hot) every figure held within 0.01 % of the schematics except ring_ratio
at tt, which read 0.00097687 (−0.86 %). At tt this figure lands on either
about 0.000977 or about 0.000985 as small changes of the supply's extraction
move it, and the seven-column supply gave the same pair. With both cells on
wire resistance the gain bench's figures at tt and ff_hot followed the table
within 0.12 %, and the kick bench did not run (see supply above).

Area and extraction of the cells
--------------------------------

Every cell of the core but the core itself is now laid out, and
``signoff run signoff/splitter.toml`` on commit 6529191 passes drc, lvs and
pex for all five. The areas below are the LVS figures of that run. The core
places three gain cells, one drain termination cell holding both RD, and one
each of the others. The padding capacitors of the line taps (sizing section
padding) and the core's routing and supply mesh belong to the core's own
layout and are not counted.

.. list-table::
   :header-rows: 1

   * - Cell
     - Box (µm)
     - Area (µm²)
     - In the core
     - MIM share
   * - gain_cell
     - 39.27 × 37.38
     - 1,468
     - 3 × 1,468 = 4,403
     - 40 %
   * - gate_term
     - 48.29 × 181.31
     - 8,756
     - 8,756
     - 76 %
   * - drain_term
     - 24.06 × 8.74
     - 210
     - 210
     - none
   * - bias_gen
     - 262.05 × 96.23
     - 25,216
     - 25,216
     - 64 %
   * - supply
     - 248.30 × 408.88
     - 101,526
     - 101,526
     - 84 %
   * - Sum
     -
     -
     - 140,111
     - 78 %

The architecture expects the core at 0.13 to 0.15 mm² without spirals, with
spacing and routing (architecture, Area). The cells alone already take
0.140 mm², so the assembled core will land at or above the top of that range.
The capacitor squares take 78 % of the sum, and the supply's bypass alone
84,943 µm². The estimate counted 106,000 µm² of MIM for 159 pF, and the cells
hold 109,600 µm².

Magic's extraction time for one cell on one core, from the pex logs of the
trials described in each cell's section:

.. list-table::
   :header-rows: 1

   * - Cell
     - "c"
     - "rc"
     - Configured
   * - gate_term
     - 0.82 s
     - 1.29 s
     - "rc"
   * - drain_term
     - 0.68 s
     - 0.85 s
     - "rc"
   * - bias_gen
     - 3.2 s
     - 15.5 s
     - "rc"
   * - supply
     - 1.3 s
     - 2.1 s
     - "c", because the kick bench stops with "Timestep too small" on its
       "rc" extraction

gain_cell stays on "c", as before; it was not tried with "rc" in this step.
With "rc" on bias_gen, the first drawing's wiring put 8 to 21 Ω between each
bias port and its capacitor squares (the resistor mesh of the extraction on
commit 6529191). For vc2 that resistance lay inside the loop of Lg, the M4
gate and the M3 drain and damped it, so the fault gate_damping_removed read
ring_ratio at most 0.0071 and was not caught. The taps of the present drawing
bring it under 0.07 Ω, and the fault reads 0.22 to 0.57 again (section Bias
generator cell).
