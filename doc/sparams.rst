=============================
S-parameters from AC analyses
=============================

The splitter's S-parameters are worked out a second time, without ngspice's
``.sp`` analysis, from plain AC port voltages and currents. ``kunline.sparams``
takes the sp testbench as built (``build/bench/sp.sp``) and writes its AC form.
The circuit and the fixture stay as they are, with the 100 pF DC blocks and the
supply needle, but each port source loses its ``portnum`` and becomes a plain
source behind an ordinary 50 ohm resistor. The control block is replaced by one
AC run per port on the bench's own grid (141 points from 1 to 8 GHz). Each run
drives its port with ac 1 and the other sources with ac 0, and writes every
port voltage and source current with ``wrdata``.

At each port we form the power waves from the port voltage V and the current I
into the network::

   a = (V + Z0 I) / (2 sqrt(Z0))
   b = (V - Z0 I) / (2 sqrt(Z0))

One run gives one column of the wave matrices A and B, and S = B A^-1. The
result is returned as a scikit-rf network with Z0 = 50 ohm at every port.

Running it
==========

``make build/datasheet/splitter_tt.s3p`` runs the AC form at tt with the same
model, temperature and supply lines that signoff puts ahead of a bench, and
writes a Touchstone file in Hz and real-imaginary form at full precision. The
run folder next to it (``build/datasheet/splitter_tt.ac``) keeps the deck, the
ngspice log and the three port files.

This is the only Touchstone file of the project. ``make datasheet`` depends on
it, so the datasheet names a file from plain AC runs, not from the ``.sp``
data that it plots.

Checks on the input
===================

The reader never returns a network from output that it cannot account for. We
stop with an error in these cases:

- the bench has no single control block, no single ``sp lin`` sweep, or port
  numbers that do not run from 1 without a gap
- a port source carries anything beyond ``dc``, ``ac``, ``portnum`` and ``z0``,
  or does not return to ground
- ngspice exits with an error or writes an error line to its log
- a port file is missing, empty, lacks a port's voltage or current, has a line
  with the wrong column count or a number that does not parse or is not finite,
  or holds more or fewer points than the grid
- the incident wave at any port differs from the drive by more than 1e-6 of its
  value. A 1 V source behind 50 ohm launches exactly 1/(2 sqrt(50)) at its own
  port and nothing at the others, so this catches swapped runs or columns.

Comparing two networks
======================

Two networks on one grid agree when every entry lies within 0.05 dB and
0.5 degree of the other, or when the magnitude of their complex difference
\|ΔS\| stays under 1e-5. The floor is there because a matched or isolated
entry near 1e-9 is a few lost digits, and its dB difference means nothing
(without the floor a matched and isolated 3-port read 445 dB apart on S33,
Design review of the architecture, Review of the sized schematic, finding 18). At
−40 dB the floor is 0.009 dB and 0.06 degree, so it only decides entries
below about −55 dB. An entry that is zero or not finite on either side fails
unless both sides lie within the floor of each other, and a non-finite entry
always fails.

Results
=======

The runs below come from ``tests/test_sparams.py`` with ngspice-45 on one
thread. The splitter row was run at commit 9796a53 on the sizing of 22 and 15
fingers, and the two rows without the kit at commit ac0ad5a.

.. list-table::
   :header-rows: 1

   * - Run
     - Compared with
     - Largest difference
     - Limit
   * - ``test_star_against_its_formula``: resistive star, arms of 10, 20 and
       30 ohm, 1 pF from the centre to ground, no kit
     - closed form of the star
     - 3.3e-9 on the complex entries
     - 1e-6
   * - ``test_splitter_tt_against_sp``: splitter schematic at tt, all nine
       entries on the 141-point grid
     - ngspice ``.sp`` of the same bench
     - \|ΔS\| 8.7e-8 (S21, 5.9 GHz), so no entry reaches the floor
     - 0.05 dB and 0.5 degree, or \|ΔS\| under 1e-5
   * - ``test_matched_three_port_agrees``: 50 ohm shunts at the three
       ports, 0.08 S sources from port 1 into ports 2 and 3, 25 GΩ between
       ports 2 and 3, no kit
     - closed form in scikit-rf (S21 = S31 = 2, S11, S22 and S23 near 1e-9,
       S12 and S13 exactly 0)
     - \|ΔS\| 1.0e-9 (S22, 5.9 GHz)
     - 0.05 dB and 0.5 degree, or \|ΔS\| under 1e-5

The splitter agrees to about 3e-8 of \|S21\|, close to the nine digits that
``wrdata`` writes. Before the floor was added, the same comparison on the
previous sizing (26 and 17 fingers) read at most 5.9e-6 dB and 6.3e-5 degree,
both at S11 near 8 GHz, where the input match dipped to −57 dB and the
reflected wave is the small difference of V and Z0·I, so about three of those
digits were lost. Both paths solve the same
ngspice AC matrix, so the comparison proves the port model and the wave
arithmetic of ``.sp``, not the device models.

Limitations
===========

- The schematic is symmetric at tt, so S21 equals S31 and a swap of ports 2 and
  3 would pass the splitter comparison. The star has unequal arms and catches
  such a swap.
- Only the tt schematic is compared. The extracted core does not exist yet.
