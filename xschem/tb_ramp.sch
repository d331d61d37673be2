v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 0 -160 0 {}
N 140 -20 160 -20 {}
N 140 20 160 20 {}
N 0 -100 0 -120 {}
N -20 100 -20 120 {}
N 20 100 20 120 {}
N -350 270 -350 250 {}
N -350 330 -350 350 {}
N -100 270 -100 250 {}
N -100 330 -100 350 {}
N 150 270 150 250 {}
N 150 330 150 350 {}
N 400 270 400 250 {}
N 400 330 400 350 {}
N 400 410 400 430 {}
N 550 270 550 250 {}
C {lab_pin.sym} -160 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 160 -20 2 0 {name=l2 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 160 20 2 0 {name=l3 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 0 -120 1 0 {name=l4 sig_type=std_logic lab=VDD}
C {gnd.sym} -20 120 0 0 {name=l5 lab=GND}
C {lab_pin.sym} 20 120 3 0 {name=l6 sig_type=std_logic lab=PD}
C {splitter.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -350 250 1 0 {name=l7 sig_type=std_logic lab=in}
C {capa.sym} -350 300 0 0 {name=Cblock1 value=100p m=1}
C {lab_wire.sym} -350 340 3 0 {name=lp1 sig_type=std_logic lab=p1}
C {vsource.sym} -350 380 0 0 {name=V1 value="dc 0 ac 1 portnum 1 z0 50"}
C {gnd.sym} -350 410 0 0 {name=l8 lab=GND}
C {lab_pin.sym} -100 250 1 0 {name=l9 sig_type=std_logic lab=out_a}
C {capa.sym} -100 300 0 0 {name=Cblock2 value=100p m=1}
C {lab_wire.sym} -100 340 3 0 {name=lp2 sig_type=std_logic lab=p2}
C {vsource.sym} -100 380 0 0 {name=V2 value="dc 0 ac 1 portnum 2 z0 50"}
C {gnd.sym} -100 410 0 0 {name=l10 lab=GND}
C {lab_pin.sym} 150 250 1 0 {name=l11 sig_type=std_logic lab=out_b}
C {capa.sym} 150 300 0 0 {name=Cblock3 value=100p m=1}
C {lab_wire.sym} 150 340 3 0 {name=lp3 sig_type=std_logic lab=p3}
C {vsource.sym} 150 380 0 0 {name=V3 value="dc 0 ac 1 portnum 3 z0 50"}
C {gnd.sym} 150 410 0 0 {name=l12 lab=GND}
C {lab_pin.sym} 400 250 1 0 {name=l13 sig_type=std_logic lab=VDD}
C {res.sym} 400 300 0 0 {name=Rneedle value=0.1 m=1}
C {ind.sym} 400 380 0 0 {name=Lneedle value=1n m=1}
C {vsource.sym} 400 460 0 0 {name=Vvdd value="dc \{vdd\} pwl(0 0 10n \{vdd\})"}
C {gnd.sym} 400 490 0 0 {name=l14 lab=GND}
C {lab_pin.sym} 550 250 1 0 {name=l15 sig_type=std_logic lab=PD}
C {vsource.sym} 550 300 0 0 {name=Vpd value=0}
C {gnd.sym} 550 330 0 0 {name=l16 lab=GND}
C {code_shown.sym} 700 -300 0 0 {name=control only_toplevel=false value="* Starting levels for the first Newton step, which can otherwise run away and make the rppd model warn about vmax.
* They are fixed levels of the 1.2 V design, as in the sp bench.
.nodeset v(xdut.xcore.gl)=0.6 v(xdut.xcore.vb3)=0.6 v(xdut.xcore.vc1)=0.9 v(xdut.vc2)=0.9 v(xdut.xcore.vdd1)=1.2 v(xdut.xcore.en)=1.2
.control
set num_threads=1

* ENABLED CURRENT
op
let idd_ma = -1000*i(vvdd)
print idd_ma
let supply = @vvdd[dc]
set supply = $&supply
set operating = $curplot
setplot const
let enabled_ma = \{$operating\}.idd_ma

* FAST RAMP
* Vvdd gives op its dc value and the transient its pwl, which starts at 0 V.
tran 0.5n 3.01u 0 2n
let ratio = -1000*i(vvdd)/enabled_ma
let power_on_fast_ratio = ratio[length(time) - 1]
print power_on_fast_ratio

* SLOW RAMP
alter @vvdd[pwl] = [ 0 0 10u $supply ]
tran 2n 13u 0 10n
let ratio = -1000*i(vvdd)/enabled_ma
let power_on_slow_ratio = ratio[length(time) - 1]
print power_on_slow_ratio
.endc"}
