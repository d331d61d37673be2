=============================
Line equations and gm/ID data
=============================

The sizer predicts the splitter from two things: the equations of the
artificial lines and the small-signal data of the kit's devices at every
corner. Both are in the package, and design note Sizer describes how the sizer
uses them.

Line equations
==============

``kunline/lines.py`` holds the constant-k section equations in SI units.

.. list-table::
   :header-rows: 1

   * - Function
     - Result
   * - characteristic_impedance(L, C)
     - Z0 = √(L/C)
   * - cutoff_frequency(L, C)
     - fc = 1/(π√(LC)) in Hz, from ωc = 2/√(LC)
   * - image_impedance(L, C, f)
     - Z0·√(1 − (f/fc)²), an error at and above fc
   * - termination_corner(R, C)
     - 1/(πRC) in Hz, from ωL = 2/(RC)
   * - gate_attenuation, drain_attenuation
     - attenuation per section in nepers, from cosh γ = 1 + ZY/2 with the
       lossy shunt arm (Ri and Cgs, or rds and Cds) and optional padding
   * - beyer_parameters
     - Beyer a and b
   * - optimum_sections(αg·lg, αd·ld)
     - N_opt, with its limit 1/α where the two losses are equal

The thesis Wideband Splitter Amplifier Design (Chapter 3.1) prints the cutoff
as 2√LC, while its own example follows 2/√(LC). ``kunline line`` reproduces
that example: 0.65 nH with 140 fF gives Z0 = 68.14 Ω and fc = 33.37 GHz, and
45 Ω with 11.4 pF gives a termination corner of 0.620 GHz.

``tests/test_lines.py`` holds the equations against ngspice on ideal LC ladders
(``tests/cases/ladder.sp``) for five L and C pairs between 0.2 and 2 nH and 50
and 500 fF. Z0 is read as √(Zopen·Zshort) of a 40-section ladder at low
frequency, and the cutoff as the last −3 dB crossing of \|S21\| through 20
matched sections. The worst errors were −0.005 % on Z0 and −0.28 % on the
cutoff, against the 10 % that the test allows. The cutoff error is the ladder's
own, because its last passband peak sits at sin(19π/40)·fc.

gm/ID tables
============

``make tables`` (``kunline/tables.py``) sweeps sg13_lv_nmos and sg13_lv_pmos
at the five MOS corners and the specification's temperatures (tt, sf and fs at
27 °C, ss and ff at −40 and 125 °C). Each of the 42 ngspice runs covers one
device, corner and length (0.13, 0.26 and 0.5 µm) over VGS from 0 to 1.2 V
in 25 mV steps and VDS from 0.1 to 1.2 V in 0.1 V steps, with magnitudes for
the PMOS. The device is 16 µm wide in 4 fingers of 4 µm, the finger width of
the gain cell. Current, gm, gds and the model's own saturation voltage (vdss)
come from the operating point, and Cgs, Cgd, Cds and Ri from Y-parameters at
1 GHz, because the PSP operating-point capacitances leave out overlap and
fringe. The sizer measures the headroom of every stack against vdss, because
2/(gm/ID) overstates the saturation voltage of these short devices at high
current. At tt, VGS = VDS = 0.6 V and
0.13 µm the table reads a Cgs of 0.856 fF/µm and a Cgg of 21.03 fF for the
16 µm device, where an ngspice operating point of the same device gives
6.02 fF. The tables were first swept with 1 µm fingers. At equal current those
gave 5 to 6 % less gm per stage than the 4 µm fingers of the cell, and the
sizer's cell model read 11 to 15 % low against the gain bench, so the sweep now
uses the cell's fingers. The tables are committed in ``data/gmid``, one CSV file
for each device, corner and temperature, each naming its generator.

``kunline/devices.py`` looks a device up by gm/ID, VDS and length and returns
the current density, gm, gds, fT and the capacitances and gate resistance per
µm. It interpolates within the table and refuses anything outside it.

.. image:: gmid.png
   :width: 80 %

The figure is drawn by ``make tables`` from the same data, at 0.13 µm and
\|VDS\| = 0.6 V.

``tests/test_devices.py`` holds the table at one bias point for each device
against a separate two-port simulation swept from 0.25 to 2 GHz
(``tests/cases/gmid_twoport.sp``) and against a finite difference of the drain
current (``tests/cases/gmid_dc.sp``) and holds them within 5 %. In the run of
the committed tables they agreed within 0.28 % on Cgd, 0.06 % on Cgs and
0.01 % on Ri, the current, gm and gds. The table's vdss is held against an
operating point of the same device (``tests/cases/gmid_vdsat.sp``), with which it
agreed to the printed digits. It also regenerates a slice of the NMOS tt table
and compares it with the committed file, so a stale table fails.

Note that Ri comes from the model's intrinsic term alone, because the kit's
transistors run with rfmode 0, in which the gate sheet and contact resistances
are zero. It reads about 100 Ω·µm for the NMOS at 0.13 µm. A drawn gate has more,
so a gate-line loss predicted from it is optimistic.
