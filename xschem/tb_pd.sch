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
C {res.sym} -100 300 0 0 {name=Rterm_a value=50 m=1}
C {lab_wire.sym} -100 340 3 0 {name=lp2 sig_type=std_logic lab=term_a}
C {vsource.sym} -100 380 0 0 {name=Vterm_a value="dc 0"}
C {gnd.sym} -100 410 0 0 {name=l10 lab=GND}
C {lab_pin.sym} 150 250 1 0 {name=l11 sig_type=std_logic lab=out_b}
C {res.sym} 150 300 0 0 {name=Rterm_b value=50 m=1}
C {lab_wire.sym} 150 340 3 0 {name=lp3 sig_type=std_logic lab=term_b}
C {vsource.sym} 150 380 0 0 {name=Vterm_b value="dc 0"}
C {gnd.sym} 150 410 0 0 {name=l12 lab=GND}
C {lab_pin.sym} 400 250 1 0 {name=l13 sig_type=std_logic lab=VDD}
C {res.sym} 400 300 0 0 {name=Rneedle value=0.1 m=1}
C {ind.sym} 400 380 0 0 {name=Lneedle value=1n m=1}
C {vsource.sym} 400 460 0 0 {name=Vvdd value=\{vdd\}}
C {gnd.sym} 400 490 0 0 {name=l14 lab=GND}
C {lab_pin.sym} 550 250 1 0 {name=l15 sig_type=std_logic lab=PD}
C {vsource.sym} 550 300 0 0 {name=Vpd value="dc 0 pwl(0 \{vdd\} 10n \{vdd\} 11n 0 3010n 0 3011n \{vdd\})"}
C {gnd.sym} 550 330 0 0 {name=l16 lab=GND}
C {code_shown.sym} 700 -300 0 0 {name=control only_toplevel=false value="* Starting levels for the first Newton step, which can otherwise run away and make the rppd model warn about vmax.
* They are fixed levels of the 1.2 V design, because the CACE template that copies this bench is not sized.
.nodeset v(xdut.xcore.gl)=0.6 v(xdut.xcore.vb3)=0.6 v(xdut.xcore.vc1)=0.9 v(xdut.vc2)=0.9 v(xdut.xcore.vdd1)=1.2 v(xdut.xcore.en)=1.2
.control
set num_threads=1

* ENABLED LEVELS WITH THE OUTPUTS OPEN
alter rterm_a = 1e12
alter rterm_b = 1e12
op
let level_a = v(out_a)
let level_b = v(out_b)
set level_a = $&level_a
set level_b = $&level_b

* ENABLED CURRENT
alter rterm_a = 50
alter rterm_b = 50
alter vterm_a dc = $level_a
alter vterm_b dc = $level_b
op
let idd_ma = -1000*i(vvdd)
print idd_ma

* The enabled current is kept in the const plot, because $& text carries six digits only.
set operating = $curplot
setplot const
let enabled_ma = \{$operating\}.idd_ma

* RELEASE AND ASSERT AGAIN
* Vpd gives op its dc value (PD low) and the transient its pwl value at t = 0,
* so the transient starts from the powered-down operating point.
tran 0.5n 3.51u 0 1n
let release = 10n
let reassert = 3010n
let ratio = -1000*i(vvdd)/enabled_ma
let index = vector(length(time))

* WAKE TIME
* The last sample outside 1 % in the enabled window, then the crossing after it.
* No figure when that sample ends the window.
let window = (time ge release) and (time le reassert)
let excess = abs(ratio - 1) - 0.01
let outside = window*(excess gt 0)
let last_out = vecmax(outside*index)
let window_end = vecmax(window*index)
let wake_ns = 0
if vecmax(outside) gt 0
  let k = last_out
  let crossing = time[k] + (time[k + 1] - time[k])*excess[k]/(excess[k] - excess[k + 1])
  let wake_ns = 1e9*(crossing - release)
end
if last_out lt window_end
  print wake_ns
end

* CURRENT 200 NS AFTER RELEASE
let sample = release + 200n
let k = vecmax((time le sample)*index)
let startup_ratio = ratio[k] + (ratio[k + 1] - ratio[k])*(sample - time[k])/(time[k + 1] - time[k])
print startup_ratio

* CURRENT AT THE END OF THE SECOND POWER-DOWN
let down_ratio = ratio[length(time) - 1]
print down_ratio
.endc"}
