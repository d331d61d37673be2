v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -400 0 -360 {}
N 0 -300 0 -260 {}
N -60 -260 0 -260 {}
N -60 -200 0 -200 {}
N 0 -200 0 -40 {}
N 0 -40 0 70 {}
N 0 130 0 210 {}
N -100 100 -40 100 {}
N -120 240 -40 240 {}
N 0 100 30 100 {}
N 0 240 30 240 {}
N 30 240 30 300 {}
N 0 300 30 300 {}
N 0 270 0 300 {}
N 0 300 0 320 {}
N -260 -40 0 -40 {}
N -260 20 -260 140 {}
N -260 140 -260 240 {}
N -500 240 -260 240 {}
N -260 140 -180 140 {}
N -180 60 -180 80 {}
N -540 130 -540 210 {}
N -570 240 -540 240 {}
N -570 240 -570 300 {}
N -570 300 -540 300 {}
N -540 270 -540 300 {}
N -540 300 -540 320 {}
N -570 100 -540 100 {}
N -540 -160 -540 70 {}
N -440 60 -440 100 {}
N -500 100 -440 100 {}
N -440 -100 -440 0 {}
N 0 -40 260 -40 {}
N 260 20 260 140 {}
N 260 140 260 240 {}
N 260 240 500 240 {}
N 180 140 260 140 {}
N 180 60 180 80 {}
N 540 130 540 210 {}
N 540 240 570 240 {}
N 570 240 570 300 {}
N 540 300 570 300 {}
N 540 270 540 300 {}
N 540 300 540 320 {}
N 540 100 570 100 {}
N 540 -160 540 70 {}
N 440 60 440 100 {}
N 440 100 500 100 {}
N 440 -100 440 0 {}
C {iopin.sym} 0 -400 0 0 {name=p0 lab=vdd1}
C {iopin.sym} -700 480 0 0 {name=p1 lab=vss}
C {ipin.sym} -120 240 0 0 {name=p2 lab=g}
C {ipin.sym} -700 360 0 0 {name=p3 lab=vc1}
C {ipin.sym} -700 400 0 0 {name=p4 lab=vb3}
C {iopin.sym} -60 -260 0 1 {name=p6 lab=ld1_1}
C {iopin.sym} -60 -200 0 1 {name=p7 lab=ld1_2}
C {iopin.sym} -440 -100 0 1 {name=p8 lab=lg_a}
C {iopin.sym} 440 -100 0 0 {name=p9 lab=lg_b}
C {iopin.sym} -540 -160 0 1 {name=p10 lab=ld2_a}
C {iopin.sym} 540 -160 0 0 {name=p11 lab=ld2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 240 0 0 {name=M1 w=\{gain_cell.m1_w\} l=\{gain_cell.m1_l\} ng=\{gain_cell.m1_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 100 0 0 {name=M2 w=\{gain_cell.m2_w\} l=\{gain_cell.m2_l\} ng=\{gain_cell.m2_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -330 0 0 {name=R1 w=\{gain_cell.r1_w\} l=\{gain_cell.r1_l\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -260 -10 0 0 {name=CA model=cap_cmim w=\{gain_cell.cc_w\} l=\{gain_cell.cc_l\} m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 260 -10 0 0 {name=CB model=cap_cmim w=\{gain_cell.cc_w\} l=\{gain_cell.cc_l\} m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -180 110 0 0 {name=RBA w=\{gain_cell.rb_w\} l=\{gain_cell.rb_l\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 180 110 0 0 {name=RBB w=\{gain_cell.rb_w\} l=\{gain_cell.rb_l\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 240 0 1 {name=M3A w=\{gain_cell.m3_w\} l=\{gain_cell.m3_l\} ng=\{gain_cell.m3_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=M3B w=\{gain_cell.m3_w\} l=\{gain_cell.m3_l\} ng=\{gain_cell.m3_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 100 0 1 {name=M4A w=\{gain_cell.m4_w\} l=\{gain_cell.m4_l\} ng=\{gain_cell.m4_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M4B w=\{gain_cell.m4_w\} l=\{gain_cell.m4_l\} ng=\{gain_cell.m4_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -440 30 0 0 {name=RGA w=\{gain_cell.rg_w\} l=\{gain_cell.rg_l\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 30 0 0 {name=RGB w=\{gain_cell.rg_w\} l=\{gain_cell.rg_l\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 0 170 3 0 {name=l25 sig_type=std_logic lab=s1}
C {lab_pin.sym} -100 100 0 0 {name=l26 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 30 100 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 320 3 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} -380 240 0 0 {name=l29 sig_type=std_logic lab=ga}
C {lab_pin.sym} -180 60 1 0 {name=l30 sig_type=std_logic lab=vb3}
C {lab_wire.sym} -540 170 3 0 {name=l31 sig_type=std_logic lab=sa}
C {lab_pin.sym} -540 320 3 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -570 100 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_wire.sym} -470 100 0 0 {name=l34 sig_type=std_logic lab=m4a}
C {lab_wire.sym} 380 240 0 0 {name=l35 sig_type=std_logic lab=gb}
C {lab_pin.sym} 180 60 1 0 {name=l36 sig_type=std_logic lab=vb3}
C {lab_wire.sym} 540 170 3 0 {name=l37 sig_type=std_logic lab=sb}
C {lab_pin.sym} 540 320 3 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 100 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_wire.sym} 470 100 0 0 {name=l40 sig_type=std_logic lab=m4b}
