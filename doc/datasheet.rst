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

Run: results by CACE 2.13.0, ngspice-45, 2026-12-21 20:53 UTC, commit 8f83519, corners tt, ss_cold, ss_hot, ff_cold, ff_hot. The imbalance rows hold 40 mismatch samples at each corner, with seeds 1 to 40.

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
     - 6.13
     - 7.1
     - 7.3
     - 3.13
     - met
   * - s31
     - dB
     - 3
     - 
     - 6.13
     - 7.1
     - 7.3
     - 3.13
     - met
   * - s11
     - dB
     - 
     - -10
     - -18.6
     - -17.7
     - -13.1
     - 3.14
     - met
   * - s22
     - dB
     - 
     - -10
     - -21.4
     - -21.1
     - -20.7
     - 10.7
     - met
   * - s33
     - dB
     - 
     - -10
     - -21.4
     - -21.1
     - -20.7
     - 10.7
     - met
   * - s23
     - dB
     - 
     - -20
     - -35.5
     - -34.2
     - -33
     - 13
     - met
   * - magnitude imbalance
     - dB
     - 
     - 0.5
     - 0.00421
     - 0.0402
     - 0.221
     - 0.279
     - met
   * - phase imbalance
     - deg
     - 
     - 5
     - 0.00758
     - 0.163
     - 0.623
     - 4.38
     - met
   * - supply current
     - mA
     - 
     - 40
     - 19.7
     - 22.4
     - 27.8
     - 12.2
     - met
   * - group delay ripple (stretch)
     - ps
     - 
     - 20
     - 19.8
     - 31.4
     - 38.6
     - -18.6
     - missed at ff_hot
   * - noise figure (stretch)
     - dB
     - 
     - 7
     - 4.61
     - 5.51
     - 6.81
     - 0.187
     - met
   * - input p1db (stretch)
     - dBm
     - -10
     - 
     - -14.6
     - -13.7
     - -12.6
     - -4.57
     - missed at ss_cold
   * - wake time (stretch)
     - ns
     - 
     - 20
     - 162
     - 174
     - 200
     - -180
     - missed at ss_hot

The wake time is read with the input behind the fixture's 100 pF block and the outputs DC-coupled through 50 ohm to their enabled levels. With 100 pF blocks on the outputs too, each block recharges through Rd and 50 ohm with a time constant of about 10 ns while it carries half of its line's current, which alone holds the supply current off its final value for about 33 ns. That floor belongs to the fixture, not to the splitter.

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

   S-parameters of the sp testbench from 1 to 8 GHz on the 50 MHz grid, every corner. Run: sp bench by CACE 2.13.0, ngspice-45, 2026-12-21 20:53 UTC, commit 8f83519, corners tt, ss_cold, ss_hot, ff_cold, ff_hot. Dashed lines are the limits.

``make datasheet`` also writes the tt three-port as ``build/datasheet/splitter_tt.s3p`` (Touchstone, 50 ohm), from plain AC runs of the sp testbench.

Mismatch
========

.. figure:: datasheet_imbalance.png
   :width: 100 %

   Largest magnitude and phase imbalance from 1 to 8 GHz in each mismatch sample. Run: sp bench by CACE 2.13.0, ngspice-45, 2026-12-21 20:53 UTC, commit 8f83519, corners tt, ss_cold, ss_hot, ff_cold, ff_hot. The imbalance rows hold 40 mismatch samples at each corner, with seeds 1 to 40. Dashed lines are the limits.

Noise
=====

.. figure:: datasheet_noise.png
   :width: 80 %

   Noise figure of the worse output against a 290 K source. Run: noise bench by CACE 2.13.0, ngspice-45, 2026-12-21 20:53 UTC, commit 8f83519, corners tt, ss_cold, ss_hot, ff_cold, ff_hot.

Extracted netlist
=================

This section will hold the same table for the netlist that signoff extracts from the core layout (``cace --source rcx``). The core has no layout yet.
