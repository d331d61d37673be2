* gain cell transconductance against gm1 R1 gm3 at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include NETLIST
xdut vdd1 0 g vc1 vb3 ld1_1 ld1_2 lg_a lg_b ld2_a ld2_b gain_cell

* BIAS
vdd vdd 0 {bias.vdd}
vdd1 vdd1 0 {bias.vdd}
ifirst vdd replica1 {bias.i_first}
xreplica1 replica1 replica1 0 0 sg13_lv_nmos w={gain_cell.m1_w} l={gain_cell.m1_l} ng={gain_cell.m1_ng}
rfeed replica1 g 10k
isecond vdd vb3 {bias.i_second}
xreplica3 vb3 vb3 0 0 sg13_lv_nmos w={gain_cell.m3_w} l={gain_cell.m3_l} ng={gain_cell.m3_ng}
vc1 vc1 0 {bias.v_cascode1}
vc2 vc2 0 {bias.v_cascode2}

* SPIRALS AND DRAIN TAPS
lld1 ld1_1 ld1_2 {spirals.ld1}
lga vc2 lg_a {spirals.lg}
lgb vc2 lg_b {spirals.lg}
vla la 0 {bias.v_drain_line}
vlb lb 0 {bias.v_drain_line}
rla ld2_a la 25
rlb ld2_b lb 25
vin in 0 dc 0 ac 1
cin in g 100p

.control
set num_threads=1
op
let gm1 = @n.xdut.xm1.nsg13_lv_nmos[gm]
let gm3 = @n.xdut.xm3a.nsg13_lv_nmos[gm]
let r1 = (v(vdd1) - v(ld1_1))/(-i(vdd1))
echo "gm1_s = $&gm1"
echo "gm3_s = $&gm3"
echo "r1_ohm = $&r1"
ac lin 1 1G 1G
let gm = abs(v(ld2_a)/v(g))/25
echo "gm_1g_s = $&gm"
.endc
.end
