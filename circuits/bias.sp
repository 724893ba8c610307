* Bias current distribution

* one 50 uA output, cascoded so its own node moves no other branch
.subckt bias_branch out vcc vgate vcasc gnd
xmsrc mid vgate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=1 as=10.6p ad=7.6p ps=62.1u pd=41.5u     $ 0.12 V overdrive keeps the stack under 0.6 V
xmcas out vcasc mid vcc sg13_hv_pmos w=40u l=1u ng=4 m=1 as=10.6p ad=7.6p ps=62.1u pd=41.5u     $ cascode for output resistance
xcw out gnd cparasitic c=30f                                                                   $ 300 um route to the block, estimate
.ends bias_branch

.subckt bias iref ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 ibias9 ibias10 ibias11 ibias12 ibias13 ibias14 ibias15 ibias16 ibias17 ibias18 ibias19 ibias20 ibias21 ibias22 ibias23 ibias24 ibias25 ibias26 ibias27 ibias28 ibias29 ibias30 ibias31 ibias32 ibias33 ibias34 ibias35 ibias36 ibias37 ibias38 ibias39 ibias40 ibias41 ibias42 ibias43 ibias44 ibias45 ibias46 ibias47 ibias48 ibias49 ibias50 ibias51 vcc vdd gnd
* take iref, pin held near vcc - 0.3 V to keep the source leakage small
xmin refd vcasc iref vcc sg13_hv_pmos w=40u l=1u ng=4 m=2 as=10.6p ad=7.6p ps=62.1u pd=41.5u   $ 100 uA common gate
xmnc0 refd refd refs gnd sg13_hv_nmos w=20u l=1u ng=4 m=2 as=5.3p ad=3.8p ps=32.1u pd=21.5u    $ cascode diode, 100 uA
xmn0 refs refs gnd gnd sg13_hv_nmos w=20u l=1u ng=4 m=2 as=5.3p ad=3.8p ps=32.1u pd=21.5u      $ diode, 100 uA

* sink 50 uA each for the pmos reference and the cascode bias
xmnc1 vgate refd n1 gnd sg13_hv_nmos w=20u l=1u ng=4 m=1 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmn1 n1 refs gnd gnd sg13_hv_nmos w=20u l=1u ng=4 m=1 as=5.3p ad=3.8p ps=32.1u pd=21.5u        $ half of the diode, 50 uA
xmnc2 vcasc refd n2 gnd sg13_hv_nmos w=20u l=1u ng=4 m=1 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmn2 n2 refs gnd gnd sg13_hv_nmos w=20u l=1u ng=4 m=1 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* pmos reference branch, gate taken from the cascode drain
xmpr pmid vgate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=1 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xmpc vgate vcasc pmid vcc sg13_hv_pmos w=40u l=1u ng=4 m=1 as=10.6p ad=7.6p ps=62.1u pd=41.5u

* cascode gate one overdrive below the source device gate
xmpb vcasc vcasc vcc vcc sg13_hv_pmos w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u      $ W/L an eighth of the unit

* hold both gate lines against a struck output
xcgate vgate vcc cap_cmim w=26u l=26u                                                           $ 1 pF
xccasc vcasc vcc cap_cmim w=26u l=26u
xcwg vgate gnd cparasitic c=52f                                                                 $ 520 um along the branch row
xcwc vcasc gnd cparasitic c=52f

* outputs

xbr0 ibias0 vcc vgate vcasc gnd bias_branch
xbr1 ibias1 vcc vgate vcasc gnd bias_branch
xbr2 ibias2 vcc vgate vcasc gnd bias_branch
xbr3 ibias3 vcc vgate vcasc gnd bias_branch
xbr4 ibias4 vcc vgate vcasc gnd bias_branch
xbr5 ibias5 vcc vgate vcasc gnd bias_branch
xbr6 ibias6 vcc vgate vcasc gnd bias_branch
xbr7 ibias7 vcc vgate vcasc gnd bias_branch
xbr8 ibias8 vcc vgate vcasc gnd bias_branch
xbr9 ibias9 vcc vgate vcasc gnd bias_branch
xbr10 ibias10 vcc vgate vcasc gnd bias_branch
xbr11 ibias11 vcc vgate vcasc gnd bias_branch
xbr12 ibias12 vcc vgate vcasc gnd bias_branch
xbr13 ibias13 vcc vgate vcasc gnd bias_branch
xbr14 ibias14 vcc vgate vcasc gnd bias_branch
xbr15 ibias15 vcc vgate vcasc gnd bias_branch
xbr16 ibias16 vcc vgate vcasc gnd bias_branch
xbr17 ibias17 vcc vgate vcasc gnd bias_branch
xbr18 ibias18 vcc vgate vcasc gnd bias_branch
xbr19 ibias19 vcc vgate vcasc gnd bias_branch
xbr20 ibias20 vcc vgate vcasc gnd bias_branch
xbr21 ibias21 vcc vgate vcasc gnd bias_branch
xbr22 ibias22 vcc vgate vcasc gnd bias_branch
xbr23 ibias23 vcc vgate vcasc gnd bias_branch
xbr24 ibias24 vcc vgate vcasc gnd bias_branch
xbr25 ibias25 vcc vgate vcasc gnd bias_branch
xbr26 ibias26 vcc vgate vcasc gnd bias_branch
xbr27 ibias27 vcc vgate vcasc gnd bias_branch
xbr28 ibias28 vcc vgate vcasc gnd bias_branch
xbr29 ibias29 vcc vgate vcasc gnd bias_branch
xbr30 ibias30 vcc vgate vcasc gnd bias_branch
xbr31 ibias31 vcc vgate vcasc gnd bias_branch
xbr32 ibias32 vcc vgate vcasc gnd bias_branch
xbr33 ibias33 vcc vgate vcasc gnd bias_branch
xbr34 ibias34 vcc vgate vcasc gnd bias_branch
xbr35 ibias35 vcc vgate vcasc gnd bias_branch
xbr36 ibias36 vcc vgate vcasc gnd bias_branch
xbr37 ibias37 vcc vgate vcasc gnd bias_branch
xbr38 ibias38 vcc vgate vcasc gnd bias_branch
xbr39 ibias39 vcc vgate vcasc gnd bias_branch
xbr40 ibias40 vcc vgate vcasc gnd bias_branch
xbr41 ibias41 vcc vgate vcasc gnd bias_branch
xbr42 ibias42 vcc vgate vcasc gnd bias_branch
xbr43 ibias43 vcc vgate vcasc gnd bias_branch
xbr44 ibias44 vcc vgate vcasc gnd bias_branch
xbr45 ibias45 vcc vgate vcasc gnd bias_branch
xbr46 ibias46 vcc vgate vcasc gnd bias_branch
xbr47 ibias47 vcc vgate vcasc gnd bias_branch
xbr48 ibias48 vcc vgate vcasc gnd bias_branch
xbr49 ibias49 vcc vgate vcasc gnd bias_branch
xbr50 ibias50 vcc vgate vcasc gnd bias_branch
xbr51 ibias51 vcc vgate vcasc gnd bias_branch

.ends bias
