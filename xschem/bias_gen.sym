v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 7 0 -120 0 -100 {}
L 7 0 100 0 120 {}
L 7 -120 -40 -100 -40 {}
L 7 -120 40 -100 40 {}
L 7 100 -60 120 -60 {}
L 7 100 -20 120 -20 {}
L 7 100 20 120 20 {}
L 7 100 60 120 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=pd dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=en dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=gl dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=vb3 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=vc1 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=vc2 dir=out}
T {vdd} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 80 0 0 0.2 0.2 {hcenter=true}
T {pd} -95 -40 0 0 0.2 0.2 {vcenter=true}
T {en} -95 40 0 0 0.2 0.2 {vcenter=true}
T {gl} 95 -60 0 1 0.2 0.2 {vcenter=true}
T {vb3} 95 -20 0 1 0.2 0.2 {vcenter=true}
T {vc1} 95 20 0 1 0.2 0.2 {vcenter=true}
T {vc2} 95 60 0 1 0.2 0.2 {vcenter=true}
T {@symname} 0 -15 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
