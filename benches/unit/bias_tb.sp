* Bias block testbench

.include corner.sp
.include ../../circuits/bias.sp
.param vout=1.0
.param qstrike=0

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* reference current with the source's own 1 Mohm
iref vcc iref 100u
rref vcc iref 1meg

* branch under test held by a swept source, strike target on branch 5
vout ibias0 0 {vout}
bstrike ibias5 0 i={time > 100p ? qstrike/15p*(exp(-(time-100p)/20p) - exp(-(time-100p)/5p)) : 0}

* every other branch into a block reference diode
.subckt block_reference in gnd
xmref in in gnd gnd sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.4u pd=10.8u
.ends block_reference
vsense ibias1 sense1 0
xld1 sense1 0 block_reference
xld2 ibias2 0 block_reference
xld3 ibias3 0 block_reference
xld4 ibias4 0 block_reference
xld5 ibias5 0 block_reference
xld6 ibias6 0 block_reference
xld7 ibias7 0 block_reference
xld8 ibias8 0 block_reference
xld9 ibias9 0 block_reference
xld10 ibias10 0 block_reference
xld11 ibias11 0 block_reference
xld12 ibias12 0 block_reference
xld13 ibias13 0 block_reference
xld14 ibias14 0 block_reference
xld15 ibias15 0 block_reference
xld16 ibias16 0 block_reference
xld17 ibias17 0 block_reference
xld18 ibias18 0 block_reference
xld19 ibias19 0 block_reference
xld20 ibias20 0 block_reference
xld21 ibias21 0 block_reference
xld22 ibias22 0 block_reference
xld23 ibias23 0 block_reference
xld24 ibias24 0 block_reference
xld25 ibias25 0 block_reference
xld26 ibias26 0 block_reference
xld27 ibias27 0 block_reference
xld28 ibias28 0 block_reference
xld29 ibias29 0 block_reference
xld30 ibias30 0 block_reference
xld31 ibias31 0 block_reference
xld32 ibias32 0 block_reference
xld33 ibias33 0 block_reference
xld34 ibias34 0 block_reference
xld35 ibias35 0 block_reference
xld36 ibias36 0 block_reference
xld37 ibias37 0 block_reference
xld38 ibias38 0 block_reference
xld39 ibias39 0 block_reference
xld40 ibias40 0 block_reference
xld41 ibias41 0 block_reference
xld42 ibias42 0 block_reference
xld43 ibias43 0 block_reference
xld44 ibias44 0 block_reference
xld45 ibias45 0 block_reference
xld46 ibias46 0 block_reference
xld47 ibias47 0 block_reference
xld48 ibias48 0 block_reference
xld49 ibias49 0 block_reference
xld50 ibias50 0 block_reference
xld51 ibias51 0 block_reference

xdut iref ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 ibias9 ibias10 ibias11 ibias12 ibias13
+ ibias14 ibias15 ibias16 ibias17 ibias18 ibias19 ibias20 ibias21 ibias22 ibias23 ibias24 ibias25 ibias26 ibias27
+ ibias28 ibias29 ibias30 ibias31 ibias32 ibias33 ibias34 ibias35 ibias36 ibias37 ibias38 ibias39 ibias40 ibias41
+ ibias42 ibias43 ibias44 ibias45 ibias46 ibias47 ibias48 ibias49 ibias50 ibias51 vcc vdd 0 bias

.control
let failures = 0

* sweep the branch across its compliance range
op
let supply_ma = -i(vcc)*1000
let iref_v = v(iref)
let gate_v = v(xdut.vgate)
let cascode_v = v(xdut.vcasc)
let load_v = v(ibias1)
let mid_v = v(xdut.xbr1.mid)
let vtop = v(vcc) - 0.6
set vtop = "$&vtop"
let vstep = (vtop - 0.3)/100
set vstep = "$&vstep"
let vlast = vtop - 1e-4
set vlast = "$&vlast"
print supply_ma iref_v gate_v cascode_v mid_v load_v
dc vout 0.3 $vtop $vstep
let ibranch = i(vout)*1e6
meas dc branch_max_ua max ibranch
meas dc branch_min_ua min ibranch
meas dc branch_low_ua find ibranch at=0.3
meas dc branch_mid_ua find ibranch at=1.0
meas dc branch_top_ua find ibranch at=$vlast
let error_high_pct = (branch_max_ua - 50)/50*100
let error_low_pct = (branch_min_ua - 50)/50*100
let rout_mohm = ($vtop - 0.3)/(branch_low_ua - branch_top_ua)
print branch_max_ua branch_min_ua branch_low_ua branch_mid_ua branch_top_ua error_high_pct error_low_pct rout_mohm

* strike branch 5 with 100 fC and watch branch 1
alterparam qstrike=100f
reset
tran 0.5p 600p
meas tran sense_base find i(vsense) at=95p
meas tran sense_max max i(vsense) from=100p to=600p
meas tran sense_min min i(vsense) from=100p to=600p
meas tran struck_min min v(ibias5) from=100p to=600p
meas tran gate_max max v(xdut.vgate) from=100p to=600p
meas tran gate_min min v(xdut.vgate) from=100p to=600p
let strike_neighbour_ua = max(abs(sense_max - sense_base), abs(sense_min - sense_base))*1e6
let strike_gate_mv = (gate_max - gate_min)*1000
let struck_node_v = struck_min
print strike_neighbour_ua strike_gate_mv struck_node_v
.endc
.end
