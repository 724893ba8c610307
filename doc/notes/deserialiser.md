# Deserialiser and word divider

## Design

Each lane has one deser16. Its 2 GHz clock (clk) goes through a chain of four inverters (0.5/1 µm at the pin, then 1.2/2.4, 3/6 and 8/16 µm) that drives the sixteen TSPC cells of the shift register. Data enter on the rising edge of clk and move from s0 towards s15, so s15 holds the earliest bit of a word. The d input passes through a four-inverter copy of the clock buffer scaled by 0.3, with a 20 fF MIM load, so d and ck are delayed alike and the capture stays centred between the clk pin's edges.

The word register has two ranks of static cells. The capture rank is a row of master-slave flip-flops that load the shift register on the rising edge of an internal strobe (ld). The launch rank is a row of latches that are transparent while word_clk is low, so q0 to q15 change on the falling edge of word_clk and hold through its rising edge. q0 is the earliest bit. While rst is high, every q is held low.

The load input is retimed inside deser16 by a TSPC cell on the falling edge of clk, taken from the third buffer stage (ckb) so that ld tracks the delay of ck. ld therefore rises about half a bit after the shift register has moved, however long the route of load is. The shift register runs during reset, so the first word after reset already holds real data.

word_divider is an 8-stage Johnson counter of TSPC cells on the 2 GHz clock, buffered by four inverters like the deserialiser's (the last one 5/10 µm). The ring counts from 00000000 when rst is released, which fixes the word phase. word_clk is the inverted output of stage 4 (125 MHz, 50% duty cycle). load is stage 0 retimed on the falling edge of clk. load rises four bit clocks before word_clk falls, so the capture rank has settled for 2 ns before the launch rank opens.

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
| load | in (deser16), out (word_divider) | 125 MHz strobe, rising four bit clocks before word_clk falls |

The deser16 port order is `d clk rst q0 ... q15 word_clk load vdd gnd`. The clk pin of both cells loads clk2 with one inverter of 0.5 µm and 1 µm. The dynamic TSPC nodes are refreshed at 2 GHz, and every node that holds data for a word period is static.

Internal nodes you can probe are `s0` to `s15` (shift register), `c0` to `c15` (capture rank), `ck` (buffered clock), `ckb` (its third stage), `dl` (delayed data) and `ld` (capture strobe), for example `v(xdes.s15)`.

## Testbench

benches/deser.py drives one deser16 and the word_divider from PWL sources through 1 kΩ and two inverters sized like the converters' output stages (1.5/3 µm and 5/10 µm for d, 3/6 µm and 10/20 µm for clk), so d and clk have the edges of a converter. The clk node also carries seven more clock inputs and 40 fF of route. Data are PRBS7 from an all-ones seed at 2 Gb/s, changing on the falling edges of the source clock. The supplies ramp from zero in 0.5 ns with rst rising alongside, and the transient starts without an operating point. rst is released at 6 ns. The words are read at every rising edge of word_clk, the first word is skipped, and the rest (17 words, 272 bits) are compared with the sent bits at the one latency that a search over 0 to 32 bits finds. The bench prints `bit_errors`, `bits` and `energy_pj_per_bit`, which is the vdd energy of deser16 and word_divider over the compared window divided by the bits in it.

Run it by hand with `python3 benches/deser.py --corner typical --rundir /tmp/run`. A run takes 9 to 14 CPU minutes.

### Bad-ring case

`--case bad_ring` starts the ring outside the Johnson states with the clock stopped during reset, as the dividers stop clk2. The supplies are at their values from the start, rst is high from the start and released at 6 ns (it crosses 0.6 V at the divider at 6.24 ns), and the clock is held low, or high with `--hold high`, until 7 ns. The transient starts with `uic` from `.ic` values on every node of the ring cells (q, qb, n1, n2 and x1), the clock buffer, the load retiming cell, the load and word_clk buffers, the bench's clock and reset drivers and the supply nodes. They set the ring to 10100000 and load high. The supply nodes need their own values, because a supply that steps at the first time point couples into the ring. The q nodes still dip at the first time point (q0 to 0.44 V at typical), because the devices' internal nodes start at 0 V, but qb, n1 and n2 keep the state and q0 is back above 0.8 V within 35 ps. The old word divider kept 10100000 through the whole reset from this start.

The ring outputs (xdiv.q0 to xdiv.q7) are sampled when rst falls and then at the falling edge of the ring's clock (xdiv.ck) after every rising edge. Data, words and energy are read as in the default case, with the first word clock edge 12 bit clocks after the clock starts. The case passes with ring_errors, word_clk_period_errors and bit_errors all 0 and at least 256 bits.

| figure | meaning |
|---|---|
| ring_errors | ring samples that are wrong: the one at the release of rst is not 00000000, or a later one is not a Johnson state or not the successor of the sample before it |
| ring_states | ring samples taken |
| word_clk_period_errors | gaps between rising word_clk edges from the clock start to the end of the run that differ from 16 bit clocks by more than 125 ps, with a first or last gap longer than that also counted, and no edge at all counted as one |
| word_clk_edges | rising word_clk edges from the clock start to the end of the run |
| bit_errors, bits, energy_pj_per_bit | as in the default case |

Run it with `python3 benches/deser.py --corner typical --rundir /tmp/run --case bad_ring --hold high`.

## Results

