# Block interfaces

Every block of the lane is one hand-written SPICE subcircuit in circuits/, named as its file. The blocks meet at the signal classes below, so each block can be designed and simulated against the next stage's real input. A block must hold its class at all five corners (typical, slow_hot, slow_cold, fast_hot, fast_cold).

## Supplies and devices

| net | value | use |
|---|---|---|
| vcc | 2.5 V ±5% | every HBT circuit |
| vdd | 1.2 V ±5% | CMOS: bias mirrors on the 1.2 V side, DAC switches, converters, deserialisers, logic inputs |
| gnd | 0 V | the one ground and substrate (the bn pin of kit devices) |

Low-voltage MOS (sg13_lv_nmos, sg13_lv_pmos) never sees more than VDD between any two terminals at any corner. Where a node on the vcc side can rise above about 1.1 V, use an npn13G2 or an sg13_hv device instead. No npn13G2 whose base is fed from a high impedance sees more than 1.4 V collector to emitter, and none more than 2.6 V.

Resistors, capacitors and diodes are the kit's: rppd where a value sets a threshold, a DAC step or a bias, rsil where gain may move, cap_cmim for real capacitors. Estimated wire load on every net longer than 20 µm is drawn as the kit's parasitic capacitor `cparasitic` (0.1 fF/µm on Metal2 to Metal5), for example `xcw1 net gnd cparasitic c=5f` with a comment giving the length. MOS devices carry junction areas and perimeters (as, ad, ps, pd) for their layout. No ideal source, switch, controlled source, XSPICE model or behavioural element appears in circuits/.

## Bias

The bench feeds 100 µA into the bias block's iref pin. The bias block returns a separate branch to every block of every sub-receiver, so a strike in one sub-receiver cannot move another's bias.

| pin | direction | level |
|---|---|---|
| ibias (every CML block) | in | 50 µA sourced into the block by the bias block from vcc through sg13_hv_pmos mirrors. The block sinks it in its own reference device, which must sit between 0.3 V and vcc − 0.6 V |
| iref (threshold_dac) | in | 50 µA from the bias block, the same kind of branch |

Each block scales its own tails from its 50 µA, so a tail's current is set by a ratio and the bench reference alone.

## Signal classes

| class | common mode | swing | produced by | taken by |
|---|---|---|---|---|
| CML-C (collector level) | vcc − swing/2 | 0.25 V single-ended nominal (0.5 Vppd), ≥ 0.2 V at every corner | load resistors to vcc, no follower | the upper (data) pair of a latch, the voter's pairs, single-level buffers, cml_to_cmos |
| CML-F (follower level) | one emitter follower below CML-C, about vcc − 0.15 V − VBE (1.25 V to 1.75 V over corners) | ≥ 0.2 V single-ended | emitter followers | the lower (clock) pair of a latch, the sampler's input stage |
| CMOS | 0 to vdd | full | inverters on vdd | deserialisers, logic |

A two-level latch takes data at CML-C on its upper pair and the clock at CML-F on its lower pair. Three VBE do not fit under 2.375 V at -40 °C, so no data input is taken through a follower into an upper pair.

## Blocks

| block | ports | input | output | timing |
|---|---|---|---|---|
| input_pad | pad vcc gnd | | | 100 fF of pad and ESD load on pad |
| tia | in out ref corr vcc gnd ibias | sub-diode current through the bond wire and pad | out and ref at the gain stage's collector level, about two VBE above ground | |
| postamp | inp inn outp outn vcc gnd ibias | PA1: tia out and ref. PA2: PA1 | CML-F (PA2 drives both samplers and the offset loop's sense) | |
| offset_loop | inp inn corr vcc gnd ibias | PA2 outputs | correction current into the TIA replica's input | 1 MHz high-pass |
| sampler | inp inn clkp clkn dacp dacn outp outn vcc gnd ibias | PA2 outputs (CML-F), clock CML-F | CML-C | master, slave and third latch. Samples on the rising edge of clkp − clkn, and its output changes after the falling edge. The third latch's collectors are outp and outn |
| sampler_ms (in sampler.sp) | same ports | same | CML-C | master and slave only. It is clocked with clkp and clkn swapped, so it samples on the falling edge, and its output changes after that falling edge too |
| threshold_dac | code0 to code6 outp outn vcc vdd gnd iref | CMOS code (code6 is the MSB), offset binary, 64 is zero | current sinks that draw from the sampler's two input emitters (node voltage 0.3 V to 1.0 V) | static |
| voter | ap an bp bn cp cn sel0 sel1 outp outn vcc vdd gnd ibias | three sampler outputs (CML-C), sel CMOS | CML-C | sel 0 votes, 1 to 3 pass A to C alone |
| demux2 | inp inn clkp clkn out0p out0n out1p out1n vcc gnd ibias | data CML-C, clock CML-F | CML-C | out0 master-slave-slave, out1 master-slave, both change on the same clock edge |
| divider2 | clkp clkn rst outp outn vcc vdd gnd ibias | clock CML-F, rst CMOS (high resets) | CML-C | divides by two, its phase fixed by rst |
| clock_buffer | inp inn outp outn vcc gnd ibias | CML-C | CML-F | |
| cml_to_cmos | inp inn out vcc vdd gnd ibias | CML-C | CMOS | |
| deser16 | d clk rst q0 to q15 word_clk load vdd gnd | CMOS at 2 Gb/s, clk 2 GHz, word_clk and load from word_divider | CMOS words, q0 the earliest bit | captures d on the rising edge of clk. The word changes on the falling edge of word_clk, so the logic captures it on the rising edge |
| word_divider | clk rst word_clk load vdd gnd | 2 GHz CMOS | 125 MHz word_clk and the load strobe | |
| bias | iref ibias0 to ibiasN vcc vdd gnd | 100 µA | 50 µA branches | |

Lane k of the eight takes voted stream k mod 2 (0 is even), first-level demux output ⌊k/2⌋ mod 2 and second-level output ⌊k/4⌋, so lane k carries serial bits n ≡ k (mod 8) and word bit 8j + k is lane k's j-th bit.

## Clock path

The 8 GHz clock enters on clk8p and clk8n, each terminated on chip by 50 Ω of rppd to vcc, and the bench drives it from a 50 Ω source, so the pins sit at CML-C. Clock buffers in parallel on the pins give CML-F clocks to the samplers and to the first divider. Each divider's CML-C output goes through a clock buffer to the demultiplexers of its rate, and the second divider's output also feeds the clk2 converter. The voted streams change about 20 ps after the samplers' falling clock edge. The first divider is clocked from the other edge of the 8 GHz clock, so the 4 GHz clock's edges fall half an 8 Gb/s bit after those changes, and the second divider takes the 4 GHz clock with the phase that puts the 2 GHz clock's edges half a 4 Gb/s bit from the first level's output changes. The lane prints both levels' sampling margins.
