v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -820 -440 -820 -460 {}
N -700 -160 -700 -140 {}
N -780 -160 -780 -140 {}
N -580 -440 -580 -460 {}
N -640 -160 -640 -140 {}
N -760 -440 -760 -460 {}
N -640 -440 -640 -460 {}
N -880 -240 -900 -240 {}
N -520 -240 -500 -240 {}
N -880 -360 -900 -360 {}
N -520 -360 -500 -360 {}
N -120 -440 -120 -460 {}
N 0 -160 0 -140 {}
N -80 -160 -80 -140 {}
N 120 -440 120 -460 {}
N 60 -160 60 -140 {}
N -60 -440 -60 -460 {}
N 60 -440 60 -460 {}
N -180 -240 -200 -240 {}
N 180 -240 200 -240 {}
N -180 -360 -200 -360 {}
N 180 -360 200 -360 {}
N 580 -440 580 -460 {}
N 700 -160 700 -140 {}
N 620 -160 620 -140 {}
N 820 -440 820 -460 {}
N 760 -160 760 -140 {}
N 640 -440 640 -460 {}
N 760 -440 760 -460 {}
N 520 -240 500 -240 {}
N 880 -240 900 -240 {}
N 520 -360 500 -360 {}
N 880 -360 900 -360 {}
N -800 70 -800 50 {}
N -800 130 -800 150 {}
N -700 70 -700 50 {}
N -700 130 -700 150 {}
N -600 70 -600 50 {}
N -600 130 -600 150 {}
N -100 70 -100 50 {}
N -100 130 -100 150 {}
N 0 70 0 50 {}
N 0 130 0 150 {}
N 100 70 100 50 {}
N 100 130 100 150 {}
N 600 70 600 50 {}
N 600 130 600 150 {}
N 700 70 700 50 {}
N 700 130 700 150 {}
N 800 70 800 50 {}
N 800 130 800 150 {}
N -800 480 -820 480 {}
N -800 520 -820 520 {}
N -740 580 -740 600 {}
N -700 420 -700 400 {}
N -660 580 -640 580 {}
N -400 500 -420 500 {}
N -200 500 -180 500 {}
N -300 440 -300 420 {}
N -300 560 -300 580 {}
N 200 380 200 360 {}
N 200 620 200 640 {}
N 80 460 60 460 {}
N 80 540 60 540 {}
N 320 440 340 440 {}
N 320 480 340 480 {}
N 320 520 340 520 {}
N 320 560 340 560 {}
N 600 500 580 500 {}
N 800 500 820 500 {}
N 700 560 700 580 {}
C {iopin.sym} -1300 -700 0 1 {name=p0 lab=VDD}
C {iopin.sym} -1300 -660 0 1 {name=p1 lab=VSS}
C {ipin.sym} -1300 -620 0 0 {name=p2 lab=PD}
C {iopin.sym} -1300 -580 0 1 {name=p3 lab=g1}
C {iopin.sym} -1300 -540 0 1 {name=p4 lab=g2}
C {iopin.sym} -1300 -500 0 1 {name=p5 lab=g3}
C {iopin.sym} -1300 -460 0 1 {name=p6 lab=gt}
C {iopin.sym} -1300 -420 0 1 {name=p7 lab=a1}
C {iopin.sym} -1300 -380 0 1 {name=p8 lab=a2}
C {iopin.sym} -1300 -340 0 1 {name=p9 lab=a3}
C {iopin.sym} -1300 -300 0 1 {name=p10 lab=at}
C {iopin.sym} -1300 -260 0 1 {name=p11 lab=b1}
C {iopin.sym} -1300 -220 0 1 {name=p12 lab=b2}
C {iopin.sym} -1300 -180 0 1 {name=p13 lab=b3}
C {iopin.sym} -1300 -140 0 1 {name=p14 lab=bt}
C {iopin.sym} -1300 -100 0 1 {name=p15 lab=vc2}
C {iopin.sym} -1300 -60 0 1 {name=p16 lab=ld1_1}
C {iopin.sym} -1300 -20 0 1 {name=p17 lab=r1_1}
C {iopin.sym} -1300 20 0 1 {name=p18 lab=lg_a_1}
C {iopin.sym} -1300 60 0 1 {name=p19 lab=lg_b_1}
C {iopin.sym} -1300 100 0 1 {name=p20 lab=ld2_a_1}
C {iopin.sym} -1300 140 0 1 {name=p21 lab=ld2_b_1}
C {iopin.sym} -1300 180 0 1 {name=p22 lab=ld1_2}
C {iopin.sym} -1300 220 0 1 {name=p23 lab=r1_2}
C {iopin.sym} -1300 260 0 1 {name=p24 lab=lg_a_2}
C {iopin.sym} -1300 300 0 1 {name=p25 lab=lg_b_2}
C {iopin.sym} -1300 340 0 1 {name=p26 lab=ld2_a_2}
C {iopin.sym} -1300 380 0 1 {name=p27 lab=ld2_b_2}
C {iopin.sym} -1300 420 0 1 {name=p28 lab=ld1_3}
C {iopin.sym} -1300 460 0 1 {name=p29 lab=r1_3}
C {iopin.sym} -1300 500 0 1 {name=p30 lab=lg_a_3}
C {iopin.sym} -1300 540 0 1 {name=p31 lab=lg_b_3}
C {iopin.sym} -1300 580 0 1 {name=p32 lab=ld2_a_3}
C {iopin.sym} -1300 620 0 1 {name=p33 lab=ld2_b_3}
C {lab_pin.sym} -820 -460 1 0 {name=l1 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} -700 -140 3 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 -140 3 0 {name=l3 sig_type=std_logic lab=g1}
C {lab_pin.sym} -580 -460 1 0 {name=l4 sig_type=std_logic lab=vc1}
C {lab_pin.sym} -640 -140 3 0 {name=l5 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -760 -460 1 0 {name=l6 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} -640 -460 1 0 {name=l7 sig_type=std_logic lab=ld1_1}
C {lab_pin.sym} -900 -240 0 0 {name=l8 sig_type=std_logic lab=lg_a_1}
C {lab_pin.sym} -500 -240 2 0 {name=l9 sig_type=std_logic lab=lg_b_1}
C {lab_pin.sym} -900 -360 0 0 {name=l10 sig_type=std_logic lab=ld2_a_1}
C {lab_pin.sym} -500 -360 2 0 {name=l11 sig_type=std_logic lab=ld2_b_1}
C {gain_cell.sym} -700 -300 0 0 {name=xcell1}
C {lab_pin.sym} -120 -460 1 0 {name=l12 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 0 -140 3 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -140 3 0 {name=l14 sig_type=std_logic lab=g2}
C {lab_pin.sym} 120 -460 1 0 {name=l15 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 60 -140 3 0 {name=l16 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -60 -460 1 0 {name=l17 sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 60 -460 1 0 {name=l18 sig_type=std_logic lab=ld1_2}
C {lab_pin.sym} -200 -240 0 0 {name=l19 sig_type=std_logic lab=lg_a_2}
C {lab_pin.sym} 200 -240 2 0 {name=l20 sig_type=std_logic lab=lg_b_2}
C {lab_pin.sym} -200 -360 0 0 {name=l21 sig_type=std_logic lab=ld2_a_2}
C {lab_pin.sym} 200 -360 2 0 {name=l22 sig_type=std_logic lab=ld2_b_2}
C {gain_cell.sym} 0 -300 0 0 {name=xcell2}
C {lab_pin.sym} 580 -460 1 0 {name=l23 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 700 -140 3 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -140 3 0 {name=l25 sig_type=std_logic lab=g3}
C {lab_pin.sym} 820 -460 1 0 {name=l26 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 760 -140 3 0 {name=l27 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 640 -460 1 0 {name=l28 sig_type=std_logic lab=r1_3}
C {lab_pin.sym} 760 -460 1 0 {name=l29 sig_type=std_logic lab=ld1_3}
C {lab_pin.sym} 500 -240 0 0 {name=l30 sig_type=std_logic lab=lg_a_3}
C {lab_pin.sym} 900 -240 2 0 {name=l31 sig_type=std_logic lab=lg_b_3}
C {lab_pin.sym} 500 -360 0 0 {name=l32 sig_type=std_logic lab=ld2_a_3}
C {lab_pin.sym} 900 -360 2 0 {name=l33 sig_type=std_logic lab=ld2_b_3}
C {gain_cell.sym} 700 -300 0 0 {name=xcell3}
C {lab_pin.sym} -800 50 1 0 {name=l34 sig_type=std_logic lab=g1}
C {lab_pin.sym} -800 150 3 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -800 100 0 0 {name=CPG1 model=cap_cmim w=\{padding.gate_w\} l=\{padding.gate_l\} m=1 spiceprefix=X}
C {lab_pin.sym} -700 50 1 0 {name=l36 sig_type=std_logic lab=a1}
C {lab_pin.sym} -700 150 3 0 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -700 100 0 0 {name=CPA1 model=cap_cmim w=\{padding.drain_w\} l=\{padding.drain_l\} m=1 spiceprefix=X}
C {lab_pin.sym} -600 50 1 0 {name=l38 sig_type=std_logic lab=b1}
C {lab_pin.sym} -600 150 3 0 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -600 100 0 0 {name=CPB1 model=cap_cmim w=\{padding.drain_w\} l=\{padding.drain_l\} m=1 spiceprefix=X}
C {lab_pin.sym} -100 50 1 0 {name=l40 sig_type=std_logic lab=g2}
C {lab_pin.sym} -100 150 3 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 100 0 0 {name=CPG2 model=cap_cmim w=\{padding.gate_w\} l=\{padding.gate_l\} m=1 spiceprefix=X}
C {lab_pin.sym} 0 50 1 0 {name=l42 sig_type=std_logic lab=a2}
C {lab_pin.sym} 0 150 3 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CPA2 model=cap_cmim w=\{padding.drain_w\} l=\{padding.drain_l\} m=1 spiceprefix=X}
C {lab_pin.sym} 100 50 1 0 {name=l44 sig_type=std_logic lab=b2}
C {lab_pin.sym} 100 150 3 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=CPB2 model=cap_cmim w=\{padding.drain_w\} l=\{padding.drain_l\} m=1 spiceprefix=X}
C {lab_pin.sym} 600 50 1 0 {name=l46 sig_type=std_logic lab=g3}
C {lab_pin.sym} 600 150 3 0 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=CPG3 model=cap_cmim w=\{padding.gate_w\} l=\{padding.gate_l\} m=1 spiceprefix=X}
C {lab_pin.sym} 700 50 1 0 {name=l48 sig_type=std_logic lab=a3}
C {lab_pin.sym} 700 150 3 0 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=CPA3 model=cap_cmim w=\{padding.drain_w\} l=\{padding.drain_l\} m=1 spiceprefix=X}
C {lab_pin.sym} 800 50 1 0 {name=l50 sig_type=std_logic lab=b3}
C {lab_pin.sym} 800 150 3 0 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CPB3 model=cap_cmim w=\{padding.drain_w\} l=\{padding.drain_l\} m=1 spiceprefix=X}
C {lab_pin.sym} -820 480 0 0 {name=l52 sig_type=std_logic lab=gt}
C {lab_pin.sym} -820 520 0 0 {name=l53 sig_type=std_logic lab=gl}
C {lab_pin.sym} -740 600 3 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} -700 400 1 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -640 580 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {gate_term.sym} -700 500 0 0 {name=xgate_term}
C {lab_pin.sym} -420 500 0 0 {name=l57 sig_type=std_logic lab=at}
C {lab_pin.sym} -180 500 2 0 {name=l58 sig_type=std_logic lab=bt}
C {lab_pin.sym} -300 420 1 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 580 3 0 {name=l60 sig_type=std_logic lab=VSS}
C {drain_term.sym} -300 500 0 0 {name=xdrain_term}
C {lab_pin.sym} 200 360 1 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 640 3 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 460 0 0 {name=l63 sig_type=std_logic lab=PD}
C {lab_pin.sym} 60 540 0 0 {name=l64 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 440 2 0 {name=l65 sig_type=std_logic lab=gl}
C {lab_pin.sym} 340 480 2 0 {name=l66 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 340 520 2 0 {name=l67 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 340 560 2 0 {name=l68 sig_type=std_logic lab=vc2}
C {bias_gen.sym} 200 500 0 0 {name=xbias_gen}
C {lab_pin.sym} 580 500 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 500 2 0 {name=l70 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 700 580 3 0 {name=l71 sig_type=std_logic lab=VSS}
C {supply.sym} 700 500 0 0 {name=xsupply}
