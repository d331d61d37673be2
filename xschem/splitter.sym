v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 7 -140 0 -120 0 {}
L 7 120 -20 140 -20 {}
L 7 120 20 140 20 {}
L 7 0 -100 0 -80 {}
L 7 -20 80 -20 100 {}
L 7 20 80 20 100 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=in dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=out_a dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=out_b dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=VSS dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=PD dir=in}
T {in} -115 0 0 0 0.2 0.2 {vcenter=true}
T {out_a} 115 -20 0 1 0.2 0.2 {vcenter=true}
T {out_b} 115 20 0 1 0.2 0.2 {vcenter=true}
T {VDD} 0 -75 1 0 0.2 0.2 {vcenter=true}
T {VSS} -20 75 3 0 0.2 0.2 {vcenter=true}
T {PD} 20 75 3 0 0.2 0.2 {vcenter=true}
T {@symname} 0 -15 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -100 0 0 0.2 0.2 {}
