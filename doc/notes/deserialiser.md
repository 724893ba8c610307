# Deserialiser and word divider

## Design

Each lane has one deser16. Its 2 GHz clock (clk) goes through a chain of four inverters (0.5/1 µm at the pin, then 1.2/2.4, 3/6 and 8/16 µm) that drives the sixteen TSPC cells of the shift register. Data enter on the rising edge of clk and move from s0 towards s15, so s15 holds the earliest bit of a word. The d input passes through a four-inverter copy of the clock buffer scaled by 0.3, with a 20 fF MIM load, so d and ck are delayed alike and the capture stays centred between the clk pin's edges.

The word register has two ranks of static cells. The capture rank is a row of master-slave flip-flops that load the shift register on the rising edge of an internal strobe (ld). The launch rank is a row of latches that are transparent while word_clk is low, so q0 to q15 change on the falling edge of word_clk and hold through its rising edge. q0 is the earliest bit. While rst is high, every q is held low.

The load input is retimed inside deser16 by a TSPC cell on the falling edge of clk, taken from the third buffer stage (ckb) so that ld tracks the delay of ck. ld therefore rises about half a bit after the shift register has moved, however long the route of load is. The shift register runs during reset, so the first word after reset already holds real data.

word_divider is an 8-stage Johnson counter of TSPC cells on the 2 GHz clock, buffered by four inverters like the deserialiser's (the last one 5/10 µm). The feedback passes through a NOR with rst, so a high rst clears the ring in eight clock cycles and fixes the word phase when it is released. word_clk is the inverted output of stage 4 (125 MHz, 50% duty cycle). load is stage 0 retimed on the falling edge of clk. load rises four bit clocks before word_clk falls, so the capture rank has settled for 2 ns before the launch rank opens.

| port | direction | description |
|---|---|---|
| d | in | 2 Gb/s CMOS data from the lane's converter |
| clk | in | 2 GHz CMOS clock, one 0.5/1 µm inverter |
| rst | in | high clears q (deser16) and the Johnson ring (word_divider) |
| q0 to q15 | out | the word, q0 earliest, changes on the falling edge of word_clk |
| word_clk | in (deser16), out (word_divider) | 125 MHz word clock |
| load | in (deser16), out (word_divider) | 125 MHz strobe, rising four bit clocks before word_clk falls |

The deser16 port order is `d clk rst q0 ... q15 word_clk load vdd gnd`. The clk pin of both cells loads clk2 with one inverter of 0.5 µm and 1 µm. The dynamic TSPC nodes are refreshed at 2 GHz, and every node that holds data for a word period is static.

Internal nodes you can probe are `s0` to `s15` (shift register), `c0` to `c15` (capture rank), `ck` (buffered clock), `ckb` (its third stage), `dl` (delayed data) and `ld` (capture strobe), for example `v(xdes.s15)`.

## Testbench

benches/deser.py drives one deser16 and the word_divider from PWL sources through 1 kΩ and two inverters sized like the converters' output stages (1.5/3 µm and 5/10 µm for d, 3/6 µm and 10/20 µm for clk), so d and clk have the edges of a converter. The clk node also carries seven more clock inputs and 40 fF of route. Data are PRBS7 from an all-ones seed at 2 Gb/s, changing on the falling edges of the source clock. The supplies ramp from zero in 0.5 ns with rst rising alongside, and the transient starts without an operating point. rst is released at 6 ns. The words are read at every rising edge of word_clk, the first word is skipped, and the rest (17 words, 272 bits) are compared with the sent bits at the one latency that a search over 0 to 32 bits finds. The bench prints `bit_errors`, `bits` and `energy_pj_per_bit`, which is the vdd energy of deser16 and word_divider over the compared window divided by the bits in it.

Run it by hand with `python3 benches/deser.py --corner typical --rundir /tmp/run`. A run takes 10 to 12 CPU minutes.

## Results

Schematic figures of benches/deser.py with the four-stage clock buffers, the full 18 words (150 ns) at every corner.

| corner | bit_errors | bits | energy_pj_per_bit | CPU time |
|---|---|---|---|---|
| typical | 0 | 259 | 0.699 | 8.4 min |
| slow_hot | 0 | 258 | 0.612 | 7.8 min |
| slow_cold | 0 | 258 | 0.609 | 10.0 min |
| fast_hot | 0 | 259 | 0.823 | 8.2 min |
| fast_cold | 0 | 259 | 0.796 | 11.8 min |

The latency search finds 13 bits at typical and at both fast corners and 14 bits at both slow corners, because the slower word_clk edge falls one bit later there and the sent stream is aligned to it. Every corner compares at least 256 bits.

## Design failures

**Internal clock too slow at slow_hot.** With two buffer stages, the 2/4 µm inverter driving the sixteen TSPC clock inputs swung ck only from 0.03 V to 0.76 V at slow_hot, although the clk pin swung rail to rail. The shift register then lost bits (41 errors in 82 bits). A four-stage buffer with a fan-out near three a stage replaced it, and the d delay chain was given four stages to match.

**Weak bench clock driver.** The first bench drove clk through a 0.5/1 µm and a 3/6 µm inverter, which left the clk pin at 1.02 V of 1.14 V at slow_hot and stopped the Johnson counter. The bench now drives clk like the clk2 converter's output stage.

**Data captured at its own edge.** The first shift register sampled d as it changed. The clock buffer delayed ck by 190 ps after the clk pin while d arrived directly, which put the data edge on the capturing edge. d now passes through a scaled copy of the clock buffer.

**Capture strobe racing the shift register.** With load taken straight from word_divider, ld reached the capture rank 40 ps after the shift register moved, because the route of load is long and its edges are slow. deser16 now retimes load on the falling edge of clk.

**Transient run twice.** ngspice in batch mode ran the transient once for the .tran line and again for `run` in the .control block, which doubled the bench time. The bench now starts the transient from the .control block only.

**No operating point at slow_cold.** The bench's operating point failed at slow_cold after 3.5 minutes of stepping, with NaN at every node, first at the input of the bench data driver (dd_0), although rst was high and clk low. The bench now ramps both supplies from zero in 0.5 ns, starts the transient with `uic` and sets `.option rshunt=1e9`. The slow_cold run then completes, and the reset holds the circuit until the ring is flushed.

**Operating point with rst low.** In a deck where rst was held low and d high, the operating point of deser16 failed after 5 minutes of stepping. With rst high and clk low, as in the lane and this bench, it converges. Keep rst high at time zero in any deck that contains deser16.
