* gm/ID table check: one device as a two-port, S-parameters over frequency
.lib cornerMOSlv.lib mos_tt
.temp 27
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
vg g 0 dc VGS portnum 1 z0 50
vd d 0 dc VDS portnum 2 z0 50
xm d g 0 0 DEVICE w=16u l=0.13u ng=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
sp lin 8 0.25G 2G
wrdata twoport.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
