v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -120 160 -120 {}
L 4 160 -120 160 120 {}
L 4 -160 120 160 120 {}
L 4 -160 -120 -160 120 {}
L 7 -120 -140 -120 -120 {}
L 7 0 120 0 140 {}
L 7 -80 120 -80 140 {}
L 7 120 -140 120 -120 {}
L 7 60 120 60 140 {}
L 7 -60 -140 -60 -120 {}
L 7 60 -140 60 -120 {}
L 7 -180 60 -160 60 {}
L 7 160 60 180 60 {}
L 7 -180 -60 -160 -60 {}
L 7 160 -60 180 -60 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=vdd1 dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -82.5 137.5 -77.5 142.5 {name=g dir=in}
B 5 117.5 -142.5 122.5 -137.5 {name=vc1 dir=in}
B 5 57.5 137.5 62.5 142.5 {name=vb3 dir=in}
B 5 -62.5 -142.5 -57.5 -137.5 {name=ld1_1 dir=inout}
B 5 57.5 -142.5 62.5 -137.5 {name=ld1_2 dir=inout}
B 5 -182.5 57.5 -177.5 62.5 {name=lg_a dir=inout}
B 5 177.5 57.5 182.5 62.5 {name=lg_b dir=inout}
B 5 -182.5 -62.5 -177.5 -57.5 {name=ld2_a dir=inout}
B 5 177.5 -62.5 182.5 -57.5 {name=ld2_b dir=inout}
T {vdd1} -120 -115 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 100 0 0 0.2 0.2 {hcenter=true}
T {g} -80 100 0 0 0.2 0.2 {hcenter=true}
T {vc1} 120 -115 0 0 0.2 0.2 {hcenter=true}
T {vb3} 60 100 0 0 0.2 0.2 {hcenter=true}
T {ld1_1} -60 -115 0 0 0.2 0.2 {hcenter=true}
T {ld1_2} 60 -115 0 0 0.2 0.2 {hcenter=true}
T {lg_a} -155 60 0 0 0.2 0.2 {vcenter=true}
T {lg_b} 155 60 0 1 0.2 0.2 {vcenter=true}
T {ld2_a} -155 -60 0 0 0.2 0.2 {vcenter=true}
T {ld2_b} 155 -60 0 1 0.2 0.2 {vcenter=true}
T {@symname} 0 -15 0 0 0.3 0.3 {hcenter=true}
T {@name} 165 -140 0 0 0.2 0.2 {}
