* ideal LC ladder, image impedance and cutoff against the line equations
.param lsec=LSEC csec=CSEC rterm=RTERM

.subckt section a b
l1 a m {lsec/2}
c1 m 0 {csec}
l2 m b {lsec/2}
.ends
.subckt five a b
x1 a 1 section
x2 1 2 section
x3 2 3 section
x4 3 4 section
x5 4 b section
.ends
.subckt twenty a b
x1 a 1 five
x2 1 2 five
x3 2 3 five
x4 3 b five
.ends

* IMAGE IMPEDANCE
* A 1 A source reads the input impedance of 40 sections with the far end open,
* then shorted. Their geometric mean is the image impedance, so the termination
* never has to assume Z0.
iopen 0 open ac 1
xopen1 open mid_open twenty
xopen2 mid_open end_open twenty
rleak end_open 0 1e12  $ DC path for the operating point
ishort 0 short ac 1
xshort1 short mid_short twenty
xshort2 mid_short 0 twenty

* TRANSMISSION
* 20 sections between two rterm resistors, driven with 2 V so v(out) reads S21.
vin drive 0 ac 2
rsource drive in {rterm}
xline1 in out twenty
rload out 0 {rterm}

.control
set num_threads=1
ac lin 1 100meg 100meg
let z0 = sqrt(real(v(open) * v(short)))
echo "z0_ohm = $&z0"
ac dec 4000 1g 300g
* The last fall through -3 dB is taken, because the image mismatch near fc dips the
* passband ripple below -3 dB, while 20 sections put the last full transmission at
* sin(19pi/40) fc, 0.3 % under fc, after which the line falls away within 1 %.
meas ac fall_3db when vdb(out)=-3 fall=last
echo "cutoff_hz = $&fall_3db"
.endc
.end
