v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -30 {}
N 0 30 0 60 {}
N 100 60 160 60 {}
C {iopin.sym} 0 -60 0 1 {name=p0 lab=a}
C {iopin.sym} 0 60 0 1 {name=p1 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
