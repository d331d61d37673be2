v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -160 -100 -160 {}
N -100 -160 0 -160 {}
N -100 -160 -100 -130 {}
N -100 -70 -100 -40 {}
N 0 -100 0 -80 {}
N 0 -80 180 -80 {}
N 180 -160 180 -80 {}
N 180 -80 180 0 {}
N 220 -130 220 -80 {}
N 220 -80 220 -30 {}
N 220 -80 260 -80 {}
N 220 -190 220 -220 {}
N 220 -160 250 -160 {}
N 220 0 250 0 {}
N 220 30 220 60 {}
N 180 90 140 90 {}
N 220 90 250 90 {}
N 220 120 220 150 {}
C {iopin.sym} -200 -160 0 1 {name=p0 lab=in}
C {iopin.sym} -100 -40 0 1 {name=p1 lab=gl}
C {ipin.sym} 140 90 0 0 {name=p2 lab=en}
C {iopin.sym} -200 200 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 240 0 1 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -130 0 0 {name=CC model=cap_cmim w=\{gate_term.cc_w\} l=\{gate_term.cc_l\} m=\{gate_term.cc_m\} spiceprefix=X}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=RSH w=\{gate_term.rsh_w\} l=\{gate_term.rsh_l\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MP w=\{gate_term.mp_w\} l=\{gate_term.m_l\} ng=\{gate_term.mp_ng\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN w=\{gate_term.mn_w\} l=\{gate_term.m_l\} ng=\{gate_term.mn_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 90 0 0 {name=MF w=\{gate_term.mf_w\} l=\{gate_term.mf_l\} ng=\{gate_term.mf_ng\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 -80 0 0 {name=RF w=\{gate_term.rf_w\} l=\{gate_term.rf_l\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 90 -80 0 0 {name=l1 sig_type=std_logic lab=ti}
C {lab_pin.sym} 260 -80 2 0 {name=l2 sig_type=std_logic lab=to}
C {lab_pin.sym} 320 -110 1 0 {name=l3 sig_type=std_logic lab=to}
C {lab_pin.sym} 320 -50 3 0 {name=l4 sig_type=std_logic lab=ti}
C {lab_pin.sym} 220 -220 1 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 -160 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 0 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 220 45 3 0 {name=l8 sig_type=std_logic lab=foot}
C {lab_pin.sym} 250 90 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 150 3 0 {name=l10 sig_type=std_logic lab=vss}
