# Strike nodes

The strike run (`benches/lane.py --strike`) sends 232 PRBS7 bits through the transistor lane and strikes sub-receiver B at four places, 40 bits apart. Each strike is a double exponential of 100 fC with tau_a = 20 ps and tau_b = 5 ps, between the struck node and the chip's ground.

| place | node | bit | charge | timed to peak |
|---|---|---|---|---|
| tia_input | in_b | a 1 | drawn from the node, against the photocurrent | at the bit centre |
| pa2_collector | xlane.xsrb.xpa2.chn or chp, whichever is high | any | drawn from the high node | 25 ps after the bit centre |
| sampler_output | xlane.eb_p or eb_n, whichever is high | an even bit | drawn from the high node | as the even sampler's third latch closes on that bit |
| tia_input_injected | in_b | a 0 | injected into the node | at the bit centre |

A strike that lands on an n+ region draws electrons from a node, which is the worst case at a node that is high. At the TIA input the p regions collect holes as well, which inject current into the node. The p regions on that node are the input device's base and the p+ anode of the pad's diode to vcc (xesd_vcc in circuits/input_pad.sp); the n+ cathode of the diode to ground is the region that draws electrons. The sub-diode's anode is not among them, because it sits across the bond wire, off chip. On a 0 bit that current adds to the light and drives the input device towards saturation, from which it recovers more slowly, so the fourth strike is that case. The run checks after the fact that each paired strike was drawn from the node that was high just before it.

For each place the bench prints upsets_PLACE (bits of sub-receiver B's own decisions that differ from the sent bits in the 14 bits from the struck bit) and recovery_PLACE_ui (the last of those bits, counted from the struck bit). Over the run it prints voted_errors and bits (the voted lanes against the sent bits), upset_places (places with at least one upset bit), charge_fc and recovery_ui (the longest recovery). The voted lanes must show no error, at least three places must upset the struck sub-receiver (four with the injected strike), and its decisions must recover within 10 UI.

At typical the strike run gave these figures (benches/lane.py --strike, schematic), with 0 voted errors in 180 compared bits and 646 CPU s.

| place | bit | upset bits | recovery (UI) |
|---|---|---|---|
| tia_input | 49 | 4 | 6 |
| pa2_collector | 89 | 1 | 1 |
| sampler_output | 130 | 1 | 1 |
| tia_input_injected | 170 | 2 | 2 |

Sub-receiver B's decisions are aligned with the sent bits at the latency found on sub-receiver A, which no strike reaches. The bench first searched B's own first 40 decisions, and at slow_hot, where every sub-receiver decided bits 35, 53 and 55 wrong, that search settled on a wrong latency and reported 8 to 10 upset bits at every place. Aligned on A, the same slow_hot run (schematic, code 64 in every sampler) gives 6, 0, 1 and 3 upset bits with recoveries of 11, 0, 3 and 12 UI, and 6 voted errors in 178 bits (bits 35, 53, 55, 132, 146 and 162, wrong in A and C alike), so the strike_slow row fails there on errors that no strike causes.

`benches/plot_lane.py --strike RUNDIR --out FILE` plots the struck node, sub-receiver B's even sampler and the even voter output around each strike.

## Port nodes

The strike bench first drew the sampler-output strike from `xlane.xsrb.evn`, the even sampler's output as named inside the sub-receiver. That net is a port of the sub-receiver, so after flattening it carries the lane's name (`xlane.eb_n`), and `xlane.xsrb.evn` does not exist. ngspice 45 did not report the unknown node: it stopped with a segmentation fault about 45 s into parsing, so the strike run gave no figure at all.

The bench now strikes the sampler outputs by their lane-level names, `xlane.eb_p` and `xlane.eb_n`. Internal nodes such as `xlane.xsrb.xpa2.chn` keep their hierarchical names. When you add a strike place, name a port node by the net it connects to one level up.
