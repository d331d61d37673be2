v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bias_gen.sym} -400 0 0 0 {name=xbias}
C {lab_pin.sym} -400 -120 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 120 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -520 -40 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} -520 40 0 0 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -60 2 0 {name=l5 sig_type=std_logic lab=gl}
C {lab_pin.sym} -280 -20 2 0 {name=l6 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -280 20 2 0 {name=l7 sig_type=std_logic lab=vc1}
C {lab_pin.sym} -280 60 2 0 {name=l8 sig_type=std_logic lab=vc2}
C {gain_cell.sym} 400 0 0 0 {name=xcell}
C {lab_pin.sym} 280 -140 1 0 {name=l9 sig_type=std_logic lab=vfilt}
C {gnd.sym} 400 140 0 0 {name=l10 lab=GND}
C {lab_pin.sym} 320 140 3 0 {name=l11 sig_type=std_logic lab=g}
C {lab_pin.sym} 520 -140 1 0 {name=l12 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 460 140 3 0 {name=l13 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 340 -140 1 0 {name=l14 sig_type=std_logic lab=ld1_1}
C {lab_pin.sym} 460 -140 1 0 {name=l15 sig_type=std_logic lab=ld1_2}
C {lab_pin.sym} 220 60 0 0 {name=l16 sig_type=std_logic lab=lg_a}
C {lab_pin.sym} 580 60 2 0 {name=l17 sig_type=std_logic lab=lg_b}
C {lab_pin.sym} 220 -60 0 0 {name=l18 sig_type=std_logic lab=ld2_a}
C {lab_pin.sym} 580 -60 2 0 {name=l19 sig_type=std_logic lab=ld2_b}
C {vsource.sym} -800 -400 0 0 {name=Vvdd value="pwl(0 \{vdd_start\} \{ramp\} \{vdd\})"}
C {lab_pin.sym} -800 -430 1 0 {name=l20 sig_type=std_logic lab=vdd}
C {gnd.sym} -800 -370 0 0 {name=l21 lab=GND}
C {vsource.sym} -700 -400 0 0 {name=Vpd value="pwl(0 \{pd_start\} \{pd_time\} \{pd_start\} \{pd_edge\} \{pd_end\})"}
C {lab_pin.sym} -700 -430 1 0 {name=l22 sig_type=std_logic lab=pd}
C {gnd.sym} -700 -370 0 0 {name=l23 lab=GND}
C {capa.sym} -600 -400 0 0 {name=Cen value=100f m=1}
C {lab_pin.sym} -600 -430 1 0 {name=l24 sig_type=std_logic lab=en}
C {gnd.sym} -600 -370 0 0 {name=l25 lab=GND}
C {vsource.sym} -500 -400 0 0 {name=Vfilt value=\{vfilt\}}
C {lab_pin.sym} -500 -430 1 0 {name=l26 sig_type=std_logic lab=vfilt}
C {gnd.sym} -500 -370 0 0 {name=l27 lab=GND}
C {vsource.sym} -400 -400 0 0 {name=Vline value=\{vline\}}
C {lab_pin.sym} -400 -430 1 0 {name=l28 sig_type=std_logic lab=line}
C {gnd.sym} -400 -370 0 0 {name=l29 lab=GND}
C {res.sym} -800 300 0 0 {name=Rshunt value=\{design.r_shunt\} m=1}
C {lab_pin.sym} -800 270 1 0 {name=l30 sig_type=std_logic lab=gl}
C {lab_pin.sym} -800 330 3 0 {name=l31 sig_type=std_logic lab=g}
C {capa.sym} -700 300 0 0 {name=Cterm value=\{design.c_termination\} m=1}
C {lab_pin.sym} -700 270 1 0 {name=l32 sig_type=std_logic lab=g}
C {gnd.sym} -700 330 0 0 {name=l33 lab=GND}
C {capa.sym} -600 300 0 0 {name=Cblock value=100p m=1}
C {lab_pin.sym} -600 270 1 0 {name=l34 sig_type=std_logic lab=g}
C {lab_pin.sym} -600 330 3 0 {name=l35 sig_type=std_logic lab=port}
C {res.sym} -500 300 0 0 {name=Rport value=50 m=1}
C {lab_pin.sym} -500 270 1 0 {name=l36 sig_type=std_logic lab=port}
C {gnd.sym} -500 330 0 0 {name=l37 lab=GND}
C {ind.sym} 200 300 0 0 {name=Lld1 value=\{spirals.ld1\} m=1}
C {lab_pin.sym} 200 270 1 0 {name=l38 sig_type=std_logic lab=ld1_1}
C {lab_pin.sym} 200 330 3 0 {name=l39 sig_type=std_logic lab=ld1_s}
C {res.sym} 200 420 0 0 {name=Rld1 value=\{spirals.ld1_r\} m=1}
C {lab_pin.sym} 200 390 1 0 {name=l40 sig_type=std_logic lab=ld1_s}
C {lab_pin.sym} 200 450 3 0 {name=l41 sig_type=std_logic lab=ld1_2}
C {ind.sym} 320 300 0 0 {name=Llg_a value=\{spirals.lg\} m=1}
C {lab_pin.sym} 320 270 1 0 {name=l42 sig_type=std_logic lab=vc2}
C {lab_pin.sym} 320 330 3 0 {name=l43 sig_type=std_logic lab=lg_a_s}
C {res.sym} 320 420 0 0 {name=Rlg_a value=\{spirals.lg_r\} m=1}
C {lab_pin.sym} 320 390 1 0 {name=l44 sig_type=std_logic lab=lg_a_s}
C {lab_pin.sym} 320 450 3 0 {name=l45 sig_type=std_logic lab=lg_a}
C {ind.sym} 440 300 0 0 {name=Llg_b value=\{spirals.lg\} m=1}
C {lab_pin.sym} 440 270 1 0 {name=l46 sig_type=std_logic lab=vc2}
C {lab_pin.sym} 440 330 3 0 {name=l47 sig_type=std_logic lab=lg_b_s}
C {res.sym} 440 420 0 0 {name=Rlg_b value=\{spirals.lg_r\} m=1}
C {lab_pin.sym} 440 390 1 0 {name=l48 sig_type=std_logic lab=lg_b_s}
C {lab_pin.sym} 440 450 3 0 {name=l49 sig_type=std_logic lab=lg_b}
C {ind.sym} 560 300 0 0 {name=Lld2_a value=\{spirals.ld2\} m=1}
C {lab_pin.sym} 560 270 1 0 {name=l50 sig_type=std_logic lab=line}
C {lab_pin.sym} 560 330 3 0 {name=l51 sig_type=std_logic lab=ld2_a_s}
C {res.sym} 560 420 0 0 {name=Rld2_a value=\{spirals.ld2_r\} m=1}
C {lab_pin.sym} 560 390 1 0 {name=l52 sig_type=std_logic lab=ld2_a_s}
C {lab_pin.sym} 560 450 3 0 {name=l53 sig_type=std_logic lab=ld2_a}
C {ind.sym} 680 300 0 0 {name=Lld2_b value=\{spirals.ld2\} m=1}
C {lab_pin.sym} 680 270 1 0 {name=l54 sig_type=std_logic lab=line}
C {lab_pin.sym} 680 330 3 0 {name=l55 sig_type=std_logic lab=ld2_b_s}
C {res.sym} 680 420 0 0 {name=Rld2_b value=\{spirals.ld2_r\} m=1}
C {lab_pin.sym} 680 390 1 0 {name=l56 sig_type=std_logic lab=ld2_b_s}
C {lab_pin.sym} 680 450 3 0 {name=l57 sig_type=std_logic lab=ld2_b}
C {code_shown.sym} -900 600 0 0 {name=control only_toplevel=false value=".csparam tstop=\{tstop\}
.csparam inner=\{inner\}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let i_bias = -i(vvdd)
let i_first = @n.xcell.xm1.nsg13_lv_nmos[ids]
let i_second_a = @n.xcell.xm3a.nsg13_lv_nmos[ids]
let i_second_b = @n.xcell.xm3b.nsg13_lv_nmos[ids]
let gm_m1 = @n.xcell.xm1.nsg13_lv_nmos[gm]
let gm_m3a = @n.xcell.xm3a.nsg13_lv_nmos[gm]
let sat_m1 = @n.xcell.xm1.nsg13_lv_nmos[vsat]
let sat_m2 = @n.xcell.xm2.nsg13_lv_nmos[vsat]
let sat_m3a = @n.xcell.xm3a.nsg13_lv_nmos[vsat]
let sat_m4a = @n.xcell.xm4a.nsg13_lv_nmos[vsat]
let sat_m3b = @n.xcell.xm3b.nsg13_lv_nmos[vsat]
let sat_m4b = @n.xcell.xm4b.nsg13_lv_nmos[vsat]
let v_gl = v(gl)
let v_vb3 = v(vb3)
let v_vc1 = v(vc1)
let v_vc2 = v(vc2)
let v_en = v(en)
let v_ds1 = v(xcell.s1)
let v_ds3 = v(xcell.sa)
print i_bias
print i_first
print i_second_a
print i_second_b
print gm_m1
print gm_m3a
print sat_m1
print sat_m2
print sat_m3a
print sat_m4a
print sat_m3b
print sat_m4b
print v_gl
print v_vb3
print v_vc1
print v_vc2
print v_en
print v_ds1
print v_ds3

* BIAS_GEN DEVICES
* Only on the schematic, because an extracted bias_gen has its devices renumbered.
if inner > 0
  let sat_m2r = @n.xbias.xm2r.nsg13_lv_nmos[vsat]
  let sat_m4r = @n.xbias.xm4r.nsg13_lv_nmos[vsat]
  let sat_ma = @n.xbias.xma.nsg13_lv_nmos[vsat]
  let sat_mb = @n.xbias.xmb.nsg13_lv_nmos[vsat]
  let sat_mac = @n.xbias.xmac.nsg13_lv_nmos[vsat]
  let sat_mbc = @n.xbias.xmbc.nsg13_lv_nmos[vsat]
  let sat_mpb = @n.xbias.xmpb.nsg13_lv_pmos[vsat]
  let sat_mp1 = @n.xbias.xmp1.nsg13_lv_pmos[vsat]
  let sat_mpc1 = @n.xbias.xmpc1.nsg13_lv_pmos[vsat]
  let sat_mpc2 = @n.xbias.xmpc2.nsg13_lv_pmos[vsat]
  let sat_mpa = @n.xbias.xmpa.nsg13_lv_pmos[vsat]
  let sat_mp3 = @n.xbias.xmp3.nsg13_lv_pmos[vsat]
  let sat_mpdet = @n.xbias.xmpdet.nsg13_lv_pmos[vsat]
  let sat_m1r = @n.xbias.xm1r.nsg13_lv_nmos[vsat]
  let sat_m3r = @n.xbias.xm3r.nsg13_lv_nmos[vsat]
  let sat_mc1 = @n.xbias.xmc1.nsg13_lv_nmos[vsat]
  let sat_mc2 = @n.xbias.xmc2.nsg13_lv_nmos[vsat]
  let sat_mdet = @n.xbias.xmdet.nsg13_lv_nmos[vsat]
  print sat_m2r
  print sat_m4r
  print sat_ma
  print sat_mb
  print sat_mac
  print sat_mbc
  print sat_mpb
  print sat_mp1
  print sat_mpc1
  print sat_mpc2
  print sat_mpa
  print sat_mp3
  print sat_mpdet
  print sat_m1r
  print sat_m3r
  print sat_mc1
  print sat_mc2
  print sat_mdet
end

* START-UP
* Runs only when the deck sets tstop; the waveforms go to a file for the settling figures.
if tstop > 0
  tran 0.5n $&tstop 0 2n
  let i_bias = -i(vvdd)
  let i_first = -i(vfilt)
  let i_second = -i(vline)
  wrdata tb_bias_tran.txt v(vdd) v(pd) v(gl) v(g) v(vb3) v(vc1) v(vc2) v(en) i_bias i_first i_second
end
.endc"}