Schematic figures of benches/deser.py with the static clear of the word divider, the full 18 words (150 ns) at every corner. CPU time is user and system time of the whole bench.

| corner | bit_errors | bits | energy_pj_per_bit | CPU time |
|---|---|---|---|---|
| typical | 0 | 259 | 0.6995 | 12.0 min |
| slow_hot | 0 | 258 | 0.6127 | 8.9 min |
| slow_cold | 0 | 258 | 0.6099 | 10.4 min |
| fast_hot | 0 | 259 | 0.8238 | 11.7 min |
| fast_cold | 0 | 259 | 0.7964 | 13.5 min |

Before the static clear the same runs gave 0 errors at every corner with 0.699, 0.612, 0.609, 0.823 and 0.796 pJ/bit, so the clear costs no measurable energy. The latency search finds 13 bits at typical and at both fast corners and 14 bits at both slow corners, because the slower word_clk edge falls one bit later there and the sent stream is aligned to it. Every corner compares at least 256 bits.

The deck now runs with trtol = 20 in place of ngspice's default of 7. On the power-up case, with five runs side by side on this machine, it gave the same bits and no errors at every corner, and energies of 0.7011, 0.6160, 0.6044, 0.8245 and 0.7942 pJ/bit (typical, slow_hot, slow_cold, fast_hot, fast_cold), within 0.9% of the table above, in 4.8 to 6.3 CPU minutes. Alone at typical the same deck took 225 CPU s against 379 s with the default and 7805 time points against 10194, and its supply charge moved by 0.24%. The bad-ring case was not rerun with it.

The bad-ring case gave the same figures with the clock held low and held high at every corner. ring_errors and word_clk_period_errors were 0 with 288 ring samples and 18 word_clk edges in every run.

| corner | bit_errors | bits | energy_pj_per_bit | CPU time, held low | CPU time, held high |
|---|---|---|---|---|---|
| typical | 0 | 259 | 0.6993 | 11.1 min | 11.2 min |
| slow_hot | 0 | 258 | 0.6126 | 8.9 min | 9.0 min |
| slow_cold | 0 | 258 | 0.6098 | 10.1 min | 10.2 min |
| fast_hot | 0 | 259 | 0.8237 | 11.3 min | 11.3 min |
| fast_cold | 0 | 259 | 0.7962 | 12.5 min | 12.0 min |

## Design failures

**Word divider not cleared with the clock stopped.** The word divider cleared its ring only by shifting zeros in through the NOR of q7 and rst, which needs a running clock, but the dividers stop clk2 while rst is held. The bad-ring case on the old word_divider at typical, with the clock held low, found the ring still in 10100000 when rst was released. It then stayed in that class: 54 word_clk edges in 18 word periods instead of 18 (three every 8 ns, 1 ns apart at the closest), ring_errors 288 of 288 samples, word_clk_period_errors 53 and bit_errors 126 of 281, in 11.4 CPU minutes. Every ring cell and the load retiming cell now has the static clear described above.

**Supply step in the first bad-ring decks.** The first bad-ring runs (5 words at typical, 3.3 CPU minutes each) started the supplies at their value but left the supply nodes at 0 V in the `uic` start, so the supplies stepped at the first time point. The step coupled into the ring, which started with q1 at 1.08 V instead of 0 and, with the clock held low, the ring's clock at 0.70 V. The ring still cleared and both runs passed (ring_errors 0 of 80 samples, bit_errors 0 of 51), but the start was not the state that the case sets. The supply nodes now have `.ic` values too, and the first time point then had q1 at 0.17 V and the ring's clock at 0.02 V.

**Internal clock too slow at slow_hot.** With two buffer stages, the 2/4 µm inverter driving the sixteen TSPC clock inputs swung ck only from 0.03 V to 0.76 V at slow_hot, although the clk pin swung rail to rail. The shift register then lost bits (41 errors in 82 bits). A four-stage buffer with a fan-out near three a stage replaced it, and the d delay chain was given four stages to match.

**Weak bench clock driver.** The first bench drove clk through a 0.5/1 µm and a 3/6 µm inverter, which left the clk pin at 1.02 V of 1.14 V at slow_hot and stopped the Johnson counter. The bench now drives clk like the clk2 converter's output stage.

**Data captured at its own edge.** The first shift register sampled d as it changed. The clock buffer delayed ck by 190 ps after the clk pin while d arrived directly, which put the data edge on the capturing edge. d now passes through a scaled copy of the clock buffer.

**Capture strobe racing the shift register.** With load taken straight from word_divider, ld reached the capture rank 40 ps after the shift register moved, because the route of load is long and its edges are slow. deser16 now retimes load on the falling edge of clk.

**Transient run twice.** ngspice in batch mode ran the transient once for the .tran line and again for `run` in the .control block, which doubled the bench time. The bench now starts the transient from the .control block only.

**No operating point at slow_cold.** The bench's operating point failed at slow_cold after 3.5 minutes of stepping, with NaN at every node, first at the input of the bench data driver (dd_0), although rst was high and clk low. The bench now ramps both supplies from zero in 0.5 ns, starts the transient with `uic` and sets `.option rshunt=1e9`. The slow_cold run then completes, and the reset holds the circuit until the ring is flushed.

**Operating point with rst low.** In a deck where rst was held low and d high, the operating point of deser16 failed after 5 minutes of stepping. With rst high and clk low, as in the lane and this bench, it converges. Keep rst high at time zero in any deck that contains deser16.
