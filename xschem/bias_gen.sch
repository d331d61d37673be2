v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1500 -600 0 0 {name=p0 lab=vdd}
C {iopin.sym} -1500 -560 0 0 {name=p1 lab=vss}
C {ipin.sym} -1500 -520 0 0 {name=p2 lab=pd}
C {opin.sym} -1500 -480 0 0 {name=p3 lab=en}
C {opin.sym} -1500 -440 0 0 {name=p4 lab=gl}
C {opin.sym} -1500 -400 0 0 {name=p5 lab=vb3}
C {opin.sym} -1500 -360 0 0 {name=p6 lab=vc1}
C {opin.sym} -1500 -320 0 0 {name=p7 lab=vc2}
T {REFERENCE} -1300 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -560 0 0 {name=MPB w=\{bias_gen.mpb_w\} l=\{bias_gen.mpb_l\} ng=\{bias_gen.mpb_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -590 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1180 -530 3 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} -1220 -560 0 0 {name=l3 sig_type=std_logic lab=pg}
C {lab_pin.sym} -1180 -560 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1040 -560 0 0 {name=MPA w=\{bias_gen.mpa_w\} l=\{bias_gen.mpa_l\} ng=\{bias_gen.mpa_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 -590 1 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1020 -530 3 0 {name=l6 sig_type=std_logic lab=nref}
C {lab_pin.sym} -1060 -560 0 0 {name=l7 sig_type=std_logic lab=pg}
C {lab_pin.sym} -1020 -560 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -400 0 0 {name=MBC w=\{bias_gen.mb_w\} l=\{bias_gen.mb_l\} ng=\{bias_gen.mb_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -430 1 0 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} -1180 -370 3 0 {name=l10 sig_type=std_logic lab=nbd}
C {lab_pin.sym} -1220 -400 0 0 {name=l11 sig_type=std_logic lab=vc1}
C {lab_pin.sym} -1180 -400 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 -400 0 0 {name=MAC w=\{bias_gen.mac_w\} l=\{bias_gen.mac_l\} ng=\{bias_gen.mac_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 -430 1 0 {name=l13 sig_type=std_logic lab=nref}
C {lab_pin.sym} -1020 -370 3 0 {name=l14 sig_type=std_logic lab=na}
C {lab_pin.sym} -1060 -400 0 0 {name=l15 sig_type=std_logic lab=vc1}
C {lab_pin.sym} -1020 -400 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -260 0 0 {name=MB w=\{bias_gen.mb_w\} l=\{bias_gen.mb_l\} ng=\{bias_gen.mb_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -290 1 0 {name=l17 sig_type=std_logic lab=nbd}
C {lab_pin.sym} -1180 -230 3 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} -1220 -260 0 0 {name=l19 sig_type=std_logic lab=nref}
C {lab_pin.sym} -1180 -260 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 -260 0 0 {name=MA w=\{bias_gen.ma_w\} l=\{bias_gen.ma_l\} ng=\{bias_gen.ma_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 -290 1 0 {name=l21 sig_type=std_logic lab=na}
C {lab_pin.sym} -1020 -230 3 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1060 -260 0 0 {name=l23 sig_type=std_logic lab=nref}
C {lab_pin.sym} -1020 -260 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -1180 -120 0 0 {name=RREF w=\{bias_gen.rref_w\} l=\{bias_gen.rref_l\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1180 -150 1 0 {name=l25 sig_type=std_logic lab=nb}
C {lab_pin.sym} -1180 -90 3 0 {name=l26 sig_type=std_logic lab=vss}
T {START-UP} -1300 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 120 0 0 {name=MSU w=\{bias_gen.msu_w\} l=\{bias_gen.msu_l\} ng=\{bias_gen.msu_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 90 1 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1180 150 3 0 {name=l28 sig_type=std_logic lab=x}
C {lab_pin.sym} -1220 120 0 0 {name=l29 sig_type=std_logic lab=pd}
C {lab_pin.sym} -1180 120 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 260 0 0 {name=MSD w=\{bias_gen.msd_w\} l=\{bias_gen.msd_l\} ng=\{bias_gen.msd_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 230 1 0 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} -1180 290 3 0 {name=l32 sig_type=std_logic lab=c1s}
C {lab_pin.sym} -1220 260 0 0 {name=l33 sig_type=std_logic lab=vc1}
C {lab_pin.sym} -1180 260 2 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 120 0 0 {name=MSI w=\{bias_gen.msi_w\} l=\{bias_gen.msi_l\} ng=\{bias_gen.msi_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 90 1 0 {name=l35 sig_type=std_logic lab=pg}
C {lab_pin.sym} -1020 150 3 0 {name=l36 sig_type=std_logic lab=c1s}
C {lab_pin.sym} -1060 120 0 0 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} -1020 120 2 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 260 0 0 {name=MSX w=\{bias_gen.mnd_w\} l=\{bias_gen.mnd_l\} ng=\{bias_gen.mnd_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 230 1 0 {name=l39 sig_type=std_logic lab=x}
C {lab_pin.sym} -1020 290 3 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1060 260 0 0 {name=l41 sig_type=std_logic lab=pd}
C {lab_pin.sym} -1020 260 2 0 {name=l42 sig_type=std_logic lab=vss}
T {POWER-DOWN} -800 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -560 0 0 {name=MIP w=\{bias_gen.mip_w\} l=\{bias_gen.mip_l\} ng=\{bias_gen.mip_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -590 1 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 -530 3 0 {name=l44 sig_type=std_logic lab=en}
C {lab_pin.sym} -720 -560 0 0 {name=l45 sig_type=std_logic lab=pd}
C {lab_pin.sym} -680 -560 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -420 0 0 {name=MIN w=\{bias_gen.min_w\} l=\{bias_gen.min_l\} ng=\{bias_gen.min_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -450 1 0 {name=l47 sig_type=std_logic lab=en}
C {lab_pin.sym} -680 -390 3 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} -720 -420 0 0 {name=l49 sig_type=std_logic lab=pd}
C {lab_pin.sym} -680 -420 2 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -560 0 0 {name=MPD w=\{bias_gen.mpd_w\} l=\{bias_gen.mpd_l\} ng=\{bias_gen.mpd_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -590 1 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 -530 3 0 {name=l52 sig_type=std_logic lab=pg}
C {lab_pin.sym} -560 -560 0 0 {name=l53 sig_type=std_logic lab=en}
C {lab_pin.sym} -520 -560 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -420 0 0 {name=MND w=\{bias_gen.mnd_w\} l=\{bias_gen.mnd_l\} ng=\{bias_gen.mnd_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -450 1 0 {name=l55 sig_type=std_logic lab=nref}
C {lab_pin.sym} -520 -390 3 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 -420 0 0 {name=l57 sig_type=std_logic lab=pd}
C {lab_pin.sym} -520 -420 2 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -260 0 0 {name=MNG w=\{bias_gen.mng_w\} l=\{bias_gen.mng_l\} ng=\{bias_gen.mng_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -290 1 0 {name=l59 sig_type=std_logic lab=gl}
C {lab_pin.sym} -680 -230 3 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -720 -260 0 0 {name=l61 sig_type=std_logic lab=pd}
C {lab_pin.sym} -680 -260 2 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -260 0 0 {name=MNB w=\{bias_gen.mnb_w\} l=\{bias_gen.mnb_l\} ng=\{bias_gen.mnb_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -290 1 0 {name=l63 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -520 -230 3 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 -260 0 0 {name=l65 sig_type=std_logic lab=pd}
C {lab_pin.sym} -520 -260 2 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -120 0 0 {name=MNC1 w=\{bias_gen.mnb_w\} l=\{bias_gen.mnb_l\} ng=\{bias_gen.mnb_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -150 1 0 {name=l67 sig_type=std_logic lab=vc1}
C {lab_pin.sym} -680 -90 3 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} -720 -120 0 0 {name=l69 sig_type=std_logic lab=pd}
C {lab_pin.sym} -680 -120 2 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -120 0 0 {name=MNC2 w=\{bias_gen.mnb_w\} l=\{bias_gen.mnb_l\} ng=\{bias_gen.mnb_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -150 1 0 {name=l71 sig_type=std_logic lab=vc2}
C {lab_pin.sym} -520 -90 3 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 -120 0 0 {name=l73 sig_type=std_logic lab=pd}
C {lab_pin.sym} -520 -120 2 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 20 0 0 {name=MYD w=\{bias_gen.mnd_w\} l=\{bias_gen.mnd_l\} ng=\{bias_gen.mnd_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -10 1 0 {name=l75 sig_type=std_logic lab=y}
C {lab_pin.sym} -680 50 3 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} -720 20 0 0 {name=l77 sig_type=std_logic lab=pd}
C {lab_pin.sym} -680 20 2 0 {name=l78 sig_type=std_logic lab=vss}
T {REPLICAS} -300 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -560 0 0 {name=MP1 w=\{bias_gen.mp1_w\} l=\{bias_gen.mp1_l\} ng=\{bias_gen.mp1_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -590 1 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -530 3 0 {name=l80 sig_type=std_logic lab=gl}
C {lab_pin.sym} -220 -560 0 0 {name=l81 sig_type=std_logic lab=pg}
C {lab_pin.sym} -180 -560 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -400 0 0 {name=M2R w=\{bias_gen.m1r_w\} l=\{bias_gen.m1r_l\} ng=\{bias_gen.m1r_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -430 1 0 {name=l83 sig_type=std_logic lab=gl}
C {lab_pin.sym} -180 -370 3 0 {name=l84 sig_type=std_logic lab=r1m}
C {lab_pin.sym} -220 -400 0 0 {name=l85 sig_type=std_logic lab=vc1}
C {lab_pin.sym} -180 -400 2 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -260 0 0 {name=M1R w=\{bias_gen.m1r_w\} l=\{bias_gen.m1r_l\} ng=\{bias_gen.m1r_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -290 1 0 {name=l87 sig_type=std_logic lab=r1m}
C {lab_pin.sym} -180 -230 3 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -260 0 0 {name=l89 sig_type=std_logic lab=gl}
C {lab_pin.sym} -180 -260 2 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -560 0 0 {name=MP3 w=\{bias_gen.mp3_w\} l=\{bias_gen.mp3_l\} ng=\{bias_gen.mp3_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -590 1 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -530 3 0 {name=l92 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -60 -560 0 0 {name=l93 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 -560 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -400 0 0 {name=M4R w=\{bias_gen.m3r_w\} l=\{bias_gen.m3r_l\} ng=\{bias_gen.m3r_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -430 1 0 {name=l95 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -20 -370 3 0 {name=l96 sig_type=std_logic lab=r3m}
C {lab_pin.sym} -60 -400 0 0 {name=l97 sig_type=std_logic lab=vc2}
C {lab_pin.sym} -20 -400 2 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -260 0 0 {name=M3R w=\{bias_gen.m3r_w\} l=\{bias_gen.m3r_l\} ng=\{bias_gen.m3r_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -290 1 0 {name=l99 sig_type=std_logic lab=r3m}
C {lab_pin.sym} -20 -230 3 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -260 0 0 {name=l101 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -20 -260 2 0 {name=l102 sig_type=std_logic lab=vss}
T {CASCODE BIASES} 200 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -560 0 0 {name=MPC1 w=\{bias_gen.mpc1_w\} l=\{bias_gen.mpc1_l\} ng=\{bias_gen.mpc1_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -590 1 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -530 3 0 {name=l104 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 280 -560 0 0 {name=l105 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -560 2 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MC1 w=\{bias_gen.mc_w\} l=\{bias_gen.mc_l\} ng=\{bias_gen.mc_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 1 0 {name=l107 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 320 -370 3 0 {name=l108 sig_type=std_logic lab=c1s}
C {lab_pin.sym} 280 -400 0 0 {name=l109 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 320 -400 2 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 320 -260 0 0 {name=RC1 w=\{bias_gen.rc1_w\} l=\{bias_gen.rc1_l\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -290 1 0 {name=l111 sig_type=std_logic lab=c1s}
C {lab_pin.sym} 320 -230 3 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -560 0 0 {name=MPC2 w=\{bias_gen.mpc2_w\} l=\{bias_gen.mpc2_l\} ng=\{bias_gen.mpc2_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -590 1 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -530 3 0 {name=l114 sig_type=std_logic lab=vc2}
C {lab_pin.sym} 440 -560 0 0 {name=l115 sig_type=std_logic lab=pg}
C {lab_pin.sym} 480 -560 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -400 0 0 {name=MC2 w=\{bias_gen.mc_w\} l=\{bias_gen.mc_l\} ng=\{bias_gen.mc_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -430 1 0 {name=l117 sig_type=std_logic lab=vc2}
C {lab_pin.sym} 480 -370 3 0 {name=l118 sig_type=std_logic lab=c2s}
C {lab_pin.sym} 440 -400 0 0 {name=l119 sig_type=std_logic lab=vc2}
C {lab_pin.sym} 480 -400 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 480 -260 0 0 {name=RC2 w=\{bias_gen.rc2_w\} l=\{bias_gen.rc2_l\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -290 1 0 {name=l121 sig_type=std_logic lab=c2s}
C {lab_pin.sym} 480 -230 3 0 {name=l122 sig_type=std_logic lab=vss}
T {WAKE BOOST} -300 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 120 0 0 {name=MPDET w=\{bias_gen.mpdet_w\} l=\{bias_gen.mpdet_l\} ng=\{bias_gen.mpdet_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 90 1 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 150 3 0 {name=l124 sig_type=std_logic lab=y}
C {lab_pin.sym} -220 120 0 0 {name=l125 sig_type=std_logic lab=pg}
C {lab_pin.sym} -180 120 2 0 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 260 0 0 {name=MDET w=\{bias_gen.mc_w\} l=\{bias_gen.mc_l\} ng=\{bias_gen.mc_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 230 1 0 {name=l127 sig_type=std_logic lab=y}
C {lab_pin.sym} -180 290 3 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 260 0 0 {name=l129 sig_type=std_logic lab=gl}
C {lab_pin.sym} -180 260 2 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 120 0 0 {name=MBP w=\{bias_gen.mbp_w\} l=\{bias_gen.mbp_l\} ng=\{bias_gen.mbp_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 90 1 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 150 3 0 {name=l132 sig_type=std_logic lab=b}
C {lab_pin.sym} -60 120 0 0 {name=l133 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 120 2 0 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 260 0 0 {name=MBN w=\{bias_gen.mbn_w\} l=\{bias_gen.mbn_l\} ng=\{bias_gen.mbn_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 230 1 0 {name=l135 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 290 3 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 260 0 0 {name=l137 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 260 2 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 120 0 0 {name=MBST w=\{bias_gen.mbst_w\} l=\{bias_gen.mbst_l\} ng=\{bias_gen.mbst_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 90 1 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 150 3 0 {name=l140 sig_type=std_logic lab=gl}
C {lab_pin.sym} 100 120 0 0 {name=l141 sig_type=std_logic lab=b}
C {lab_pin.sym} 140 120 2 0 {name=l142 sig_type=std_logic lab=vdd}
T {BYPASS} 200 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 300 140 0 0 {name=CGL model=cap_cmim w=\{bias_gen.cgl_w\} l=\{bias_gen.cgl_l\} m=\{bias_gen.cgl_m\} spiceprefix=X}
C {lab_pin.sym} 300 110 1 0 {name=l143 sig_type=std_logic lab=gl}
C {lab_pin.sym} 300 170 3 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 140 0 0 {name=CB3 model=cap_cmim w=\{bias_gen.cb3_w\} l=\{bias_gen.cb3_l\} m=\{bias_gen.cb3_m\} spiceprefix=X}
C {lab_pin.sym} 400 110 1 0 {name=l145 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 400 170 3 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 140 0 0 {name=CC1 model=cap_cmim w=\{bias_gen.cc1_w\} l=\{bias_gen.cc1_l\} m=\{bias_gen.cc1_m\} spiceprefix=X}
C {lab_pin.sym} 500 110 1 0 {name=l147 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 500 170 3 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 140 0 0 {name=CC2 model=cap_cmim w=\{bias_gen.cc2_w\} l=\{bias_gen.cc2_l\} m=\{bias_gen.cc2_m\} spiceprefix=X}
C {lab_pin.sym} 600 110 1 0 {name=l149 sig_type=std_logic lab=vc2}
C {lab_pin.sym} 600 170 3 0 {name=l150 sig_type=std_logic lab=vss}
