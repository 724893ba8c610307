* TSPC word clock divider

.subckt word_divider_inv a y vdd gnd wn=0.4u wp=0.8u
xmn y a gnd gnd sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}    $ sized by caller
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}    $ twice wn for equal edges
.ends word_divider_inv

.subckt word_divider_tspc d ck rstb q vdd gnd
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

* Clear while rstb is low, for either clock level. A high n1 discharges n2
* while ck is high, and qb, which floats while ck is low, is held high. Both
* pull-ups fight only until d has gone low, because the stage before is cleared too.
xmr1 n1 rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ small, little load on n1
xmr2 qb rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ small, little load on qb

* restore polarity and isolate the dynamic node
xout qb q vdd gnd word_divider_inv wn=0.3u wp=0.6u
.ends word_divider_tspc

.subckt word_divider_majority a b c yb vdd gnd
* inverted majority, mirror form
xn1 yb a x1 gnd sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u    $ a and b in series
xn2 x1 b gnd gnd sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u    $ same
xn3 yb c x2 gnd sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u    $ c, then a or b
xn4 x2 a gnd gnd sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u    $ same
xn5 x2 b gnd gnd sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u    $ same
xp1 yb a y1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u     $ mirror of the pull-down, twice wn
xp2 y1 b vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u    $ same
xp3 yb c y2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u     $ same
xp4 y2 a vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u    $ same
xp5 y2 b vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u    $ same
.ends word_divider_majority

.subckt word_divider clk rst word_clk load vdd gnd
* buffer the bit clock, both phases
xck1 clk ck1 vdd gnd word_divider_inv wn=0.5u wp=1u     $ the only load on clk2
xck2 ck1 ck2 vdd gnd word_divider_inv wn=1.2u wp=2.4u   $ fan-out of about three a stage
xck3 ck2 ckb vdd gnd word_divider_inv wn=2u wp=4u       $ the retiming cell and xck4
xck4 ckb ck vdd gnd word_divider_inv wn=5u wp=10u       $ nine TSPC cells and 40 um

* invert rst for the clear of every cell
xrst rst rstb vdd gnd word_divider_inv wn=0.5u wp=1u    $ eighteen 0.3 um gates and 40 um
xwrstb rstb gnd cparasitic c=4f                         $ along nine cells, 40 um

* Feed back through a NOR so that d0 is low during reset. Stage 0 then
* clears without a fight, and the ring starts from zero on release.
xn1 d0 q7 gnd gnd sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u    $ NOR pull-down
xn2 d0 rst gnd gnd sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u   $ same
xp1 xp rst vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=4.56u pd=4.56u   $ two in series, four times wn
xp2 d0 q7 xp vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=4.56u pd=4.56u     $ same
xwrst rst gnd cparasitic c=3f                                                          $ 30 um

* Johnson counter, divide by sixteen
xj0 d0 ck rstb q0 vdd gnd word_divider_tspc
xj1 q0 ck rstb q1 vdd gnd word_divider_tspc
xj2 q1 ck rstb q2 vdd gnd word_divider_tspc
xj3 q2 ck rstb q3 vdd gnd word_divider_tspc
xj4 q3 ck rstb q4 vdd gnd word_divider_tspc
xj5 q4 ck rstb q5 vdd gnd word_divider_tspc
xj6 d6 ck rstb q6 vdd gnd word_divider_tspc
xj7 q6 ck rstb q7 vdd gnd word_divider_tspc
xwck ck gnd cparasitic c=4f                                                           $ along eight cells, 40 um

* Correct the ring through stage 6, which takes the majority of q5, q6 and
* q1 instead of q5. In the sixteen valid states q6 still follows q5, and from
* any other state the ring is back in the valid cycle within 13 clocks,
* without rst. During reset every input is low, so d6 clears with the ring.
xmaj q5 q6 q1 d6b vdd gnd word_divider_majority
xmajo d6b d6 vdd gnd word_divider_inv wn=0.3u wp=0.6u                                 $ like a cell output
xwq1 q1 gnd cparasitic c=3f                                                           $ q1 to stage 6, 25 um

* Retime q0 on the falling edge of clk. Each deserialiser samples load on a
* falling edge too, and the route delay puts the load edge between the two.
xr0 q0 ckb rstb lr vdd gnd word_divider_tspc

* drive the eight lanes
xl1 lr lb vdd gnd word_divider_inv wn=1u wp=2u
xl2 lb load vdd gnd word_divider_inv wn=4u wp=8u                                      $ 400 um to eight lanes
xw1 q4 wa vdd gnd word_divider_inv wn=1u wp=2u
xw2 wa wc vdd gnd word_divider_inv wn=2u wp=4u
xw3 wc word_clk vdd gnd word_divider_inv wn=6u wp=12u                                 $ eight lanes and the logic
.ends word_divider
