v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -280 -180 280 -180 {}
L 4 280 -180 280 180 {}
L 4 -280 180 280 180 {}
L 4 -280 -180 -280 180 {}
L 7 -300 -140 -280 -140 {}
L 7 -300 -100 -280 -100 {}
L 7 -300 -60 -280 -60 {}
L 7 -300 20 -280 20 {}
L 7 -300 60 -280 60 {}
L 7 -300 100 -280 100 {}
L 7 -300 140 -280 140 {}
L 7 280 -140 300 -140 {}
L 7 280 -100 300 -100 {}
L 7 280 -60 300 -60 {}
L 7 280 -20 300 -20 {}
L 7 280 20 300 20 {}
L 7 280 60 300 60 {}
L 7 280 100 300 100 {}
L 7 280 140 300 140 {}
L 7 -300 -20 -280 -20 {}
L 7 -220 -200 -220 -180 {}
L 7 -180 -200 -180 -180 {}
L 7 -140 -200 -140 -180 {}
L 7 -100 180 -100 200 {}
L 7 -100 -200 -100 -180 {}
L 7 -60 180 -60 200 {}
L 7 -60 -200 -60 -180 {}
L 7 -20 -200 -20 -180 {}
L 7 20 -200 20 -180 {}
L 7 -20 180 -20 200 {}
L 7 60 -200 60 -180 {}
L 7 20 180 20 200 {}
L 7 100 -200 100 -180 {}
L 7 140 -200 140 -180 {}
L 7 180 -200 180 -180 {}
L 7 60 180 60 200 {}
L 7 220 -200 220 -180 {}
L 7 100 180 100 200 {}
B 5 -302.5 -142.5 -297.5 -137.5 {name=VDD dir=inout}
B 5 -302.5 -102.5 -297.5 -97.5 {name=VSS dir=inout}
B 5 -302.5 -62.5 -297.5 -57.5 {name=PD dir=in}
B 5 -302.5 17.5 -297.5 22.5 {name=g1 dir=inout}
B 5 -302.5 57.5 -297.5 62.5 {name=g2 dir=inout}
B 5 -302.5 97.5 -297.5 102.5 {name=g3 dir=inout}
B 5 -302.5 137.5 -297.5 142.5 {name=gt dir=inout}
B 5 297.5 -142.5 302.5 -137.5 {name=a1 dir=inout}
B 5 297.5 -102.5 302.5 -97.5 {name=a2 dir=inout}
B 5 297.5 -62.5 302.5 -57.5 {name=a3 dir=inout}
B 5 297.5 -22.5 302.5 -17.5 {name=at dir=inout}
B 5 297.5 17.5 302.5 22.5 {name=b1 dir=inout}
B 5 297.5 57.5 302.5 62.5 {name=b2 dir=inout}
B 5 297.5 97.5 302.5 102.5 {name=b3 dir=inout}
B 5 297.5 137.5 302.5 142.5 {name=bt dir=inout}
B 5 -302.5 -22.5 -297.5 -17.5 {name=vc2 dir=inout}
B 5 -222.5 -202.5 -217.5 -197.5 {name=ld1_1 dir=inout}
B 5 -182.5 -202.5 -177.5 -197.5 {name=r1_1 dir=inout}
B 5 -142.5 -202.5 -137.5 -197.5 {name=lg_a_1 dir=inout}
B 5 -102.5 197.5 -97.5 202.5 {name=lg_b_1 dir=inout}
B 5 -102.5 -202.5 -97.5 -197.5 {name=ld2_a_1 dir=inout}
B 5 -62.5 197.5 -57.5 202.5 {name=ld2_b_1 dir=inout}
B 5 -62.5 -202.5 -57.5 -197.5 {name=ld1_2 dir=inout}
B 5 -22.5 -202.5 -17.5 -197.5 {name=r1_2 dir=inout}
B 5 17.5 -202.5 22.5 -197.5 {name=lg_a_2 dir=inout}
B 5 -22.5 197.5 -17.5 202.5 {name=lg_b_2 dir=inout}
B 5 57.5 -202.5 62.5 -197.5 {name=ld2_a_2 dir=inout}
B 5 17.5 197.5 22.5 202.5 {name=ld2_b_2 dir=inout}
B 5 97.5 -202.5 102.5 -197.5 {name=ld1_3 dir=inout}
B 5 137.5 -202.5 142.5 -197.5 {name=r1_3 dir=inout}
B 5 177.5 -202.5 182.5 -197.5 {name=lg_a_3 dir=inout}
B 5 57.5 197.5 62.5 202.5 {name=lg_b_3 dir=inout}
B 5 217.5 -202.5 222.5 -197.5 {name=ld2_a_3 dir=inout}
B 5 97.5 197.5 102.5 202.5 {name=ld2_b_3 dir=inout}
T {VDD} -275 -140 0 0 0.2 0.2 {vcenter=true}
T {VSS} -275 -100 0 0 0.2 0.2 {vcenter=true}
T {PD} -275 -60 0 0 0.2 0.2 {vcenter=true}
T {g1} -275 20 0 0 0.2 0.2 {vcenter=true}
T {g2} -275 60 0 0 0.2 0.2 {vcenter=true}
T {g3} -275 100 0 0 0.2 0.2 {vcenter=true}
T {gt} -275 140 0 0 0.2 0.2 {vcenter=true}
T {a1} 275 -140 0 1 0.2 0.2 {vcenter=true}
T {a2} 275 -100 0 1 0.2 0.2 {vcenter=true}
T {a3} 275 -60 0 1 0.2 0.2 {vcenter=true}
T {at} 275 -20 0 1 0.2 0.2 {vcenter=true}
T {b1} 275 20 0 1 0.2 0.2 {vcenter=true}
T {b2} 275 60 0 1 0.2 0.2 {vcenter=true}
T {b3} 275 100 0 1 0.2 0.2 {vcenter=true}
T {bt} 275 140 0 1 0.2 0.2 {vcenter=true}
T {vc2} -275 -20 0 0 0.2 0.2 {vcenter=true}
T {ld1_1} -220 -175 1 0 0.2 0.2 {vcenter=true}
T {r1_1} -180 -175 1 0 0.2 0.2 {vcenter=true}
T {lg_a_1} -140 -175 1 0 0.2 0.2 {vcenter=true}
T {lg_b_1} -100 175 3 0 0.2 0.2 {vcenter=true}
T {ld2_a_1} -100 -175 1 0 0.2 0.2 {vcenter=true}
T {ld2_b_1} -60 175 3 0 0.2 0.2 {vcenter=true}
T {ld1_2} -60 -175 1 0 0.2 0.2 {vcenter=true}
T {r1_2} -20 -175 1 0 0.2 0.2 {vcenter=true}
T {lg_a_2} 20 -175 1 0 0.2 0.2 {vcenter=true}
T {lg_b_2} -20 175 3 0 0.2 0.2 {vcenter=true}
T {ld2_a_2} 60 -175 1 0 0.2 0.2 {vcenter=true}
T {ld2_b_2} 20 175 3 0 0.2 0.2 {vcenter=true}
T {ld1_3} 100 -175 1 0 0.2 0.2 {vcenter=true}
T {r1_3} 140 -175 1 0 0.2 0.2 {vcenter=true}
T {lg_a_3} 180 -175 1 0 0.2 0.2 {vcenter=true}
T {lg_b_3} 60 175 3 0 0.2 0.2 {vcenter=true}
T {ld2_a_3} 220 -175 1 0 0.2 0.2 {vcenter=true}
T {ld2_b_3} 100 175 3 0 0.2 0.2 {vcenter=true}
T {@symname} 0 -15 0 0 0.3 0.3 {hcenter=true}
T {@name} 285 -200 0 0 0.2 0.2 {}
