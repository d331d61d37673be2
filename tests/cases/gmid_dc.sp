* gm/ID table check: drain current of one device around the bias point
.lib cornerMOSlv.lib mos_tt
.temp 27
* A sweep starts each point from its neighbour and stops within reltol, about 0.1 % in id.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
vg g 0 dc VGS
vd d 0 dc VDS
xm d g 0 0 DEVICE w=16u l=0.13u ng=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vg GATE_SWEEP
wrdata gate.txt i(vd)
dc vd DRAIN_SWEEP
wrdata drain.txt i(vd)
.endc
.end
