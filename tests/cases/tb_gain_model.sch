v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain bench with ideal bias: tests/test_model_bench.py trims its replica currents onto the model's operating point} -600 -700 0 0 0.4 0.4 {}
N -120 -170 -120 -140 {}
N 0 140 0 170 {}
N -80 140 -80 170 {}
N 120 -170 120 -140 {}
N 60 140 60 170 {}
N -60 -170 -60 -140 {}
N 60 -170 60 -140 {}
N -210 60 -180 60 {}
N 180 60 210 60 {}
N -210 -60 -180 -60 {}
N 180 -60 210 -60 {}
N -360 -560 -360 -540 {}
N -360 -480 -360 -460 {}
N -360 -400 -360 -380 {}
N -180 -560 -180 -540 {}
N -180 -480 -180 -460 {}
N -180 -400 -180 -380 {}
N 0 -560 0 -540 {}
N 0 -480 0 -460 {}
N 0 -400 0 -380 {}
N 180 -560 180 -540 {}
N 180 -480 180 -460 {}
N 180 -400 180 -380 {}
N 360 -560 360 -540 {}
N 360 -480 360 -460 {}
N 360 -400 360 -380 {}
N -600 -160 -600 -140 {}
N -600 -80 -600 -60 {}
N -460 -160 -460 -140 {}
N 600 -160 600 -140 {}
N 600 -80 600 -60 {}
N 460 -160 460 -140 {}
N -600 260 -600 280 {}
N -600 340 -600 360 {}
N -400 260 -400 280 {}
N -400 340 -400 370 {}
N -400 370 -400 390 {}
N -400 370 -300 370 {}
N -300 290 -300 310 {}
N -400 450 -400 480 {}
N -400 420 -370 420 {}
N -370 420 -370 510 {}
N -370 510 -370 570 {}
N -400 510 -370 510 {}
N -400 540 -400 570 {}
N -400 570 -370 570 {}
N -460 420 -440 420 {}
N -460 510 -440 510 {}
N -100 260 -100 370 {}
N -100 370 -100 390 {}
N -100 370 0 370 {}
N 0 290 0 310 {}
N -100 450 -100 480 {}
N -100 420 -70 420 {}
N -70 420 -70 510 {}
N -70 510 -70 570 {}
N -100 510 -70 510 {}
N -100 540 -100 570 {}
N -100 570 -70 570 {}
N -160 420 -140 420 {}
N -160 510 -140 510 {}
N 200 260 200 280 {}
N 320 260 320 280 {}
N 440 260 440 280 {}
N 560 260 560 280 {}
C {gain_cell.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -170 1 0 {name=l1 sig_type=std_logic lab=vdd1}
C {gnd.sym} 0 170 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -80 170 3 0 {name=l3 sig_type=std_logic lab=g}
C {lab_pin.sym} 120 -170 1 0 {name=l4 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 60 170 3 0 {name=l5 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -60 -170 1 0 {name=l7 sig_type=std_logic lab=ld1_1}
C {lab_pin.sym} 60 -170 1 0 {name=l8 sig_type=std_logic lab=ld1_2}
C {lab_pin.sym} -210 60 0 0 {name=l9 sig_type=std_logic lab=lg_a}
C {lab_pin.sym} 210 60 2 0 {name=l10 sig_type=std_logic lab=lg_b}
C {lab_pin.sym} -210 -60 0 0 {name=l11 sig_type=std_logic lab=ld2_a}
C {lab_pin.sym} 210 -60 2 0 {name=l12 sig_type=std_logic lab=ld2_b}
C {lab_pin.sym} -360 -560 1 0 {name=l13 sig_type=std_logic lab=vc2}
C {ind.sym} -360 -510 0 0 {name=Llg_a value=\{spirals.lg\} m=1}
C {res.sym} -360 -430 0 0 {name=Rlg_a value=\{spirals.lg_r\} m=1}
C {lab_pin.sym} -360 -380 3 0 {name=l16 sig_type=std_logic lab=lg_a}
C {lab_pin.sym} -180 -560 1 0 {name=l17 sig_type=std_logic lab=ld2_a}
C {ind.sym} -180 -510 0 0 {name=Lld2_a value=\{spirals.ld2\} m=1}
C {res.sym} -180 -430 0 0 {name=Rld2_a value=\{spirals.ld2_r\} m=1}
C {lab_pin.sym} -180 -380 3 0 {name=l20 sig_type=std_logic lab=da}
C {lab_pin.sym} 0 -560 1 0 {name=l21 sig_type=std_logic lab=ld1_1}
C {ind.sym} 0 -510 0 0 {name=Lld1 value=\{spirals.ld1\} m=1}
C {res.sym} 0 -430 0 0 {name=Rld1 value=\{spirals.ld1_r\} m=1}
C {lab_pin.sym} 0 -380 3 0 {name=l24 sig_type=std_logic lab=ld1_2}
C {lab_pin.sym} 180 -560 1 0 {name=l25 sig_type=std_logic lab=ld2_b}
C {ind.sym} 180 -510 0 0 {name=Lld2_b value=\{spirals.ld2\} m=1}
C {res.sym} 180 -430 0 0 {name=Rld2_b value=\{spirals.ld2_r\} m=1}
C {lab_pin.sym} 180 -380 3 0 {name=l28 sig_type=std_logic lab=db}
C {lab_pin.sym} 360 -560 1 0 {name=l29 sig_type=std_logic lab=vc2}
C {ind.sym} 360 -510 0 0 {name=Llg_b value=\{spirals.lg\} m=1}
C {res.sym} 360 -430 0 0 {name=Rlg_b value=\{spirals.lg_r\} m=1}
C {lab_pin.sym} 360 -380 3 0 {name=l32 sig_type=std_logic lab=lg_b}
C {lab_pin.sym} -600 -160 1 0 {name=l33 sig_type=std_logic lab=da}
C {res.sym} -600 -110 0 0 {name=Rload_a value=25 m=1}
C {vsource.sym} -600 -30 0 0 {name=Vline_a value=\{bias.v_drain_line\}}
C {gnd.sym} -600 0 0 0 {name=l36 lab=GND}
C {lab_pin.sym} -460 -160 1 0 {name=l37 sig_type=std_logic lab=da}
C {isource.sym} -460 -110 2 1 {name=Iprobe_a value="dc 0 ac 0"}
C {gnd.sym} -460 -80 0 0 {name=l39 lab=GND}
C {lab_pin.sym} 600 -160 1 0 {name=l40 sig_type=std_logic lab=db}
C {res.sym} 600 -110 0 0 {name=Rload_b value=25 m=1}
C {vsource.sym} 600 -30 0 0 {name=Vline_b value=\{bias.v_drain_line\}}
C {gnd.sym} 600 0 0 0 {name=l43 lab=GND}
C {lab_pin.sym} 460 -160 1 0 {name=l44 sig_type=std_logic lab=db}
C {isource.sym} 460 -110 2 0 {name=Iprobe_b value="dc 0 ac 0"}
C {gnd.sym} 460 -80 0 0 {name=l46 lab=GND}
C {lab_pin.sym} -600 260 1 0 {name=l47 sig_type=std_logic lab=g}
C {capa.sym} -600 310 0 0 {name=Cblock value=100p m=1}
C {vsource.sym} -600 390 0 0 {name=Vin value="dc 0 ac 1"}
C {gnd.sym} -600 420 0 0 {name=l50 lab=GND}
C {lab_pin.sym} -400 260 1 0 {name=l51 sig_type=std_logic lab=g}
C {res.sym} -400 310 0 0 {name=Rfeed value=10k m=1}
C {lab_wire.sym} -400 355 3 0 {name=l53 sig_type=std_logic lab=replica}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 420 0 0 {name=Mreplica2 w=\{gain_cell.m2_w\} l=\{gain_cell.m2_l\} ng=\{gain_cell.m2_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 420 0 0 {name=l75 sig_type=std_logic lab=vc1}
C {lab_wire.sym} -400 465 3 0 {name=l76 sig_type=std_logic lab=replica_s1}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 510 0 0 {name=Mreplica1 w=\{gain_cell.m1_w\} l=\{gain_cell.m1_l\} ng=\{gain_cell.m1_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 510 0 0 {name=l77 sig_type=std_logic lab=replica}
C {isource.sym} -300 340 0 0 {name=Ifirst value=\{bias.i_first\}}
C {lab_pin.sym} -300 290 1 0 {name=l56 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 570 0 0 {name=l57 lab=GND}
C {lab_pin.sym} -100 260 1 0 {name=l58 sig_type=std_logic lab=vb3}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 420 0 0 {name=Mreplica4 w=\{gain_cell.m4_w\} l=\{gain_cell.m4_l\} ng=\{gain_cell.m4_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 420 0 0 {name=l78 sig_type=std_logic lab=vc2}
C {lab_wire.sym} -100 465 3 0 {name=l79 sig_type=std_logic lab=replica_s3}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 510 0 0 {name=Mreplica3 w=\{gain_cell.m3_w\} l=\{gain_cell.m3_l\} ng=\{gain_cell.m3_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 510 0 0 {name=l80 sig_type=std_logic lab=vb3}
C {isource.sym} 0 340 0 0 {name=Isecond value=\{bias.i_second\}}
C {lab_pin.sym} 0 290 1 0 {name=l61 sig_type=std_logic lab=vdd}
C {gnd.sym} -100 570 0 0 {name=l62 lab=GND}
C {lab_pin.sym} 200 260 1 0 {name=l63 sig_type=std_logic lab=vdd1}
C {vsource.sym} 200 310 0 0 {name=Vvdd1 value=\{vdd\}}
C {gnd.sym} 200 340 0 0 {name=l65 lab=GND}
C {lab_pin.sym} 320 260 1 0 {name=l66 sig_type=std_logic lab=vdd}
C {vsource.sym} 320 310 0 0 {name=Vvdd value=\{vdd\}}
C {gnd.sym} 320 340 0 0 {name=l68 lab=GND}
C {lab_pin.sym} 440 260 1 0 {name=l69 sig_type=std_logic lab=vc1}
C {vsource.sym} 440 310 0 0 {name=Vvc1 value=\{bias.v_cascode1\}}
C {gnd.sym} 440 340 0 0 {name=l71 lab=GND}
C {lab_pin.sym} 560 260 1 0 {name=l72 sig_type=std_logic lab=vc2}
C {vsource.sym} 560 310 0 0 {name=Vvc2 value=\{bias.v_cascode2\}}
C {gnd.sym} 560 340 0 0 {name=l74 lab=GND}
C {code_shown.sym} 780 -480 0 0 {name=control only_toplevel=false value="* ga and gb hang on 5 kohm, so the first Newton step starts them at vb3. Otherwise it can run away and make the rppd model warn about vmax.
.nodeset v(xdut.ga)=\{bias.v_b3\} v(xdut.gb)=\{bias.v_b3\}
.control
set num_threads=1

* OPERATING POINT
op
let idd_ma = -1000*(i(vvdd1) + i(vline_a) + i(vline_b))
print idd_ma

* TRANSCONDUCTANCE TO BOTH TAPS
ac lin \{band.points\} \{band.low\} \{band.high\}
let gm_a = 1000*abs(v(da)/v(g))/25
let gm_b = 1000*abs(v(db)/v(g))/25
let gm_a_low_ms = gm_a[0]
let gm_b_low_ms = gm_b[0]
let gm_a_high_ms = gm_a[length(gm_a) - 1]
let gm_b_high_ms = gm_b[length(gm_b) - 1]
let ratio = v(da)/v(db)
let ratio_db = vecmax(abs(db(ratio)))
let ratio_deg = vecmax(abs(ph(ratio)))*180/pi
print gm_a_low_ms
print gm_b_low_ms
print gm_a_high_ms
print gm_b_high_ms
print ratio_db
print ratio_deg

* OUTPUT RESISTANCE
* A unit current goes into one tap at a time, and the 25 ohm load is taken back out of the result.
alter @vin[acmag]=0
alter @iprobe_a[acmag]=1
ac lin \{band.rout_points\} \{band.low\} \{band.rout_high\}
let rout_a = vecmin(real(1/(1/v(da) - 1/25)))
alter @iprobe_a[acmag]=0
alter @iprobe_b[acmag]=1
ac lin \{band.rout_points\} \{band.low\} \{band.rout_high\}
let rout_min_ohm = vecmin(real(1/(1/v(db) - 1/25)))
if ac2.rout_a < rout_min_ohm
  let rout_min_ohm = ac2.rout_a
end
print rout_min_ohm
.endc"}
