# Deserialiser and word divider

## Design

Each lane has one deser16. Its 2 GHz clock (clk) goes through a chain of four inverters (0.5/1 µm at the pin, then 1.2/2.4, 3/6 and 8/16 µm) that drives the sixteen TSPC cells of the shift register. Data enter on the rising edge of clk and move from s0 towards s15, so s15 holds the earliest bit of a word. The d input passes through a four-inverter copy of the clock buffer scaled by 0.3, with a 20 fF MIM load, so d and ck are delayed alike and the capture stays centred between the clk pin's edges.

The word register has two ranks of static cells. The capture rank is a row of master-slave flip-flops that load the shift register on the rising edge of an internal strobe (ld). The launch rank is a row of latches that are transparent while word_clk is low, so q0 to q15 change on the falling edge of word_clk and hold through its rising edge. q0 is the earliest bit. While rst is high, every q is held low.

The load input is retimed inside deser16 by a TSPC cell on the falling edge of clk, taken from the third buffer stage (ckb) so that ld tracks the delay of ck. ld therefore rises about half a bit after the shift register has moved, however long the route of load is. The shift register runs during reset, so the first word after reset already holds real data.

word_divider is an 8-stage Johnson counter of TSPC cells on the 2 GHz clock, buffered by four inverters like the deserialiser's (the last one 5/10 µm). The ring counts from 00000000 when rst is released, which fixes the word phase. word_clk is the inverted output of stage 4 (125 MHz, 50% duty cycle). load is stage 0 retimed on the falling edge of clk. load rises 3.65 bit clocks before word_clk falls (q4 follows q0 by four clocks, and load is retimed half a clock later through a faster buffer), so the capture rank has settled for 1.8 ns before the launch rank opens.

The ring corrects itself. Stage 6 takes the majority of q5, q6 and q1 instead of q5, through a mirror majority gate (0.4/0.8 µm devices, two in series) and a 0.3/0.6 µm inverter. In the sixteen valid states q6 still follows q5, so the valid sequence, word_clk and load are those of a plain Johnson ring, and every other state reaches the valid cycle within 13 clocks without rst, less than one word period. A strike that knocks the ring out of its sequence therefore costs one or two words, where the plain ring stayed out of its sequence until the next rst. The gate adds no clocked device, so the load on the ring's clock and on clk2 is unchanged, and it taps neither q0 (load) nor q4 (word_clk). Its inputs add gate load to q1, q5 and q6 only, and a 3 fF wire on q1.

The correction is checked on the ring's logic over all 256 states by the bench's `ring_next` and `recovery_clocks` (tests/test_deser_bench.py). The sixteen valid states keep their successors, no state is left out, and the longest recovery is 13 clocks, from 10010010 and 01101101 (q0 first). A plain Johnson ring started in 10100000 never returns. A search over every 3-input function for d0 and every 3-input replacement of one stage's input found only majority gates of this kind (the stage's input, its own output and a third stage, some inverted), none faster than 13 clocks. Stage 6 with q1 and stage 7 with q2 are the two that need no inverted input and leave q0 and q4 alone.

The dividers stop while rst is held, so clk2 can stay high or low for the whole reset, and the ring must be cleared without a clock. Every TSPC cell of the ring and the cell that retimes load therefore has two 0.3 µm PMOS pull-ups, one on n1 and one on qb, driven by rstb (rst through a 0.5/1 µm inverter). While rst is high, every node of the cell is driven and q is low, whatever the clock does:

| ck | n1 | n2 | qb |
|---|---|---|---|
| low | high, pulled up by d low and by the clear | precharged | held high by the clear |
| high | held high by the clear | discharged through the high n1 | pulled up by the low n2 and by the clear |

