.. Written by kunline.datasheet (`make datasheet`). Edit the generator, not this file.

==================
Splitter datasheet
==================

This datasheet was made by CACE 2.13.0, which ran the testbench templates in ``cace/`` on the splitter schematic.

The splitter takes one 1 to 8 GHz input and delivers two matched, isolated and amplified copies of it. One artificial gate line feeds two drain lines through three cascode gain cells in IHP SG13G2 1.2 V CMOS, and a constant-gm bias generator and a power-down pin (PD) complete the block. The figures below are for the schematic with lumped spiral models. The core is not laid out yet, so no extracted netlist has been characterized.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - in
     - inout
     - RF input, 50 ohm, AC-coupled by the bench (100 pF)
   * - out_a
     - inout
     - RF output A, 50 ohm, AC-coupled by the bench (100 pF)
   * - out_b
     - inout
     - RF output B, 50 ohm, AC-coupled by the bench (100 pF)
   * - VDD
     - inout
     - 1.2 V supply
   * - VSS
     - inout
     - ground
   * - PD
     - in
     - power-down, asserted high; low enables the splitter

Specification
=============

Run: results by CACE 2.13.0, ngspice-45, 2026-12-20 22:52 UTC, commit f73a22a with uncommitted changes, corners tt, ss_cold, ss_hot, ff_cold, ff_hot. The imbalance rows hold 40 mismatch samples at each corner, with seeds 1 to 40.

Min, typical and max are taken over the corners. Typical is the tt result, and for the imbalance rows it is the median of the tt samples, whose min and max run over every sample at every corner. The margin is the distance of the worst value inside the limit, so a negative margin is a miss. Stretch rows are printed but do not gate the design.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - Limit min
     - Limit max
     - Min
     - Typical
     - Max
     - Margin
     - Status
   * - s21
     - dB
     - 3
     - 
     - 6.5
     - 7.18
     - 7.28
     - 3.5
     - met
   * - s31
     - dB
     - 3
     - 
     - 6.5
     - 7.18
     - 7.28
     - 3.5
     - met
   * - s11
     - dB
     - 
     - -10
     - -18.1
     - -17.7
     - -13.3
     - 3.25
     - met
   * - s22
     - dB
     - 
     - -10
     - -21.9
     - -21.5
     - -21.1
     - 11.1
     - met
   * - s33
     - dB
     - 
     - -10
     - -21.9
     - -21.5
     - -21.1
     - 11.1
     - met
   * - s23
     - dB
     - 
     - -20
     - -36.7
     - -35.9
     - -34.7
     - 14.7
     - met
   * - magnitude imbalance
     - dB
     - 
     - 0.5
     - 0.00392
     - 0.045
     - 0.212
     - 0.288
     - met
   * - phase imbalance
     - deg
     - 
     - 5
     - 0.0121
     - 0.132
     - 0.52
     - 4.48
     - met
   * - supply current
     - mA
     - 
     - 40
     - 20.3
     - 23
     - 28.7
     - 11.3
     - met
   * - group delay ripple (stretch)
     - ps
     - 
     - 20
     - 18.6
     - 27.8
     - 33.3
     - -13.3
     - missed at ff_hot
   * - noise figure (stretch)
     - dB
     - 
     - 7
     - 4.59
     - 5.47
     - 6.65
     - 0.354
     - met
   * - input p1db (stretch)
     - dBm
     - -10
     - 
     - 
     - 
     - 
     - 
     - not run: its CACE parameter input_p1db is marked skip, because the p1db testbench is not written yet
   * - wake time (stretch)
     - ns
     - 
     - 20
     - 251
     - 266
     - 277
     - -257
     - missed at ss_hot

Corners
=======

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
   * - tt
     - tt
     - 1.2
     - 27
   * - ss_cold
     - ss
     - 1.2
     - -40
   * - ss_hot
     - ss
     - 1.2
     - 125
   * - ff_cold
     - ff
     - 1.2
     - -40
   * - ff_hot
     - ff
     - 1.2
     - 125

S-parameters
============

.. figure:: datasheet_sparams.png
   :width: 100 %

   S-parameters of the sp testbench from 1 to 8 GHz on the 50 MHz grid, every corner. Run: sp bench by CACE 2.13.0, ngspice-45, 2026-12-20 22:52 UTC, commit f73a22a with uncommitted changes, corners tt, ss_cold, ss_hot, ff_cold, ff_hot. Dashed lines are the limits.

The tt three-port is written as ``build/datasheet/splitter_tt.s3p`` (Touchstone, 50 ohm).

Mismatch
========

.. figure:: datasheet_imbalance.png
   :width: 100 %

   Largest magnitude and phase imbalance from 1 to 8 GHz in each mismatch sample. Run: sp bench by CACE 2.13.0, ngspice-45, 2026-12-20 22:52 UTC, commit f73a22a with uncommitted changes, corners tt, ss_cold, ss_hot, ff_cold, ff_hot. The imbalance rows hold 40 mismatch samples at each corner, with seeds 1 to 40. Dashed lines are the limits.

Noise
=====

.. figure:: datasheet_noise.png
   :width: 80 %

   Noise figure of the worse output against a 290 K source. Run: noise bench by CACE 2.13.0, ngspice-45, 2026-12-20 22:52 UTC, commit f73a22a with uncommitted changes, corners tt, ss_cold, ss_hot, ff_cold, ff_hot.

Extracted netlist
=================

This section will hold the same table for the netlist that signoff extracts from the core layout (``cace --source rcx``). The core has no layout yet.
