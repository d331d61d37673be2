* gm/ID table check: the model's own saturation voltage at the bias point
.lib cornerMOSlv.lib mos_tt
.temp 27
vg g 0 dc VGS
vd d 0 dc VDS
xm d g 0 0 DEVICE w=16u l=0.13u ng=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let vdsat = abs(@n.xm.nDEVICE[vdss])
wrdata vdsat.txt vdsat
.endc
.end