The feedback still passes through a NOR with rst, so d0 is low during reset. A pull-up then fights a pull-down only while the cell's d is still high, which ends as soon as the cell before it has cleared. No node that holds state floats during reset, so the length of the reset does not matter, even with the leakage of fast_hot. The clear never fights the precharge of n2. In the bad-ring case below, a ring started in 10100000 had every stage output below 10% of vdd within 0.15 ns and load within 0.35 ns, at every corner and either clock level. A clock edge that arrives while the clear is being released can only change stage 0, because every other stage is already cleared and has d low, so the ring stays in a valid state and the word phase moves by one bit clock at most.

| port | direction | description |
|---|---|---|
| d | in | 2 Gb/s CMOS data from the lane's converter |
| clk | in | 2 GHz CMOS clock, one 0.5/1 µm inverter |
| rst | in | high clears q (deser16), and every stage of the Johnson ring and load statically (word_divider) |
| q0 to q15 | out | the word, q0 earliest, changes on the falling edge of word_clk |
| word_clk | in (deser16), out (word_divider) | 125 MHz word clock |
| load | in (deser16), out (word_divider) | 125 MHz strobe, rising 3.65 bit clocks before word_clk falls |

The deser16 port order is `d clk rst q0 ... q15 word_clk load vdd gnd`. The clk pin of both cells loads clk2 with one inverter of 0.5 µm and 1 µm. The dynamic TSPC nodes are refreshed at 2 GHz, and every node that holds data for a word period is static.

Internal nodes you can probe are `s0` to `s15` (shift register), `c0` to `c15` (capture rank), `ck` (buffered clock), `ckb` (its third stage), `dl` (delayed data) and `ld` (capture strobe), for example `v(xdes.s15)`.

## Testbench

benches/deser.py drives one deser16 and the word_divider from PWL sources through 1 kΩ and two inverters sized like the converters' output stages (1.5/3 µm and 5/10 µm for d, 3/6 µm and 10/20 µm for clk), so d and clk have the edges of a converter. The clk node also carries seven more clock inputs and 40 fF of route. Data are PRBS7 from an all-ones seed at 2 Gb/s, changing on the falling edges of the source clock. By default the bench runs four cases one after another, in the order of the table, and prints the figures of each. `--case` runs one of them alone (bad_ring then runs both clock levels).

| case | start | figures |
|---|---|---|
| power_up | supplies ramped from zero, clock running, rst released at 6 ns | `bit_errors`, `bits`, `energy_pj_per_bit` |
| ring_recovery | ring in 10010010 with rst low, clock held low until 1 ns | `ring_recovery_words` |
| bad_ring, clock held low | ring in 10100000 in reset, clock held low until 7 ns | `bad_ring_low_ring_errors`, `bad_ring_low_word_clk_period_errors` |
| bad_ring, clock held high | the same with the clock held high | the same with `bad_ring_high_` |

The bench then prints its own CPU time (`cpu_s`). It fails (exit 1) if a bad-ring case has a ring error or a word clock period error, after printing every figure. Run it by hand with `python3 benches/deser.py --corner typical --rundir /tmp/run`.

### Power-up case

The supplies ramp from zero in 0.5 ns with rst rising alongside, and the transient starts without an operating point. rst is released at 6 ns. The words are read at every rising edge of word_clk, the first word is skipped, and the rest (17 words, 272 bits) are compared with the sent bits at the one latency that a search over 0 to 32 bits finds. `energy_pj_per_bit` is the vdd energy of deser16 and word_divider over the compared window divided by the bits in it. `--words` sets the words simulated in this case (18 by default).

### Ring-recovery case

The ring starts in 10010010, the state that the correction takes longest to leave, with rst low, as after a strike. deser16 is left out here and in the bad-ring case, and its clk, word_clk and load inputs are one more gate load each, like the other lanes. The supplies are at their values from the start, and the transient starts with `uic` from `.ic` values on every node of the ring cells, the majority gate, the NOR, the clock buffer, the load retiming cell, the load and word_clk buffers, the bench's clock and reset drivers and the supply nodes. The clock is held low until 1 ns and then runs for five word periods.

