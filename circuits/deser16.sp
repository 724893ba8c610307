* TSPC 1:16 deserialiser

.subckt deser16_inv a y vdd gnd wn=0.4u wp=0.8u
xmn y a gnd gnd sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}    $ sized by caller
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}    $ twice wn for equal edges
.ends deser16_inv

.subckt deser16_tspc d ck q vdd gnd
* sample d while ck is low
xm1 x1 d vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u     $ stacked pull-up, twice the nmos
xm2 n1 ck x1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u     $ stacked pull-up
xm3 n1 d gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ small, d is a TSPC output

* precharge n2 while ck is low, evaluate on the rising edge
xm4 n2 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ precharge in a quarter period
xm5 n2 n1 x2 gnd sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u     $ fast discharge ahead of the output stage
xm6 x2 ck gnd gnd sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u    $ same

* hold qb while ck is low
xm7 qb n2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u    $ output pull-up
xm8 qb ck x3 gnd sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u     $ weak, limits the glitch before n2 falls
xm9 x3 n2 gnd gnd sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u    $ same

* restore polarity and isolate the dynamic node
xout qb q vdd gnd deser16_inv wn=0.3u wp=0.6u
.ends deser16_tspc

.subckt deser16_flop d c cb q vdd gnd
* master, transparent while c is low
xmt1 d cb m gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ minimum transmission gate
xmt2 d c m vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ same
xmi m mb vdd gnd deser16_inv wn=0.3u wp=0.6u
xmf1 m c k1 gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak keeper
xmf2 k1 mb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
xmf3 m cb k2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak keeper
xmf4 k2 mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper

* slave, transparent while c is high
xst1 mb c s gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ minimum transmission gate
xst2 mb cb s vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ same
xsi s q vdd gnd deser16_inv wn=0.3u wp=0.6u
xsf1 s cb k3 gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak keeper
xsf2 k3 q gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak keeper
xsf3 s c k4 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak keeper
xsf4 k4 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak keeper
.ends deser16_flop

.subckt deser16_latch d wb w rst q vdd gnd
* pass d while the word clock is low
xt1 d wb s gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ minimum transmission gate
xt2 d w s vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ same
xi s sb vdd gnd deser16_inv wn=0.3u wp=0.6u
xf1 s w k1 gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ weak keeper
xf2 k1 sb gnd gnd sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak keeper
xf3 s wb k2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ weak keeper
xf4 k2 sb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak keeper

* drive q, held low during reset
xn1 q sb gnd gnd sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ drives the logic input wire
xn2 q rst gnd gnd sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ same
xp1 xp sb vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u    $ two in series, four times wn
xp2 q rst xp vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u     $ same
.ends deser16_latch

.subckt deser16 d clk rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 word_clk load vdd gnd
* buffer the bit clock
xck1 clk ck1 vdd gnd deser16_inv wn=0.5u wp=1u         $ the only load on clk2
xck2 ck1 ck2 vdd gnd deser16_inv wn=1.2u wp=2.4u       $ fan-out of about three a stage
xck3 ck2 ckb vdd gnd deser16_inv wn=3u wp=6u
xck4 ckb ck vdd gnd deser16_inv wn=8u wp=16u           $ sixteen TSPC clock inputs and 80 um
xwck ck gnd cparasitic c=8f                            $ along sixteen cells, 80 um

* Delay d as the clock buffer delays ck, so the capture stays centred on the
* clk pin. The chain is the clock buffer scaled by 0.3 with its load.
xdl1 d db1 vdd gnd deser16_inv wn=0.15u wp=0.3u
xdl2 db1 db2 vdd gnd deser16_inv wn=0.36u wp=0.72u
xdl3 db2 db3 vdd gnd deser16_inv wn=0.9u wp=1.8u
xdl4 db3 dl vdd gnd deser16_inv wn=2.4u wp=4.8u
xcdl dl gnd cap_cmim w=3.6u l=3.6u                     $ 20 fF, 0.3 of the ck load less one TSPC input

