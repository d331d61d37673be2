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
the lumped models (series L and R with Q = 10 at 5 GHz) outside the cell. The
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

The values in ``design/sizing.json`` are taken from the budgets of the
architecture notes until the sizer exists and writes that file. Every transistor is 64 µm wide in 16
fingers of 4 µm at 0.13 µm, which gives about 19 mS at 2.2 mA. R1 is about
120 Ω, so the first stage sits near 0.94 V and gm1·R1 is about 2.3. The
coupling capacitors are 23 µm square (about 0.8 pF), the bias resistors about
5 kΩ and the damping resistors about 100 Ω. The bench uses Ld1 = 2 nH,
Lg = 0.3 nH and Ld2 = 0.3 nH.

Lg was first set to 0.8 nH. At ss_cold the extracted cell then showed a
negative real part of its output impedance from about 4.5 to 10 GHz, down to
−8.8 Ω. With 0.5 nH the lowest value was 0.1 Ω and with 0.3 nH it was
11 Ω, so 0.3 nH was kept. Ld1 was raised from 1.2 to 2 nH, which added about
3 mS at 8 GHz at every corner. These scans ran on the extracted netlist that
``signoff`` wrote, with only the bench spirals changed.

Layout
======

.. image:: gain_cell_layout.png
   :width: 90 %

``layout/gain_cell.py`` draws the cell with the kit's PCells (nmos, rppd, cmim)
and mirrors every A-side shape about the gate-line axis (x = 0) to make the B
side. The first stage (M1 below M2, R1 above) sits on the axis. Each cascode
is stacked with the lower device's Metal2 drain plate reaching up to the upper
device's source bar. The coupling capacitors sit above the devices, and their
top plates meet on TopMetal1 over the axis, where a via stack brings up the M2
drain. A substrate tie runs along the bottom edge, within 12 µm of every NMOS.
The cell is 51.2 µm by 43.2 µm (2210 µm² by the sign-off's LVS figure).
``make pictures`` writes the image above from the built GDS with
``layout/render.py``.

The mirror symmetry is checked by ``kunline/mirror.py``, which compares every
mask layer of the flattened cell with its mirror image and pairs each label with
its a/b twin. Pin and text purposes and the kit's annotation layer are left out,
because the nmos PCell marks pins on some strips only.

Extraction
==========

Magic extracts every finger as its own instance. The extracted netlist of
gain_cell holds 96 sg13_lv_nmos instances, 16 for each of the six devices,
each 4 µm wide, together with 134 wiring capacitors (122 fF in all). The
schematic holds one instance with ng = 16 for each device. The kit draws the
channel-length error once for each instance, so a Monte Carlo of the extracted
netlist averages that error over 16 fingers, while a schematic Monte Carlo draws
it once for the whole device and is pessimistic. Wire resistance is not
extracted, because the cell uses the default parasitics "c".

Testbenches
===========

Both testbenches are drawn in xschem (``xschem/tb_gain.sch``,
``xschem/tb_kick.sch``) and run by ``signoff`` on the extracted cell at every
corner. The bias is ideal. The gate-line tap and vb3 come from diode-connected
replicas of M1 and M3 fed by 2.5 mA each, and vc1 and vc2 are held at 1.1 V.
Each drain tap is loaded by 25 Ω to 0.85 V, which stands for a doubly
terminated 50 Ω line. The replica currents are constant over corners, so the
hot corners lose gm that a constant-gm reference would restore.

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
       1 mA, 10 ps pulse into both M4 gates, over the largest deviation in the
       first 0.5 ns

Results
=======

These figures come from ``.ci/run`` on a clean clone of commit 3913bb7
(``signoff run signoff/splitter.toml``, extracted gain_cell).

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
     - 6.65
     - 6.33
     - 6.55
     - 6.84
     - 7.20
     - at most 7.5 (stretch)
   * - gm at 1 GHz (mS)
     - 34.0
     - 36.0
     - 24.7
     - 40.9
     - 29.4
     - at least 30 (stretch)
   * - gm at 8 GHz (mS)
     - 24.7
     - 26.3
     - 17.8
     - 29.2
     - 20.9
     - at least 27 (stretch)
   * - lowest real part of Zout (Ω)
     - 25.8
     - 11.3
     - 25.1
     - 25.1
     - 34.0
     - at least 0 (stretch)
   * - ring_ratio
     - 5.4e-12
     - 5.6e-12
     - 5.7e-12
     - 5.6e-12
     - 6.0e-12
     - at most 0.01 (binding)

A and B agree to within 3e-11 dB and 6e-11° at every corner, as the mirrored
layout should give without mismatch. The transconductance rows are missed at
ss_hot and ff_hot at 1 GHz and at every corner but ff_cold at 8 GHz. They are
stretch rows of the hand-set cell and are listed in ``signoff/pending`` for the
sizer.

Hand calculation
================

At low frequency the tap-to-output transconductance is about gm1·R1·gm3, less
the coupling divider Cc/(Cc + Cin3) (about 0.88 with 0.8 pF against 0.11 pF)
and the current gain of the two cascodes (about 0.95 each).
``tests/test_gain_hand.py`` runs the schematic cell at tt in plain ngspice and
reads:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - gm1 (operating point)
     - 19.16 mS
   * - R1 (drop over current)
     - 119.8 Ω
   * - gm3 (operating point)
     - 19.10 mS
   * - gm1·R1·gm3
     - 43.8 mS
   * - with divider and cascodes (×0.79)
     - 34.6 mS
   * - simulated at 1 GHz
     - 33.1 mS

The simulated value is 0.75 of gm1·R1·gm3 and lies 4 % below the fuller
estimate. The test requires the ratio to lie between 0.65 and 0.95, so a factor
of two in any term fails it.

Stability
=========

The kick bench holds the binding row ring_ratio at every corner, because no
small-signal figure can see the loop formed by Lg, the M4 gate and the M3
drain. The fault ``gate_damping_removed`` (``tests/faults``) makes RG about
20 Ω and Lg 3 nH in a copy of the project, and ``signoff`` then reads a ring
ratio of 0.0078 to 0.066 at the five corners, above 0.01 at four of them.
The layout script stops with an error when a device does not fit its slot, so
a sizing too large for the floor plan cannot reach the benches as overlapping
shapes. Note that rout_min_ohm and
ring_ratio measure different things. In an earlier scan with RG near 20 Ω and Lg 0.8 nH the
output impedance went negative (−96 Ω at ss_cold) while the kick still decayed.

Known hazards
=============

- The kit's PyCell library writes a preprocessed copy of each module under a
  fixed name in the temporary folder and deletes it after loading, so two
  KLayout runs that start together can delete each other's copy and stop with
  a FileNotFoundError. The Makefile therefore gives every KLayout call the
  temporary folder ``build/tmp`` of the tree being built, and
  ``tests/test_parallel_layout.py`` starts four layout builds at once against a
  shared folder in which every such file name is blocked.
