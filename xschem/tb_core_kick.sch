v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -140 -320 -140 {}
N -300 -100 -320 -100 {}
N -300 -60 -320 -60 {}
N -300 20 -320 20 {}
N -300 60 -320 60 {}
N -300 100 -320 100 {}
N -300 140 -320 140 {}
N 300 -140 320 -140 {}
N 300 -100 320 -100 {}
N 300 -60 320 -60 {}
N 300 -20 320 -20 {}
N 300 20 320 20 {}
N 300 60 320 60 {}
N 300 100 320 100 {}
N 300 140 320 140 {}
N -300 -20 -320 -20 {}
N -220 -200 -220 -220 {}
N -180 -200 -180 -220 {}
N -140 -200 -140 -220 {}
N -100 200 -100 220 {}
N -100 -200 -100 -220 {}
N -60 200 -60 220 {}
N -60 -200 -60 -220 {}
N -20 -200 -20 -220 {}
N 20 -200 20 -220 {}
N -20 200 -20 220 {}
N 60 -200 60 -220 {}
N 20 200 20 220 {}
N 100 -200 100 -220 {}
N 140 -200 140 -220 {}
N 180 -200 180 -220 {}
N 60 200 60 220 {}
N 220 -200 220 -220 {}
N 100 200 100 220 {}
N -700 370 -700 350 {}
N -700 430 -700 450 {}
N -700 510 -700 530 {}
N -540 370 -540 350 {}
N -540 430 -540 450 {}
N -540 510 -540 530 {}
N -380 370 -380 350 {}
N -380 430 -380 450 {}
N -380 510 -380 530 {}
N -220 370 -220 350 {}
N -220 430 -220 450 {}
N -220 510 -220 530 {}
N -700 730 -700 710 {}
N -700 790 -700 810 {}
N -700 870 -700 890 {}
N -540 730 -540 710 {}
N -540 790 -540 810 {}
N -540 870 -540 890 {}
N -380 730 -380 710 {}
N -380 790 -380 810 {}
N -380 870 -380 890 {}
N -220 730 -220 710 {}
N -220 790 -220 810 {}
N -220 870 -220 890 {}
N -60 730 -60 710 {}
N -60 790 -60 810 {}
N -60 870 -60 890 {}
N 100 730 100 710 {}
N 100 790 100 810 {}
N 100 870 100 890 {}
N 260 730 260 710 {}
N 260 790 260 810 {}
N 260 870 260 890 {}
N 420 730 420 710 {}
N 420 790 420 810 {}
N 420 870 420 890 {}
N -700 1090 -700 1070 {}
N -700 1150 -700 1170 {}
N -700 1230 -700 1250 {}
N -540 1090 -540 1070 {}
N -540 1150 -540 1170 {}
N -540 1230 -540 1250 {}
N -380 1090 -380 1070 {}
N -380 1150 -380 1170 {}
N -380 1230 -380 1250 {}
N -220 1090 -220 1070 {}
N -220 1150 -220 1170 {}
N -220 1230 -220 1250 {}
N -60 1090 -60 1070 {}
N -60 1150 -60 1170 {}
N -60 1230 -60 1250 {}
N 100 1090 100 1070 {}
N 100 1150 100 1170 {}
N 100 1230 100 1250 {}
N 260 1090 260 1070 {}
N 260 1150 260 1170 {}
N 260 1230 260 1250 {}
N 420 1090 420 1070 {}
N 420 1150 420 1170 {}
N 420 1230 420 1250 {}
N 580 1090 580 1070 {}
N 580 1150 580 1170 {}
N 580 1230 580 1250 {}
N 740 1090 740 1070 {}
N 740 1150 740 1170 {}
N 740 1230 740 1250 {}
N 900 1090 900 1070 {}
N 900 1150 900 1170 {}
N 900 1230 900 1250 {}
N 1060 1090 1060 1070 {}
N 1060 1150 1060 1170 {}
N 1060 1230 1060 1250 {}
N 1220 1090 1220 1070 {}
N 1220 1150 1220 1170 {}
N 1220 1230 1220 1250 {}
N 1380 1090 1380 1070 {}
N 1380 1150 1380 1170 {}
N 1380 1230 1380 1250 {}
N 1540 1090 1540 1070 {}
N 1540 1150 1540 1170 {}
N 1540 1230 1540 1250 {}
N -750 1570 -750 1550 {}
N -750 1630 -750 1650 {}
N -550 1570 -550 1550 {}
N -550 1630 -550 1650 {}
N -350 1570 -350 1550 {}
N -350 1630 -350 1650 {}
N -200 1570 -200 1550 {}
N -200 1630 -200 1650 {}
N -200 1710 -200 1730 {}
N -50 1570 -50 1550 {}
N 200 1570 200 1550 {}
N 500 1570 500 1550 {}
N 800 1570 800 1550 {}
N 1100 1570 1100 1550 {}
N 1400 1570 1400 1550 {}
N 1700 1570 1700 1550 {}
C {lab_pin.sym} -320 -140 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} -320 -100 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -320 -60 0 0 {name=l3 sig_type=std_logic lab=PD}
C {lab_pin.sym} -320 20 0 0 {name=l4 sig_type=std_logic lab=g1}
C {lab_pin.sym} -320 60 0 0 {name=l5 sig_type=std_logic lab=g2}
C {lab_pin.sym} -320 100 0 0 {name=l6 sig_type=std_logic lab=g3}
C {lab_pin.sym} -320 140 0 0 {name=l7 sig_type=std_logic lab=gt}
C {lab_pin.sym} 320 -140 2 0 {name=l8 sig_type=std_logic lab=a1}
C {lab_pin.sym} 320 -100 2 0 {name=l9 sig_type=std_logic lab=a2}
C {lab_pin.sym} 320 -60 2 0 {name=l10 sig_type=std_logic lab=a3}
C {lab_pin.sym} 320 -20 2 0 {name=l11 sig_type=std_logic lab=at}
C {lab_pin.sym} 320 20 2 0 {name=l12 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 60 2 0 {name=l13 sig_type=std_logic lab=b2}
C {lab_pin.sym} 320 100 2 0 {name=l14 sig_type=std_logic lab=b3}
C {lab_pin.sym} 320 140 2 0 {name=l15 sig_type=std_logic lab=bt}
C {lab_pin.sym} -320 -20 0 0 {name=l16 sig_type=std_logic lab=vc2}
C {lab_pin.sym} -220 -220 1 0 {name=l17 sig_type=std_logic lab=ld1_1}
C {lab_pin.sym} -180 -220 1 0 {name=l18 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} -140 -220 1 0 {name=l19 sig_type=std_logic lab=lg_a_1}
C {lab_pin.sym} -100 220 3 0 {name=l20 sig_type=std_logic lab=lg_b_1}
C {lab_pin.sym} -100 -220 1 0 {name=l21 sig_type=std_logic lab=ld2_a_1}
C {lab_pin.sym} -60 220 3 0 {name=l22 sig_type=std_logic lab=ld2_b_1}
C {lab_pin.sym} -60 -220 1 0 {name=l23 sig_type=std_logic lab=ld1_2}
C {lab_pin.sym} -20 -220 1 0 {name=l24 sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 20 -220 1 0 {name=l25 sig_type=std_logic lab=lg_a_2}
C {lab_pin.sym} -20 220 3 0 {name=l26 sig_type=std_logic lab=lg_b_2}
C {lab_pin.sym} 60 -220 1 0 {name=l27 sig_type=std_logic lab=ld2_a_2}
C {lab_pin.sym} 20 220 3 0 {name=l28 sig_type=std_logic lab=ld2_b_2}
C {lab_pin.sym} 100 -220 1 0 {name=l29 sig_type=std_logic lab=ld1_3}
C {lab_pin.sym} 140 -220 1 0 {name=l30 sig_type=std_logic lab=r1_3}
C {lab_pin.sym} 180 -220 1 0 {name=l31 sig_type=std_logic lab=lg_a_3}
C {lab_pin.sym} 60 220 3 0 {name=l32 sig_type=std_logic lab=lg_b_3}
C {lab_pin.sym} 220 -220 1 0 {name=l33 sig_type=std_logic lab=ld2_a_3}
C {lab_pin.sym} 100 220 3 0 {name=l34 sig_type=std_logic lab=ld2_b_3}
C {splitter_core.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -700 350 1 0 {name=l35 sig_type=std_logic lab=in}
C {ind.sym} -700 400 0 0 {name=Lgate_in value=\{\{spirals.l_gate\}/2\} m=1}
C {res.sym} -700 480 0 0 {name=Rgate_in value=\{\{spirals.l_gate_r\}/2\} m=1}
C {lab_pin.sym} -700 530 3 0 {name=l36 sig_type=std_logic lab=g1}
C {lab_pin.sym} -540 350 1 0 {name=l37 sig_type=std_logic lab=g1}
C {ind.sym} -540 400 0 0 {name=Lgate_12 value=\{spirals.l_gate\} m=1}
C {res.sym} -540 480 0 0 {name=Rgate_12 value=\{spirals.l_gate_r\} m=1}
C {lab_pin.sym} -540 530 3 0 {name=l38 sig_type=std_logic lab=g2}
C {lab_pin.sym} -380 350 1 0 {name=l39 sig_type=std_logic lab=g2}
C {ind.sym} -380 400 0 0 {name=Lgate_23 value=\{spirals.l_gate\} m=1}
C {res.sym} -380 480 0 0 {name=Rgate_23 value=\{spirals.l_gate_r\} m=1}
C {lab_pin.sym} -380 530 3 0 {name=l40 sig_type=std_logic lab=g3}
C {lab_pin.sym} -220 350 1 0 {name=l41 sig_type=std_logic lab=g3}
C {ind.sym} -220 400 0 0 {name=Lgate_end value=\{\{spirals.l_gate\}/2\} m=1}
C {res.sym} -220 480 0 0 {name=Rgate_end value=\{\{spirals.l_gate_r\}/2\} m=1}
C {lab_pin.sym} -220 530 3 0 {name=l42 sig_type=std_logic lab=gt}
C {lab_pin.sym} -700 710 1 0 {name=l43 sig_type=std_logic lab=at}
C {ind.sym} -700 760 0 0 {name=Ldrain_a_end value=\{\{spirals.l_drain\}/2\} m=1}
C {res.sym} -700 840 0 0 {name=Rdrain_a_end value=\{\{spirals.l_drain_r\}/2\} m=1}
C {lab_pin.sym} -700 890 3 0 {name=l44 sig_type=std_logic lab=a1}
C {lab_pin.sym} -540 710 1 0 {name=l45 sig_type=std_logic lab=a1}
C {ind.sym} -540 760 0 0 {name=Ldrain_a12 value=\{spirals.l_drain\} m=1}
C {res.sym} -540 840 0 0 {name=Rdrain_a12 value=\{spirals.l_drain_r\} m=1}
C {lab_pin.sym} -540 890 3 0 {name=l46 sig_type=std_logic lab=a2}
C {lab_pin.sym} -380 710 1 0 {name=l47 sig_type=std_logic lab=a2}
C {ind.sym} -380 760 0 0 {name=Ldrain_a23 value=\{spirals.l_drain\} m=1}
C {res.sym} -380 840 0 0 {name=Rdrain_a23 value=\{spirals.l_drain_r\} m=1}
C {lab_pin.sym} -380 890 3 0 {name=l48 sig_type=std_logic lab=a3}
C {lab_pin.sym} -220 710 1 0 {name=l49 sig_type=std_logic lab=a3}
C {ind.sym} -220 760 0 0 {name=Ldrain_a_out value=\{\{spirals.l_drain\}/2\} m=1}
C {res.sym} -220 840 0 0 {name=Rdrain_a_out value=\{\{spirals.l_drain_r\}/2\} m=1}
C {lab_pin.sym} -220 890 3 0 {name=l50 sig_type=std_logic lab=out_a}
C {lab_pin.sym} -60 710 1 0 {name=l51 sig_type=std_logic lab=bt}
C {ind.sym} -60 760 0 0 {name=Ldrain_b_end value=\{\{spirals.l_drain\}/2\} m=1}
C {res.sym} -60 840 0 0 {name=Rdrain_b_end value=\{\{spirals.l_drain_r\}/2\} m=1}
C {lab_pin.sym} -60 890 3 0 {name=l52 sig_type=std_logic lab=b1}
C {lab_pin.sym} 100 710 1 0 {name=l53 sig_type=std_logic lab=b1}
C {ind.sym} 100 760 0 0 {name=Ldrain_b12 value=\{spirals.l_drain\} m=1}
C {res.sym} 100 840 0 0 {name=Rdrain_b12 value=\{spirals.l_drain_r\} m=1}
C {lab_pin.sym} 100 890 3 0 {name=l54 sig_type=std_logic lab=b2}
C {lab_pin.sym} 260 710 1 0 {name=l55 sig_type=std_logic lab=b2}
C {ind.sym} 260 760 0 0 {name=Ldrain_b23 value=\{spirals.l_drain\} m=1}
C {res.sym} 260 840 0 0 {name=Rdrain_b23 value=\{spirals.l_drain_r\} m=1}
C {lab_pin.sym} 260 890 3 0 {name=l56 sig_type=std_logic lab=b3}
C {lab_pin.sym} 420 710 1 0 {name=l57 sig_type=std_logic lab=b3}
C {ind.sym} 420 760 0 0 {name=Ldrain_b_out value=\{\{spirals.l_drain\}/2\} m=1}
C {res.sym} 420 840 0 0 {name=Rdrain_b_out value=\{\{spirals.l_drain_r\}/2\} m=1}
C {lab_pin.sym} 420 890 3 0 {name=l58 sig_type=std_logic lab=out_b}
C {lab_pin.sym} -700 1070 1 0 {name=l59 sig_type=std_logic lab=r1_1}
C {ind.sym} -700 1120 0 0 {name=Lld1_1 value=\{spirals.ld1\} m=1}
C {res.sym} -700 1200 0 0 {name=Rld1_1 value=\{spirals.ld1_r\} m=1}
C {lab_pin.sym} -700 1250 3 0 {name=l60 sig_type=std_logic lab=ld1_1}
C {lab_pin.sym} -540 1070 1 0 {name=l61 sig_type=std_logic lab=vc2}
C {ind.sym} -540 1120 0 0 {name=Llg_a1 value=\{spirals.lg\} m=1}
C {res.sym} -540 1200 0 0 {name=Rlg_a1 value=\{spirals.lg_r\} m=1}
C {lab_pin.sym} -540 1250 3 0 {name=l62 sig_type=std_logic lab=lg_a_1}
C {lab_pin.sym} -380 1070 1 0 {name=l63 sig_type=std_logic lab=vc2}
C {ind.sym} -380 1120 0 0 {name=Llg_b1 value=\{spirals.lg\} m=1}
C {res.sym} -380 1200 0 0 {name=Rlg_b1 value=\{spirals.lg_r\} m=1}
C {lab_pin.sym} -380 1250 3 0 {name=l64 sig_type=std_logic lab=lg_b_1}
C {lab_pin.sym} -220 1070 1 0 {name=l65 sig_type=std_logic lab=ld2_a_1}
C {ind.sym} -220 1120 0 0 {name=Lld2_a1 value=\{spirals.ld2\} m=1}
C {res.sym} -220 1200 0 0 {name=Rld2_a1 value=\{spirals.ld2_r\} m=1}
C {lab_pin.sym} -220 1250 3 0 {name=l66 sig_type=std_logic lab=a1}
C {lab_pin.sym} -60 1070 1 0 {name=l67 sig_type=std_logic lab=ld2_b_1}
C {ind.sym} -60 1120 0 0 {name=Lld2_b1 value=\{spirals.ld2\} m=1}
C {res.sym} -60 1200 0 0 {name=Rld2_b1 value=\{spirals.ld2_r\} m=1}
C {lab_pin.sym} -60 1250 3 0 {name=l68 sig_type=std_logic lab=b1}
C {lab_pin.sym} 100 1070 1 0 {name=l69 sig_type=std_logic lab=r1_2}
C {ind.sym} 100 1120 0 0 {name=Lld1_2 value=\{spirals.ld1\} m=1}
C {res.sym} 100 1200 0 0 {name=Rld1_2 value=\{spirals.ld1_r\} m=1}
C {lab_pin.sym} 100 1250 3 0 {name=l70 sig_type=std_logic lab=ld1_2}
C {lab_pin.sym} 260 1070 1 0 {name=l71 sig_type=std_logic lab=vc2}
C {ind.sym} 260 1120 0 0 {name=Llg_a2 value=\{spirals.lg\} m=1}
C {res.sym} 260 1200 0 0 {name=Rlg_a2 value=\{spirals.lg_r\} m=1}
C {lab_pin.sym} 260 1250 3 0 {name=l72 sig_type=std_logic lab=lg_a_2}
C {lab_pin.sym} 420 1070 1 0 {name=l73 sig_type=std_logic lab=vc2}
C {ind.sym} 420 1120 0 0 {name=Llg_b2 value=\{spirals.lg\} m=1}
C {res.sym} 420 1200 0 0 {name=Rlg_b2 value=\{spirals.lg_r\} m=1}
C {lab_pin.sym} 420 1250 3 0 {name=l74 sig_type=std_logic lab=lg_b_2}
C {lab_pin.sym} 580 1070 1 0 {name=l75 sig_type=std_logic lab=ld2_a_2}
C {ind.sym} 580 1120 0 0 {name=Lld2_a2 value=\{spirals.ld2\} m=1}
C {res.sym} 580 1200 0 0 {name=Rld2_a2 value=\{spirals.ld2_r\} m=1}
C {lab_pin.sym} 580 1250 3 0 {name=l76 sig_type=std_logic lab=a2}
C {lab_pin.sym} 740 1070 1 0 {name=l77 sig_type=std_logic lab=ld2_b_2}
C {ind.sym} 740 1120 0 0 {name=Lld2_b2 value=\{spirals.ld2\} m=1}
C {res.sym} 740 1200 0 0 {name=Rld2_b2 value=\{spirals.ld2_r\} m=1}
C {lab_pin.sym} 740 1250 3 0 {name=l78 sig_type=std_logic lab=b2}
C {lab_pin.sym} 900 1070 1 0 {name=l79 sig_type=std_logic lab=r1_3}
C {ind.sym} 900 1120 0 0 {name=Lld1_3 value=\{spirals.ld1\} m=1}
C {res.sym} 900 1200 0 0 {name=Rld1_3 value=\{spirals.ld1_r\} m=1}
C {lab_pin.sym} 900 1250 3 0 {name=l80 sig_type=std_logic lab=ld1_3}
C {lab_pin.sym} 1060 1070 1 0 {name=l81 sig_type=std_logic lab=vc2}
C {ind.sym} 1060 1120 0 0 {name=Llg_a3 value=\{spirals.lg\} m=1}
C {res.sym} 1060 1200 0 0 {name=Rlg_a3 value=\{spirals.lg_r\} m=1}
C {lab_pin.sym} 1060 1250 3 0 {name=l82 sig_type=std_logic lab=lg_a_3}
C {lab_pin.sym} 1220 1070 1 0 {name=l83 sig_type=std_logic lab=vc2}
C {ind.sym} 1220 1120 0 0 {name=Llg_b3 value=\{spirals.lg\} m=1}
C {res.sym} 1220 1200 0 0 {name=Rlg_b3 value=\{spirals.lg_r\} m=1}
C {lab_pin.sym} 1220 1250 3 0 {name=l84 sig_type=std_logic lab=lg_b_3}
C {lab_pin.sym} 1380 1070 1 0 {name=l85 sig_type=std_logic lab=ld2_a_3}
C {ind.sym} 1380 1120 0 0 {name=Lld2_a3 value=\{spirals.ld2\} m=1}
C {res.sym} 1380 1200 0 0 {name=Rld2_a3 value=\{spirals.ld2_r\} m=1}
C {lab_pin.sym} 1380 1250 3 0 {name=l86 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1540 1070 1 0 {name=l87 sig_type=std_logic lab=ld2_b_3}
C {ind.sym} 1540 1120 0 0 {name=Lld2_b3 value=\{spirals.ld2\} m=1}
C {res.sym} 1540 1200 0 0 {name=Rld2_b3 value=\{spirals.ld2_r\} m=1}
C {lab_pin.sym} 1540 1250 3 0 {name=l88 sig_type=std_logic lab=b3}
C {lab_pin.sym} -750 1550 1 0 {name=l89 sig_type=std_logic lab=in}
C {capa.sym} -750 1600 0 0 {name=Cblock1 value=100p m=1}
C {lab_wire.sym} -750 1640 3 0 {name=lp1 sig_type=std_logic lab=p1}
C {res.sym} -750 1680 0 0 {name=Rport1 value=50 m=1}
C {gnd.sym} -750 1710 0 0 {name=l90 lab=GND}
C {lab_pin.sym} -550 1550 1 0 {name=l91 sig_type=std_logic lab=out_a}
C {capa.sym} -550 1600 0 0 {name=Cblock2 value=100p m=1}
C {lab_wire.sym} -550 1640 3 0 {name=lp2 sig_type=std_logic lab=p2}
C {res.sym} -550 1680 0 0 {name=Rport2 value=50 m=1}
C {gnd.sym} -550 1710 0 0 {name=l92 lab=GND}
C {lab_pin.sym} -350 1550 1 0 {name=l93 sig_type=std_logic lab=out_b}
C {capa.sym} -350 1600 0 0 {name=Cblock3 value=100p m=1}
C {lab_wire.sym} -350 1640 3 0 {name=lp3 sig_type=std_logic lab=p3}
C {res.sym} -350 1680 0 0 {name=Rport3 value=50 m=1}
C {gnd.sym} -350 1710 0 0 {name=l94 lab=GND}
C {lab_pin.sym} -200 1550 1 0 {name=l95 sig_type=std_logic lab=VDD}
C {res.sym} -200 1600 0 0 {name=Rneedle value=0.1 m=1}
C {ind.sym} -200 1680 0 0 {name=Lneedle value=1n m=1}
C {vsource.sym} -200 1760 0 0 {name=Vvdd value=\{vdd\}}
C {gnd.sym} -200 1790 0 0 {name=l96 lab=GND}
C {lab_pin.sym} -50 1550 1 0 {name=l97 sig_type=std_logic lab=PD}
C {vsource.sym} -50 1600 0 0 {name=Vpd value=0}
C {gnd.sym} -50 1630 0 0 {name=l98 lab=GND}
C {lab_pin.sym} 200 1550 1 0 {name=l99 sig_type=std_logic lab=lg_a_1}
C {isource.sym} 200 1600 2 0 {name=Ikick1 value="pulse(0 1m 100p 1p 1p 9p 10n)"}
C {gnd.sym} 200 1630 0 0 {name=l100 lab=GND}
C {lab_pin.sym} 500 1550 1 0 {name=l101 sig_type=std_logic lab=lg_b_1}
C {isource.sym} 500 1600 2 0 {name=Ikick2 value="pulse(0 1m 100p 1p 1p 9p 10n)"}
C {gnd.sym} 500 1630 0 0 {name=l102 lab=GND}
C {lab_pin.sym} 800 1550 1 0 {name=l103 sig_type=std_logic lab=lg_a_2}
C {isource.sym} 800 1600 2 0 {name=Ikick3 value="pulse(0 1m 100p 1p 1p 9p 10n)"}
C {gnd.sym} 800 1630 0 0 {name=l104 lab=GND}
C {lab_pin.sym} 1100 1550 1 0 {name=l105 sig_type=std_logic lab=lg_b_2}
C {isource.sym} 1100 1600 2 0 {name=Ikick4 value="pulse(0 1m 100p 1p 1p 9p 10n)"}
C {gnd.sym} 1100 1630 0 0 {name=l106 lab=GND}
C {lab_pin.sym} 1400 1550 1 0 {name=l107 sig_type=std_logic lab=lg_a_3}
C {isource.sym} 1400 1600 2 0 {name=Ikick5 value="pulse(0 1m 100p 1p 1p 9p 10n)"}
C {gnd.sym} 1400 1630 0 0 {name=l108 lab=GND}
C {lab_pin.sym} 1700 1550 1 0 {name=l109 sig_type=std_logic lab=lg_b_3}
C {isource.sym} 1700 1600 2 0 {name=Ikick6 value="pulse(0 1m 100p 1p 1p 9p 10n)"}
C {gnd.sym} 1700 1630 0 0 {name=l110 lab=GND}
C {code_shown.sym} 1800 -300 0 0 {name=control only_toplevel=false value="* Starting levels for the first Newton step, which can otherwise run away and make the rppd model warn about vmax.
.nodeset v(xdut.gl)=\{bias.v_gate_line\} v(xdut.vb3)=\{bias.v_b3\} v(xdut.vc1)=\{bias.v_cascode1\} v(vc2)=\{bias.v_cascode2\} v(xdut.vdd1)=\{bias.v_filtered\} v(xdut.en)=\{bias.vdd\}
.nodeset v(g1)=\{bias.v_gate_line\} v(g2)=\{bias.v_gate_line\} v(g3)=\{bias.v_gate_line\} v(gt)=\{bias.v_gate_line\}
.nodeset v(a1)=\{bias.v_drain_line\} v(a2)=\{bias.v_drain_line\} v(a3)=\{bias.v_drain_line\} v(at)=\{bias.v_drain_line\}
.nodeset v(b1)=\{bias.v_drain_line\} v(b2)=\{bias.v_drain_line\} v(b3)=\{bias.v_drain_line\} v(bt)=\{bias.v_drain_line\}
.control
set num_threads=1

* KICK
tran 1p 2.6n 0 1p
linearize v(lg_a_1) v(lg_b_1) v(lg_a_2) v(lg_b_2) v(lg_a_3) v(lg_b_3)

* RINGING OVER FIRST PEAK
* linearize leaves one point per picosecond, so index 100 is the kick, 100 to 600 holds its first peak
* and 2100 to 2600 the ringing 2 ns later. Half the peak-to-peak swing is taken as the ringing, so a
* slow settling tail does not count.
let ring_ratio = 0
foreach pin lg_a_1 lg_b_1 lg_a_2 lg_b_2 lg_a_3 lg_b_3
  let kick = v($pin) - v($pin)[0]
  let ratio = (vecmax(kick[2100,2600]) - vecmin(kick[2100,2600]))/2/vecmax(abs(kick[100,600]))
  if ratio > ring_ratio
    let ring_ratio = ratio
  end
end
print ring_ratio
.endc"}
