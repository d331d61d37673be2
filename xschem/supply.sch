v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -30 {}
N 0 30 0 60 {}
N 150 -120 150 -90 {}
N 150 -30 150 0 {}
N 150 60 150 90 {}
N 300 -120 300 -90 {}
N 300 -30 300 0 {}
N 300 60 300 90 {}
C {iopin.sym} -200 -120 0 1 {name=p0 lab=vdd}
C {iopin.sym} -200 -80 0 1 {name=p1 lab=vdd1}
C {iopin.sym} -200 -40 0 1 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CDEC model=cap_cmim w=\{supply.cdec_w\} l=\{supply.cdec_l\} m=\{supply.cdec_m\} spiceprefix=X}
C {sg13g2_pr/rppd.sym} 150 -60 0 0 {name=RDAMP w=\{supply.rdamp_w\} l=\{supply.rdamp_l\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 150 30 0 0 {name=CDAMP model=cap_cmim w=\{supply.cdamp_w\} l=\{supply.cdamp_l\} m=\{supply.cdamp_m\} spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=RFILT w=\{supply.rfilt_w\} l=\{supply.rfilt_l\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 300 30 0 0 {name=CFILT model=cap_cmim w=\{supply.cfilt_w\} l=\{supply.cfilt_l\} m=\{supply.cfilt_m\} spiceprefix=X}
C {lab_pin.sym} 0 -60 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 60 3 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 -120 1 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 150 -15 3 0 {name=l4 sig_type=std_logic lab=damp}
C {lab_pin.sym} 150 90 3 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -120 1 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 300 -15 3 0 {name=l7 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 300 90 3 0 {name=l8 sig_type=std_logic lab=vss}
