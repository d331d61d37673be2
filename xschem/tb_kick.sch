v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DRAIN TAPS} -940 -240 0 0 0.4 0.4 {}
T {BIAS AS IN THE CORE} -480 200 0 0 0.4 0.4 {}
T {SUPPLY AND FIRST-STAGE FILTER} 160 200 0 0 0.4 0.4 {}
T {DRAIN TERMINATION AND LINES} 160 600 0 0 0.4 0.4 {}
N -120 -170 -120 -140 {}
N 0 140 0 170 {}
N -80 140 -80 170 {}
N 120 -170 120 -140 {}
N 60 140 60 170 {}
N -60 -170 -60 -140 {}
N 60 -170 60 -140 {}
N -210 60 -180 60 {}
N 180 60 210 60 {}
N -210 -60 -180 -60 {}
N 180 -60 210 -60 {}
N -360 -560 -360 -540 {}
N -360 -480 -360 -460 {}
N -360 -400 -360 -380 {}
N -180 -560 -180 -540 {}
N -180 -480 -180 -460 {}
N -180 -400 -180 -380 {}
N 0 -560 0 -540 {}
N 0 -480 0 -460 {}
N 0 -400 0 -380 {}
N 180 -560 180 -540 {}
N 180 -480 180 -460 {}
N 180 -400 180 -380 {}
N 360 -560 360 -540 {}
N 360 -480 360 -460 {}
N 360 -400 360 -380 {}
N -460 -160 -460 -140 {}
N 460 -160 460 -140 {}
N -600 260 -600 280 {}
N -600 340 -600 360 {}
N -400 260 -400 280 {}
C {gain_cell.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -170 1 0 {name=l1 sig_type=std_logic lab=vdd1}
C {gnd.sym} 0 170 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -80 170 3 0 {name=l3 sig_type=std_logic lab=g}
C {lab_pin.sym} 120 -170 1 0 {name=l4 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 60 170 3 0 {name=l5 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -60 -170 1 0 {name=l7 sig_type=std_logic lab=ld1_1}
C {lab_pin.sym} 60 -170 1 0 {name=l8 sig_type=std_logic lab=ld1_2}
C {lab_pin.sym} -210 60 0 0 {name=l9 sig_type=std_logic lab=lg_a}
C {lab_pin.sym} 210 60 2 0 {name=l10 sig_type=std_logic lab=lg_b}
C {lab_pin.sym} -210 -60 0 0 {name=l11 sig_type=std_logic lab=ld2_a}
C {lab_pin.sym} 210 -60 2 0 {name=l12 sig_type=std_logic lab=ld2_b}
C {lab_pin.sym} -360 -560 1 0 {name=l13 sig_type=std_logic lab=vc2}
C {ind.sym} -360 -510 0 0 {name=Llg_a value=\{spirals.lg\} m=1}
C {res.sym} -360 -430 0 0 {name=Rlg_a value=\{spirals.lg_r\} m=1}
C {lab_pin.sym} -360 -380 3 0 {name=l16 sig_type=std_logic lab=lg_a}
C {lab_pin.sym} -180 -560 1 0 {name=l17 sig_type=std_logic lab=ld2_a}
C {ind.sym} -180 -510 0 0 {name=Lld2_a value=\{spirals.ld2\} m=1}
C {res.sym} -180 -430 0 0 {name=Rld2_a value=\{spirals.ld2_r\} m=1}
C {lab_pin.sym} -180 -380 3 0 {name=l20 sig_type=std_logic lab=da}
C {lab_pin.sym} 0 -560 1 0 {name=l21 sig_type=std_logic lab=ld1_1}
C {ind.sym} 0 -510 0 0 {name=Lld1 value=\{spirals.ld1\} m=1}
C {res.sym} 0 -430 0 0 {name=Rld1 value=\{spirals.ld1_r\} m=1}
C {lab_pin.sym} 0 -380 3 0 {name=l24 sig_type=std_logic lab=ld1_2}
C {lab_pin.sym} 180 -560 1 0 {name=l25 sig_type=std_logic lab=ld2_b}
C {ind.sym} 180 -510 0 0 {name=Lld2_b value=\{spirals.ld2\} m=1}
C {res.sym} 180 -430 0 0 {name=Rld2_b value=\{spirals.ld2_r\} m=1}
C {lab_pin.sym} 180 -380 3 0 {name=l28 sig_type=std_logic lab=db}
C {lab_pin.sym} 360 -560 1 0 {name=l29 sig_type=std_logic lab=vc2}
C {ind.sym} 360 -510 0 0 {name=Llg_b value=\{spirals.lg\} m=1}
C {res.sym} 360 -430 0 0 {name=Rlg_b value=\{spirals.lg_r\} m=1}
C {lab_pin.sym} 360 -380 3 0 {name=l32 sig_type=std_logic lab=lg_b}
C {lab_pin.sym} -460 -160 1 0 {name=l37 sig_type=std_logic lab=lg_a}
C {isource.sym} -460 -110 2 1 {name=Ikick_a value="pulse(0 1m 100p 1p 1p 9p 10n)"}
C {gnd.sym} -460 -80 0 0 {name=l39 lab=GND}
C {lab_pin.sym} -600 -140 1 0 {name=l101 sig_type=std_logic lab=da}
C {capa.sym} -600 -110 0 0 {name=Cblock_a value=1u m=1}
C {lab_pin.sym} -600 -80 3 0 {name=l102 sig_type=std_logic lab=load_a}
C {lab_pin.sym} -600 -30 1 0 {name=l103 sig_type=std_logic lab=load_a}
C {res.sym} -600 0 0 0 {name=Rload_a value=25 m=1}
C {gnd.sym} -600 30 0 0 {name=l104 lab=GND}
C {lab_pin.sym} -740 -140 1 0 {name=l105 sig_type=std_logic lab=feed_a}
C {ind.sym} -740 -110 0 0 {name=Lchoke_a value=1m m=1}
C {lab_pin.sym} -740 -80 3 0 {name=l106 sig_type=std_logic lab=da}
C {lab_pin.sym} -880 -140 1 0 {name=l107 sig_type=std_logic lab=a2}
C {vsource.sym} -880 -110 0 0 {name=Vsense_a value=0}
C {lab_pin.sym} -880 -80 3 0 {name=l108 sig_type=std_logic lab=feed_a}
C {lab_pin.sym} 460 -160 1 0 {name=l44 sig_type=std_logic lab=lg_b}
C {isource.sym} 460 -110 2 0 {name=Ikick_b value="pulse(0 1m 100p 1p 1p 9p 10n)"}
C {gnd.sym} 460 -80 0 0 {name=l46 lab=GND}
C {lab_pin.sym} 600 -140 1 0 {name=l109 sig_type=std_logic lab=db}
C {capa.sym} 600 -110 0 0 {name=Cblock_b value=1u m=1}
C {lab_pin.sym} 600 -80 3 0 {name=l110 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 600 -30 1 0 {name=l111 sig_type=std_logic lab=load_b}
C {res.sym} 600 0 0 0 {name=Rload_b value=25 m=1}
C {gnd.sym} 600 30 0 0 {name=l112 lab=GND}
C {lab_pin.sym} 740 -140 1 0 {name=l113 sig_type=std_logic lab=feed_b}
C {ind.sym} 740 -110 0 0 {name=Lchoke_b value=1m m=1}
C {lab_pin.sym} 740 -80 3 0 {name=l114 sig_type=std_logic lab=db}
C {lab_pin.sym} 880 -140 1 0 {name=l115 sig_type=std_logic lab=b2}
C {vsource.sym} 880 -110 0 0 {name=Vsense_b value=0}
C {lab_pin.sym} 880 -80 3 0 {name=l116 sig_type=std_logic lab=feed_b}
C {lab_pin.sym} -600 260 1 0 {name=l47 sig_type=std_logic lab=g}
C {capa.sym} -600 310 0 0 {name=Cblock value=100p m=1}
C {vsource.sym} -600 390 0 0 {name=Vin value=0}
C {gnd.sym} -600 420 0 0 {name=l50 lab=GND}
C {lab_pin.sym} -400 260 1 0 {name=l51 sig_type=std_logic lab=g}
C {res.sym} -400 310 0 0 {name=Rfeed value=10k m=1}
C {lab_pin.sym} -400 340 3 0 {name=l117 sig_type=std_logic lab=gl}
C {bias_gen.sym} -100 450 0 0 {name=xbias}
C {lab_pin.sym} -100 330 1 0 {name=l118 sig_type=std_logic lab=vdd}
C {gnd.sym} -100 570 0 0 {name=l119 lab=GND}
C {lab_pin.sym} -220 410 0 0 {name=l120 sig_type=std_logic lab=pd}
C {lab_pin.sym} -220 490 0 0 {name=l121 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 390 2 0 {name=l122 sig_type=std_logic lab=gl}
C {lab_pin.sym} 20 430 2 0 {name=l123 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 20 470 2 0 {name=l124 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 20 510 2 0 {name=l125 sig_type=std_logic lab=vc2}
C {lab_pin.sym} -340 420 1 0 {name=l126 sig_type=std_logic lab=pd}
C {vsource.sym} -340 450 0 0 {name=Vpd value=0}
C {gnd.sym} -340 480 0 0 {name=l127 lab=GND}
C {lab_pin.sym} -460 420 1 0 {name=l128 sig_type=std_logic lab=en}
C {capa.sym} -460 450 0 0 {name=Cen value=100f m=1}
C {gnd.sym} -460 480 0 0 {name=l129 lab=GND}
C {lab_pin.sym} 200 280 1 0 {name=l130 sig_type=std_logic lab=needle}
C {vsource.sym} 200 310 0 0 {name=Vvdd value=\{vdd\}}
C {gnd.sym} 200 340 0 0 {name=l131 lab=GND}
C {lab_pin.sym} 320 280 1 0 {name=l132 sig_type=std_logic lab=needle}
C {res.sym} 320 310 0 0 {name=Rneedle value=0.1 m=1}
C {lab_pin.sym} 320 340 3 0 {name=l133 sig_type=std_logic lab=vdd}
C {supply.sym} 520 450 0 0 {name=xsupply}
C {lab_pin.sym} 420 450 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 450 2 0 {name=l135 sig_type=std_logic lab=filt}
C {gnd.sym} 520 510 0 0 {name=l136 lab=GND}
C {lab_pin.sym} 740 420 1 0 {name=l137 sig_type=std_logic lab=filt}
C {vsource.sym} 740 450 0 0 {name=Vsense1 value=0}
C {lab_pin.sym} 740 480 3 0 {name=l138 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 860 420 1 0 {name=l139 sig_type=std_logic lab=filt}
C {cccs.sym} 860 450 0 0 {name=Fstage1 vnam=Vsense1 value=2}
C {gnd.sym} 860 480 0 0 {name=l140 lab=GND}
C {lab_pin.sym} 980 420 1 0 {name=l141 sig_type=std_logic lab=vdd1}
C {capa.sym} 980 450 0 0 {name=Cvdd1 value=1u m=1}
C {gnd.sym} 980 480 0 0 {name=l142 lab=GND}
C {drain_term.sym} 520 700 0 0 {name=xdrain_term}
C {lab_pin.sym} 420 700 0 0 {name=l143 sig_type=std_logic lab=at}
C {lab_pin.sym} 620 700 2 0 {name=l144 sig_type=std_logic lab=bt}
C {lab_pin.sym} 520 640 1 0 {name=l145 sig_type=std_logic lab=vdd}
C {gnd.sym} 520 760 0 0 {name=l146 lab=GND}
C {lab_pin.sym} 200 870 1 0 {name=l147 sig_type=std_logic lab=at}
C {res.sym} 200 900 0 0 {name=Rline_a_end value=\{\{spirals.l_drain_r\}/2\} m=1}
C {lab_pin.sym} 200 930 3 0 {name=l148 sig_type=std_logic lab=a1}
C {lab_pin.sym} 320 870 1 0 {name=l149 sig_type=std_logic lab=a1}
C {res.sym} 320 900 0 0 {name=Rline_a12 value=\{spirals.l_drain_r\} m=1}
C {lab_pin.sym} 320 930 3 0 {name=l150 sig_type=std_logic lab=a2}
C {lab_pin.sym} 440 870 1 0 {name=l151 sig_type=std_logic lab=a1}
C {cccs.sym} 440 900 0 0 {name=Fcell1_a vnam=Vsense_a value=1}
C {gnd.sym} 440 930 0 0 {name=l152 lab=GND}
C {lab_pin.sym} 560 870 1 0 {name=l153 sig_type=std_logic lab=a2}
C {cccs.sym} 560 900 0 0 {name=Fcell3_a vnam=Vsense_a value=1}
C {gnd.sym} 560 930 0 0 {name=l154 lab=GND}
C {lab_pin.sym} 700 870 1 0 {name=l155 sig_type=std_logic lab=bt}
C {res.sym} 700 900 0 0 {name=Rline_b_end value=\{\{spirals.l_drain_r\}/2\} m=1}
C {lab_pin.sym} 700 930 3 0 {name=l156 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 870 1 0 {name=l157 sig_type=std_logic lab=b1}
C {res.sym} 820 900 0 0 {name=Rline_b12 value=\{spirals.l_drain_r\} m=1}
C {lab_pin.sym} 820 930 3 0 {name=l158 sig_type=std_logic lab=b2}
C {lab_pin.sym} 940 870 1 0 {name=l159 sig_type=std_logic lab=b1}
C {cccs.sym} 940 900 0 0 {name=Fcell1_b vnam=Vsense_b value=1}
C {gnd.sym} 940 930 0 0 {name=l160 lab=GND}
C {lab_pin.sym} 1060 870 1 0 {name=l161 sig_type=std_logic lab=b2}
C {cccs.sym} 1060 900 0 0 {name=Fcell3_b vnam=Vsense_b value=1}
C {gnd.sym} 1060 930 0 0 {name=l162 lab=GND}
C {code_shown.sym} 1100 -480 0 0 {name=control only_toplevel=false value="* Starting levels for the first Newton step, which can otherwise run away and make the rppd model warn about vmax.
.nodeset v(gl)=\{bias.v_gate_line\} v(vb3)=\{bias.v_b3\} v(vc1)=\{bias.v_cascode1\} v(vc2)=\{bias.v_cascode2\} v(vdd1)=\{bias.v_filtered\} v(en)=\{bias.vdd\}
.nodeset v(xdut.ga)=\{bias.v_b3\} v(xdut.gb)=\{bias.v_b3\} v(a2)=\{bias.v_drain_line\} v(b2)=\{bias.v_drain_line\}
.control
set num_threads=1

* KICK
tran 1p 2.6n 0 1p
linearize v(lg_a) v(lg_b)

* RINGING OVER FIRST PEAK
* The lg pins sit inside the Lg, M4 gate and M3 drain loop, while the drain taps see it only through M4 and Ld2 into 25 ohm.
* linearize leaves one point per picosecond, so index 100 is the kick, 100 to 600 holds its first peak and 2100 to 2600 the ringing 2 ns later.
* Half the peak-to-peak swing is taken as the ringing, so a slow settling tail does not count.
let kick_a = v(lg_a) - v(lg_a)[0]
let kick_b = v(lg_b) - v(lg_b)[0]
let ratio_a = (vecmax(kick_a[2100,2600]) - vecmin(kick_a[2100,2600]))/2/vecmax(abs(kick_a[100,600]))
let ratio_b = (vecmax(kick_b[2100,2600]) - vecmin(kick_b[2100,2600]))/2/vecmax(abs(kick_b[100,600]))
let ring_ratio = ratio_a
if ratio_b > ring_ratio
  let ring_ratio = ratio_b
end
print ring_ratio
.endc"}