* Retime load on the falling edge of clk, taken after three buffer stages so
* that ld tracks the delay of ck. The word register then loads half a period
* after the shift register moves, whatever the route of load.
xlr load ckb ldr vdd gnd deser16_tspc
xld1 ldr ldb vdd gnd deser16_inv wn=1u wp=2u
xld2 ldb ld vdd gnd deser16_inv wn=1u wp=2u            $ sixteen flops and 80 um
xwld ld gnd cparasitic c=8f                            $ 80 um
xwldb ldb gnd cparasitic c=8f                          $ 80 um

* buffer the word clock
xwc1 word_clk wb vdd gnd deser16_inv wn=0.5u wp=1u
xwc2 wb w vdd gnd deser16_inv wn=1u wp=2u
xww w gnd cparasitic c=8f                              $ 80 um
xwwb wb gnd cparasitic c=8f                            $ 80 um
xwrst rst gnd cparasitic c=8f                          $ 80 um

* shift register, s15 holds the earliest bit
xs0 dl ck s0 vdd gnd deser16_tspc
xs1 s0 ck s1 vdd gnd deser16_tspc
xs2 s1 ck s2 vdd gnd deser16_tspc
xs3 s2 ck s3 vdd gnd deser16_tspc
xs4 s3 ck s4 vdd gnd deser16_tspc
xs5 s4 ck s5 vdd gnd deser16_tspc
xs6 s5 ck s6 vdd gnd deser16_tspc
xs7 s6 ck s7 vdd gnd deser16_tspc
xs8 s7 ck s8 vdd gnd deser16_tspc
xs9 s8 ck s9 vdd gnd deser16_tspc
xs10 s9 ck s10 vdd gnd deser16_tspc
xs11 s10 ck s11 vdd gnd deser16_tspc
xs12 s11 ck s12 vdd gnd deser16_tspc
xs13 s12 ck s13 vdd gnd deser16_tspc
xs14 s13 ck s14 vdd gnd deser16_tspc
xs15 s14 ck s15 vdd gnd deser16_tspc

* capture the word on the rising edge of load
xc0 s15 ld ldb c0 vdd gnd deser16_flop
xc1 s14 ld ldb c1 vdd gnd deser16_flop
xc2 s13 ld ldb c2 vdd gnd deser16_flop
xc3 s12 ld ldb c3 vdd gnd deser16_flop
xc4 s11 ld ldb c4 vdd gnd deser16_flop
xc5 s10 ld ldb c5 vdd gnd deser16_flop
xc6 s9 ld ldb c6 vdd gnd deser16_flop
xc7 s8 ld ldb c7 vdd gnd deser16_flop
xc8 s7 ld ldb c8 vdd gnd deser16_flop
xc9 s6 ld ldb c9 vdd gnd deser16_flop
xc10 s5 ld ldb c10 vdd gnd deser16_flop
xc11 s4 ld ldb c11 vdd gnd deser16_flop
xc12 s3 ld ldb c12 vdd gnd deser16_flop
xc13 s2 ld ldb c13 vdd gnd deser16_flop
xc14 s1 ld ldb c14 vdd gnd deser16_flop
xc15 s0 ld ldb c15 vdd gnd deser16_flop

* launch the word on the falling edge of word_clk
xq0 c0 wb w rst q0 vdd gnd deser16_latch
xq1 c1 wb w rst q1 vdd gnd deser16_latch
xq2 c2 wb w rst q2 vdd gnd deser16_latch
xq3 c3 wb w rst q3 vdd gnd deser16_latch
xq4 c4 wb w rst q4 vdd gnd deser16_latch
xq5 c5 wb w rst q5 vdd gnd deser16_latch
xq6 c6 wb w rst q6 vdd gnd deser16_latch
xq7 c7 wb w rst q7 vdd gnd deser16_latch
xq8 c8 wb w rst q8 vdd gnd deser16_latch
xq9 c9 wb w rst q9 vdd gnd deser16_latch
xq10 c10 wb w rst q10 vdd gnd deser16_latch
xq11 c11 wb w rst q11 vdd gnd deser16_latch
xq12 c12 wb w rst q12 vdd gnd deser16_latch
xq13 c13 wb w rst q13 vdd gnd deser16_latch
xq14 c14 wb w rst q14 vdd gnd deser16_latch
xq15 c15 wb w rst q15 vdd gnd deser16_latch
.ends deser16
