v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 7 -100 0 -80 0 {}
L 7 80 0 100 0 {}
L 7 0 -60 0 -40 {}
L 7 0 40 0 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=at dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=bt dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {at} -75 0 0 0 0.2 0.2 {vcenter=true}
T {bt} 75 0 0 1 0.2 0.2 {vcenter=true}
T {vdd} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 25 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 5 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -60 0 0 0.2 0.2 {}
