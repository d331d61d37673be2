v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 80 40 110 {}
N -400 -30 -400 -60 {}
N -400 30 -400 70 {}
N -400 130 -400 150 {}
N -250 70 -250 40 {}
N -250 130 -250 150 {}
N 200 70 200 40 {}
N 200 130 200 150 {}
C {gate_term.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -20 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=gl}
C {lab_pin.sym} -40 80 3 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -80 1 0 {name=l4 sig_type=std_logic lab=vdd}
C {gnd.sym} 40 110 0 0 {name=l5 lab=GND}
C {lab_pin.sym} -400 -60 1 0 {name=l6 sig_type=std_logic lab=in}
C {capa.sym} -400 0 0 0 {name=Cblock value=100p m=1}
C {lab_wire.sym} -400 50 3 0 {name=l7 sig_type=std_logic lab=source}
C {vsource.sym} -400 100 0 0 {name=Vin value="dc 0 ac 1"}
C {gnd.sym} -400 150 0 0 {name=l8 lab=GND}
C {lab_pin.sym} -250 40 1 0 {name=l9 sig_type=std_logic lab=gl}
C {vsource.sym} -250 100 0 0 {name=Vgl value=\{bias.v_gate_line\}}
C {gnd.sym} -250 150 0 0 {name=l10 lab=GND}
C {lab_pin.sym} 200 40 1 0 {name=l11 sig_type=std_logic lab=vdd}
C {vsource.sym} 200 100 0 0 {name=Vvdd value=\{vdd\}}
C {gnd.sym} 200 150 0 0 {name=l12 lab=GND}
C {code_shown.sym} 400 -200 0 0 {name=control only_toplevel=false value=".control
set num_threads=1

* OPERATING POINT
op
let idd_ma = -1000*i(vvdd)
let footer_mv = 1000*v(xdut.foot)
let trip_v = v(xdut.ti) - v(xdut.foot)
print idd_ma
print footer_mv
print trip_v

* INPUT IMPEDANCE
* The block is in series with the source, so the source current is the current into in.
ac lin \{band.points\} \{band.low\} \{band.high\}
let zin = v(in)/(-i(vin))
let rin_low_ohm = real(zin[0])
let rin_noise_ohm = real(zin[\{band.noise_index\}])
let rin_high_ohm = real(zin[length(zin) - 1])
let xin_low_ohm = imag(zin[0])
let xin_noise_ohm = imag(zin[\{band.noise_index\}])
let xin_high_ohm = imag(zin[length(zin) - 1])
print rin_low_ohm
print rin_noise_ohm
print rin_high_ohm
print xin_low_ohm
print xin_noise_ohm
print xin_high_ohm

* Reflection against the 50 ohm port over the whole band
let reflection_max = vecmax(abs((zin - 50)/(zin + 50)))
print reflection_max
.endc"}
