v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -30 {}
N 0 30 0 60 {}
N 200 -60 200 -30 {}
N 200 30 200 60 {}
C {iopin.sym} 0 -60 0 1 {name=p0 lab=at}
C {iopin.sym} 200 -60 0 0 {name=p1 lab=bt}
C {iopin.sym} -200 100 0 1 {name=p2 lab=vdd}
C {iopin.sym} -200 140 0 1 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RDA w=\{drain_term.rd_w\} l=\{drain_term.rd_l\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RDB w=\{drain_term.rd_w\} l=\{drain_term.rd_l\} model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 60 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 60 3 0 {name=l2 sig_type=std_logic lab=vdd}