`ring_recovery_words` is measured from word_clk and load alone. In the valid sequence word_clk rises once every 16 bit clocks and falls 8 bit clocks later, and load rises 3.65 bit clocks before word_clk falls (3.64 to 3.68 in the power-up runs at every corner) and falls 8 bit clocks after it rises. At the slow corners load falls 9 bit clocks after it rises, with the plain ring as well, because the retiming cell misses the fall of q0 by one clock (load high for 4.49 ns at slow_cold and 4.50 ns at slow_hot, against 4.00 ns at typical and 4.01 ns at fast_hot, and 4.51 ns at slow_cold with the plain ring). The measurement therefore takes the phase from the last rise of word_clk and the fall of load from its last fall, which must lie within one bit clock after its place at typical. Every edge of that sequence after the clock starts must be found within 125 ps (250 ps for the rise of load), and every edge found must belong to it. The last edge that breaks this, missing or unexpected, is counted in started word periods from the clock start. The run must end in two clean word periods, or the ring never recovered and the bench fails. The ring outputs are also sampled after every clock, and the bench reports on stderr the clock from which they follow the valid sequence, next to the 13 clocks of the ring's logic.

### Bad-ring case

This case starts the ring outside the Johnson states with the clock stopped during reset, as the dividers stop clk2. The supplies are at their values from the start, rst is high from the start and released at 6 ns (it crosses 0.6 V at the divider at 6.24 ns), and the clock is held low, or high, until 7 ns. The transient starts with `uic` from `.ic` values as in the recovery case, which set the ring to 10100000 and load high. The supply nodes need their own values, because a supply that steps at the first time point couples into the ring. The q nodes still dip at the first time point (q0 to 0.44 V at typical), because the devices' internal nodes start at 0 V, but qb, n1 and n2 keep the state and q0 is back above 0.8 V within 35 ps.

The ring outputs (xdiv.q0 to xdiv.q7) are sampled when rst falls and then at the falling edge of the ring's clock (xdiv.ck) after every rising edge. The case runs five word periods after the first word clock edge, 12 bit clocks after the clock starts. It no longer compares data, because a ring that is 00000000 at the release of rst and then steps through the valid sequence gives deser16 the word_clk and load of the power-up case.

| figure | meaning |
|---|---|
| ring_errors | ring samples that are wrong: the one at the release of rst is not 00000000, or a later one is not a Johnson state or not the successor of the sample before it |
| word_clk_period_errors | gaps between rising word_clk edges from the clock start to the end of the run that differ from 16 bit clocks by more than 125 ps, with a first or last gap longer than that also counted, and no edge at all counted as one |

The number of ring samples and word_clk edges goes to stderr.

### Cost

Every case runs with KLU, trap integration, a 50 ps largest step, trtol = 40 and chgtol = 1 fC. The charge on a TSPC node (2 to 3 fC) lies below ngspice's default chgtol of 10 fC, so with the default the step control ignored it, and the ring's and the deserialiser's edges came up to 52 ps late. The settings were compared on the recovery deck with deser16 included (41 ns at typical, the ring started in 10010010) against a run with chgtol = 0.01 fC, a 5 ps largest step and the default trtol of 7.

| chgtol | trtol | time points | Newton iterations | largest edge error | at word_clk, load and q0 to q15 |
|---|---|---|---|---|---|
| 10 fC (default) | 20 | 2170 | 10035 | 52 ps | 52 ps |
| 1 fC | 40 | 2521 | 11443 | 29 ps | 21 ps |
| 1 fC | 30 | 2821 | 12337 | 24 ps | |
| 1 fC | 20 | 3384 | 14138 | 14 ps | 8 ps |
| 0.3 fC | 40 | 3437 | 14367 | 18 ps | |
| 0.1 fC | 40 | 3963 | 16048 | 14 ps | 9 ps |
| 0.1 fC | 20 | 5180 | 19766 | 3.5 ps | 3.5 ps |
| reference | 7 | 9675 | 31203 | | |

