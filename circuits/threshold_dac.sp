* Sampler threshold DAC

* Decoder gates on vdd
.subckt dac_inv a y vdd gnd
xmn y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum static gate
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the nmos for mobility
.ends dac_inv

.subckt dac_nand2 a b y vdd gnd
xmna y a mid gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ two in series
xmnb mid b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ two in series
xmpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one in parallel
xmpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one in parallel
.ends dac_nand2

.subckt dac_nand3 a b c y vdd gnd
xmna y a m1 gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ three in series
xmnb m1 b m2 gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ three in series
xmnc m2 c gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u $ three in series
xmpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one in parallel
xmpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one in parallel
xmpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one in parallel
.ends dac_nand3

.subckt dac_nor2 a b y vdd gnd
xmna y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ one in parallel
xmnb y b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ one in parallel
xmpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ two in series
xmpb y b mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ two in series
.ends dac_nor2

.subckt dac_nor3 a b c y vdd gnd
xmna y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ one in parallel
xmnb y b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ one in parallel
xmnc y c gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ one in parallel
xmpa m1 a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ three in series
xmpb m2 b m1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ three in series
xmpc y c m2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ three in series
.ends dac_nor3

* y = not(a and b or c)
.subckt dac_aoi21 a b c y vdd gnd
xmna y a mid gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ two in series
xmnb mid b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ two in series
xmnc y c gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ one alone
xmpc top c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ two in series
xmpa y a top vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ two in series
xmpb y b top vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ two in series
.ends dac_aoi21

* y = not((a or b) and c)
.subckt dac_oai21 a b c y vdd gnd
xmna mid a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ two in series
xmnb mid b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ two in series
xmnc y c mid gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ two in series
xmpa top a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ two in series
xmpb y b top vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ two in series
xmpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ one alone
.ends dac_oai21

* Unit cell, n copies in parallel
.subckt dac_cell outp outn on off bl gnd n=1
xqsink c bl e gnd npn13G2 Nx=1 m={n} $ 2.5 uA unit sink, flat from 0.2 V up
xrsink e gnd gnd rppd w=0.5u l=20u m={n} $ 10 kohm, 25 mV degeneration for matching
xmsp outp off c gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u m={n} $ small switch keeps the emitter node light
xmsn outn on c gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u m={n} $ small switch keeps the emitter node light
.ends dac_cell

.subckt threshold_dac code0 code1 code2 code3 code4 code5 code6 outp outn vcc vdd gnd iref

* Mirror iref into 20 reference units
xqref cref bl eref gnd npn13G2 Nx=1 m=20 $ 20 units take the 50 uA reference
xrref eref gnd gnd rppd w=0.5u l=20u m=20 $ same degeneration as the unit
xrcref iref cref gnd rppd w=0.5u l=14.5u $ 7.5 kohm, holds xqref under BVCEO at the cold corners
xqhelp chelp iref bl gnd npn13G2 Nx=1 $ beta helper for 148 unit bases
xrchelp vcc chelp gnd rppd w=0.5u l=167.1u $ 85 kohm, holds xqhelp under BVCEO at fast_hot
xrpull bl gnd gnd rhigh w=0.5u l=30u $ 97 kohm, 7 uA keeps the helper on
xcbl bl gnd cparasitic c=10f $ bias line across the array, 100 um

* Buffer the binary bits
xi0a code0 b0n vdd gnd dac_inv
xi0b b0n b0 vdd gnd dac_inv
xi1a code1 b1n vdd gnd dac_inv
xi1b b1n b1 vdd gnd dac_inv
xi2a code2 b2n vdd gnd dac_inv
xi2b b2n b2 vdd gnd dac_inv
xi3a code3 b3n vdd gnd dac_inv
xi3b b3n b3 vdd gnd dac_inv

* Decode the upper bits to thermometer
xd1 code6 code5 code4 t1n vdd gnd dac_nor3
xd2 code6 code5 t2n vdd gnd dac_nor2
xd3 code5 code4 code6 t3n vdd gnd dac_aoi21
xd4 code6 t4n vdd gnd dac_inv
xd5 code5 code4 code6 t5n vdd gnd dac_oai21
xd6 code6 code5 t6n vdd gnd dac_nand2
xd7 code6 code5 code4 t7n vdd gnd dac_nand3
xt1 t1n t1 vdd gnd dac_inv
xt2 t2n t2 vdd gnd dac_inv
xt3 t3n t3 vdd gnd dac_inv
xt4 t4n t4 vdd gnd dac_inv
xt5 t5n t5 vdd gnd dac_inv
xt6 t6n t6 vdd gnd dac_inv
xt7 t7n t7 vdd gnd dac_inv

* Steer the binary segments
xc0 outp outn b0 b0n bl gnd dac_cell n=1
xc1 outp outn b1 b1n bl gnd dac_cell n=2
xc2 outp outn b2 b2n bl gnd dac_cell n=4
xc3 outp outn b3 b3n bl gnd dac_cell n=8

* Steer the thermometer segments
xs1 outp outn t1 t1n bl gnd dac_cell n=16
xs2 outp outn t2 t2n bl gnd dac_cell n=16
xs3 outp outn t3 t3n bl gnd dac_cell n=16
xs4 outp outn t4 t4n bl gnd dac_cell n=16
xs5 outp outn t5 t5n bl gnd dac_cell n=16
xs6 outp outn t6 t6n bl gnd dac_cell n=16
xs7 outp outn t7 t7n bl gnd dac_cell n=16

* Tie one unit to outp
* It puts code 64 at zero threshold, with 128 - code units on outp against code units on outn.
xcfix outp outn gnd vdd bl gnd dac_cell n=1

* Load the rails with their wire
xcwp outp gnd cparasitic c=16f $ switch rail across the array and route to the sampler, 160 um
xcwn outn gnd cparasitic c=16f $ switch rail across the array and route to the sampler, 160 um
.ends threshold_dac
