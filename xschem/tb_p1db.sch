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
C {vsource.sym} -350 380 0 0 {name=V1 value="dc 0 sin(0 0 \{band.p1db\}) portnum 1 z0 50"}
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
C {vsource.sym} 400 460 0 0 {name=Vvdd value=\{vdd\}}
C {gnd.sym} 400 490 0 0 {name=l14 lab=GND}
C {lab_pin.sym} 550 250 1 0 {name=l15 sig_type=std_logic lab=PD}
C {vsource.sym} 550 300 0 0 {name=Vpd value=0}
C {gnd.sym} 550 330 0 0 {name=l16 lab=GND}
C {code_shown.sym} 700 -300 0 0 {name=control only_toplevel=false value="* Starting levels for the first Newton step, which can otherwise run away and make the rppd model warn about vmax.
* They are fixed levels of the 1.2 V design, because the CACE template that copies this bench is not sized.
.nodeset v(xdut.xcore.gl)=0.6 v(xdut.xcore.vb3)=0.6 v(xdut.xcore.vc1)=0.9 v(xdut.vc2)=0.9 v(xdut.xcore.vdd1)=1.2 v(xdut.xcore.en)=1.2
.control
set num_threads=1

* INPUT POWERS
* Available power of the 50 ohm source in dBm, lowest first. The lowest sets the small-signal gain.
compose pin_dbm values (-30) (-18) (-15) (-12) (-9) (-6)
let settle_periods = 5
let window_periods = 5

* GAIN AT EACH POWER
* linearize puts each run on a grid of a hundredth of the carrier's period, so a period is exactly
* 100 points and the single-bin sums over whole periods leave the harmonics out.
let carrier_hz = \{band.p1db\}
let points = 100
let step = 1/(carrier_hz*points)
let first = settle_periods*points
let last = first + window_periods*points - 1
let tstop = (settle_periods + window_periods)/carrier_hz
let count = length(pin_dbm)
let gain_a_db = 0*pin_dbm
let gain_b_db = 0*pin_dbm
let k = 0
while k < count
  let amplitude = sqrt(8*50*1e-3*10^(pin_dbm[k]/10))
  alter @v1[sin] = [ 0 $&amplitude $&carrier_hz ]
  tran $&step $&tstop 0 $&step
  linearize v(p2) v(p3)
  let phase = 2*pi*carrier_hz*time[first,last]
  let wave_a = v(p2)[first,last]
  let wave_b = v(p3)[first,last]
  let fundamental_a = 2*sqrt(mean(wave_a*cos(phase))^2 + mean(wave_a*sin(phase))^2)
  let fundamental_b = 2*sqrt(mean(wave_b*cos(phase))^2 + mean(wave_b*sin(phase))^2)
  * The constants plot keeps the gains, because both plots of this run are destroyed below.
  let const.gain_a_db[k] = 20*log10(2*fundamental_a/amplitude)
  let const.gain_b_db[k] = 20*log10(2*fundamental_b/amplitude)
  destroy $curplot
  destroy $curplot
  let k = k + 1
end
print pin_dbm gain_a_db gain_b_db
let ss_gain_a_db = gain_a_db[0]
let ss_gain_b_db = gain_b_db[0]
print ss_gain_a_db
print ss_gain_b_db

* 1 DB POINT OF EACH OUTPUT
* Interpolated in dBm between the first power whose gain has fallen 1 dB and the power below it
let drop_a = gain_a_db[0] - gain_a_db
let drop_b = gain_b_db[0] - gain_b_db
let found_a = 0
let found_b = 0
let k = 1
while k < count
  if found_a = 0 and drop_a[k] ge 1
    let p1db_a_dbm = pin_dbm[k-1] + (pin_dbm[k] - pin_dbm[k-1])*(1 - drop_a[k-1])/(drop_a[k] - drop_a[k-1])
    let found_a = 1
  end
  if found_b = 0 and drop_b[k] ge 1
    let p1db_b_dbm = pin_dbm[k-1] + (pin_dbm[k] - pin_dbm[k-1])*(1 - drop_b[k-1])/(drop_b[k] - drop_b[k-1])
    let found_b = 1
  end
  let k = k + 1
end

* DEAD OUTPUT
* A gain that is not finite at any power (log of a zero fundamental) leaves both points undecided.
* Write lt, because let reads < as a redirection.
let finite = 1
let k = 0
while k < count
  let finite = finite*(abs(gain_a_db[k]) lt 1e30)*(abs(gain_b_db[k]) lt 1e30)
  let k = k + 1
end
if finite = 0
  let found_a = 0
  let found_b = 0
end

* LOWER OUTPUT
* An output that stays within 1 dB up to the top power compresses above the other one.
* With neither bracketed p1db_dbm stays unprinted, so its row fails.
if found_a
  print p1db_a_dbm
  let p1db_dbm = p1db_a_dbm
end
if found_b
  print p1db_b_dbm
  let p1db_dbm = p1db_b_dbm
  if found_a
    if p1db_a_dbm lt p1db_b_dbm
      let p1db_dbm = p1db_a_dbm
    end
  end
end
if found_a or found_b
  print p1db_dbm
end
.endc"}