The edge error is the largest shift of any edge of word_clk, load, clk, q0 to q15 and the ring outputs. The bench measures no timing, and 1 fC with trtol = 40 keeps every edge within 6% of a bit for 14% more iterations than the default chgtol. Over 5 words of the power-up case at typical its supply charge was within 0.09% of a run with 0.1 fC and trtol = 20, against 0.33% with the default chgtol. CPU time follows the iterations, about 10 ms each on this machine, because the PSP model's evaluation dominates, so KLU saves only 2.5% (with the same figures). The step is set by the clock's breakpoints every 250 ps and by the edges themselves (a 12 ps median step), so the 50 ps largest step does not bind. A sine clock source, which has no breakpoints, took 11% to 25% fewer iterations, but it moved the edges at the clk pin by about 15 ps, so the bench keeps the PWL source.

The recovery and bad-ring cases leave deser16 out, which makes them a small part of the bench's cost. The bad-ring case runs five word periods in place of eighteen, enough for 80 ring samples and five word clock periods at each clock level. The power-up case keeps its 18 words and its bits.

## Results

Schematic figures of benches/deser.py with the self-correcting word divider and the settings above, every case at every corner. The runs were made by hand, two corners side by side on a shared machine with a load of 8 to 11 on its 8 cores. CPU time is the bench's `cpu_s`, and the power-up case's share is ngspice's own time for it.

| corner | bit_errors | bits | energy_pj_per_bit | ring_recovery_words | bad-ring errors, held low and high | CPU, power-up case | CPU, whole bench |
|---|---|---|---|---|---|---|---|
| typical | 0 | 259 | 0.7003 | 1 | 0, 0 | 480 s | 545 s |
| slow_hot | 0 | 258 | 0.6206 | 1 | 0, 0 | 372 s | 428 s |
| slow_cold | 0 | 258 | 0.6095 | 1 | 0, 0 | 411 s | 477 s |
| fast_hot | 0 | 259 | 0.8249 | 1 | 0, 0 | 487 s | 539 s |
| fast_cold | 0 | 259 | 0.7942 | 1 | 0, 0 | 482 s | 546 s |

The five corners took 2534 CPU s (42 CPU minutes) together.

The recovery case's ring outputs followed the valid sequence from clock 13 at every corner, as the ring's logic predicts, and word_clk and load were back in their sequence within the first word period. In the bad-ring case at both clock levels every stage output was below 10% of vdd within 0.15 ns and load within 0.35 ns, with 80 ring samples and 5 word_clk edges in every run. The latency search finds 13 bits at typical and the fast corners and 14 bits at the slow corners, because the slower word_clk edge falls one bit later there. With the plain ring and the default chgtol the power-up case gave 0.6995, 0.6127, 0.6099, 0.8238 and 0.7964 pJ/bit (typical, slow_hot, slow_cold, fast_hot, fast_cold). The energies above lie within 0.3% of those, and 1.3% at slow_hot, which includes the change of chgtol.

The bench cost per corner rose, because it now runs four cases and its tolerances follow the TSPC nodes. At typical the power-up case alone with trtol = 20 and the default chgtol took 367.9 CPU s, and the whole bench now takes 544.5 CPU s, of which the power-up case takes 480.5 s and the other three cases about 23 s each. At slow_cold the same figures are 346.1 CPU s before, and 476.6 s now with 411.1 s for the power-up case. Both pairs of runs were made two at a time on the same loaded machine. With the default chgtol the power-up case takes about 14% fewer iterations, but its edges are then up to 52 ps late.

## Design failures

