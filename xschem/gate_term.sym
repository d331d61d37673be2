v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 -40 60 -40 80 {}
L 7 0 -80 0 -60 {}
L 7 40 60 40 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=gl dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=en dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
T {in} -75 -20 0 0 0.2 0.2 {vcenter=true}
T {gl} -75 20 0 0 0.2 0.2 {vcenter=true}
T {en} -40 40 0 0 0.2 0.2 {hcenter=true}
T {vdd} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} 40 40 0 0 0.2 0.2 {hcenter=true}
T {@symname} 20 -15 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