**Word divider ring not self-correcting.** The ring was a plain Johnson ring, cleared only by rst. A Johnson ring knocked out of its sixteen valid states stays in a class of sixteen other states, so one strike on a TSPC node of the ring (they upset at 1 to 2 fC) stopped the word until the next rst. The recovery case on the plain ring at typical, started in 10010010 with rst low, gave 25 word_clk rises in 5 word periods and never returned to the valid sequence, so the bench failed. Stage 6 now takes the majority of q5, q6 and q1, which returns every state to the valid cycle within 13 clocks.

**Recovery measured against a fixed fall of load.** The first recovery measurement expected load to fall 8 bit clocks after it rose. At slow_cold load stays high for 9, so the first slow_cold run reported that the ring never recovered, although its outputs followed the valid sequence from clock 13 as at typical. The measurement now takes the fall of load from the run's last period, within one bit clock after its place at typical.

**Word divider not cleared with the clock stopped.** The word divider cleared its ring only by shifting zeros in through the NOR of q7 and rst, which needs a running clock, but the dividers stop clk2 while rst is held. The bad-ring case on the old word_divider at typical, with the clock held low, found the ring still in 10100000 when rst was released. It then stayed in that class: 54 word_clk edges in 18 word periods instead of 18 (three every 8 ns, 1 ns apart at the closest), ring_errors 288 of 288 samples, word_clk_period_errors 53 and bit_errors 126 of 281, in 11.4 CPU minutes. Every ring cell and the load retiming cell now has the static clear described above.

**Supply step in the first bad-ring decks.** The first bad-ring runs (5 words at typical, 3.3 CPU minutes each) started the supplies at their value but left the supply nodes at 0 V in the `uic` start, so the supplies stepped at the first time point. The step coupled into the ring, which started with q1 at 1.08 V instead of 0 and, with the clock held low, the ring's clock at 0.70 V. The ring still cleared and both runs passed (ring_errors 0 of 80 samples, bit_errors 0 of 51), but the start was not the state that the case sets. The supply nodes now have `.ic` values too, and the first time point then had q1 at 0.17 V and the ring's clock at 0.02 V.

**Internal clock too slow at slow_hot.** With two buffer stages, the 2/4 µm inverter driving the sixteen TSPC clock inputs swung ck only from 0.03 V to 0.76 V at slow_hot, although the clk pin swung rail to rail. The shift register then lost bits (41 errors in 82 bits). A four-stage buffer with a fan-out near three a stage replaced it, and the d delay chain was given four stages to match.

**Weak bench clock driver.** The first bench drove clk through a 0.5/1 µm and a 3/6 µm inverter, which left the clk pin at 1.02 V of 1.14 V at slow_hot and stopped the Johnson counter. The bench now drives clk like the clk2 converter's output stage.

**Data captured at its own edge.** The first shift register sampled d as it changed. The clock buffer delayed ck by 190 ps after the clk pin while d arrived directly, which put the data edge on the capturing edge. d now passes through a scaled copy of the clock buffer.

**Capture strobe racing the shift register.** With load taken straight from word_divider, ld reached the capture rank 40 ps after the shift register moved, because the route of load is long and its edges are slow. deser16 now retimes load on the falling edge of clk.

**Transient run twice.** ngspice in batch mode ran the transient once for the .tran line and again for `run` in the .control block, which doubled the bench time. The bench now starts the transient from the .control block only.

**No operating point at slow_cold.** The bench's operating point failed at slow_cold after 3.5 minutes of stepping, with NaN at every node, first at the input of the bench data driver (dd_0), although rst was high and clk low. The bench now ramps both supplies from zero in 0.5 ns, starts the transient with `uic` and sets `.option rshunt=1e9`. The slow_cold run then completes, and the reset holds the circuit until the ring is flushed.

**Operating point with rst low.** In a deck where rst was held low and d high, the operating point of deser16 failed after 5 minutes of stepping. With rst high and clk low, as in the lane and this bench, it converges. Keep rst high at time zero in any deck that contains deser16.
