# MAZVOTE

MAZVOTE is a 16 GBd NRZ optical receiver slice for a space-grade module, on the IHP SG13G2 SiGe BiCMOS kit. The photodiode is split into three 67 fF sub-diodes. Each drives its own impedance-scaled sub-receiver, and the three decisions are voted after thresholding, so a particle strike that upsets one sub-receiver is outvoted. The voted even and odd streams are demultiplexed to eight 2 Gb/s CMOS lanes and deserialised into a 128-bit word at 125 MHz.

```
 sub-diode A ─ bond ─ pad/ESD ─ TIA ─ PA1 ─ PA2 ─┬─ sampler even + DAC ──► voter even ─ demux 1:2 ─ demux 1:2 ─ 4 × CML→CMOS ─ 4 × TSPC 1:16 ─┐
 sub-diode B ─ (same sub-receiver) ───────────────┤        offset loop ◄──┘                                                                   ├─► 128 b @ 125 MHz
 sub-diode C ─ (same sub-receiver) ───────────────┴─ sampler odd + DAC ───► voter odd ─ demux 1:2 ─ demux 1:2 ─ 4 × CML→CMOS ─ 4 × TSPC 1:16 ─┘
 8 GHz clock ─ clock buffers ─ samplers ─ ÷2 ─ 4 GHz ─ ÷2 ─ 2 GHz ─ demux, CML→CMOS (clk2) ─ TSPC ÷16 ─ 125 MHz word clock
```

The HBT circuits run from VCC = 2.5 V and the CMOS bias, DAC switches, converters and deserialisers from VDD = 1.2 V, each ±5%, from -40 to 125 °C. Every block is a hand-written SPICE subcircuit in circuits/, described in doc/interfaces.md.

## Results

Every figure below is a schematic figure from ngspice 45 with the kit's models, run on this machine, except the logic bench's, which come from the real-number lane model in Verilator with fixed test parameters, and the sensitivity, which the budget estimates from the model fitted to the schematic. No layout is drawn yet, so no figure comes from an extracted layout. The transistor lane starts from its DC operating point, found from the blocks' own solves, and proves its start in every run before the first compared bit (doc/notes/lane_operating_point.md). At 100 °C and above every HBT starts off, because ngspice's junction starting guess drives VBIC's self-heating into runaway there.

| quantity | figure | specification | run |
|---|---|---|---|
| transistor lane, PRBS7 at 16 GBd, 100 µApp, typical | 0 errors in 284 bits at the eight converter outputs, with the codes that the logic found on the fitted model (65 65 64 64 65 64) | error-free, at least 254 bits | signoff run, bench lane |
| transistor lane at the other corners | slow_cold: 0 errors in 283 bits, fast_cold: 0 errors in 294 bits, slow_hot: 0 errors in 283 bits, fast_hot: 0 errors in 285 bits with a 2 ps largest step; each with the logic's codes and its start check passed | error-free at every corner, extracted front end | signoff run, bench lane |
| strike run, 100 fC at three places in sub-receiver B, typical | 0 voted errors in 140 bits; 3 of 3 places upset (3, 1 and 1 decisions); longest recovery 6 UI. At slow_cold 0 voted errors in 139 bits, 3 places upset, recovery 3 UI; at slow_hot 0 voted errors in 139 bits, 3 places upset (5, 1 and 1), recovery 8 UI | 0 voted errors, 3 places upset, recovery at most 10 UI | signoff run, bench strike |
| sampler-input eye in the lane, typical | 264 mVppd, 0.94 UI | | benches/lane.py |
| demultiplexer sampling margins | 0.483 of the bit (first level), 0.442 (second level) at typical; 0.480 and 0.434 at slow_cold; 0.482 and 0.455 at fast_cold; 0.482 and 0.421 at slow_hot; 0.494 and 0.443 at fast_hot | at least 0.2 | signoff run, bench lane |
| clk2 setup and hold at the deserialiser clock pins | 232 and 248 ps at typical, 220 and 237 ps at slow_cold, 230 and 249 ps at fast_cold, 224 and 248 ps at slow_hot, 228 and 255 ps at fast_hot | at least 50 ps | signoff run, bench lane |
| sampler input offset, 20 mismatch samples, typical | 2.6 mV mean, 8.7 mV sigma at code 64 (−8.5 to 28.5 mV); after trim 0.47 mV mean, 1.00 mV worst | after trim at most 6 mV | bench offset, 20 samples |
| threshold DAC reach, low / high | 102.4 / 101.2 mV typical, 92.1 mV worst (fast_cold) | at least 80 mV | benches/dac.py, every corner |
| threshold DAC largest step | 1.615 mV typical, 1.809 mV worst (slow_hot) | at most 2 mV | benches/dac.py, every corner |
| sampler-input eye, 100 µApp | 266 mVppd, 0.89 UI typical; 210 mVppd, 0.87 UI slow_hot; 301 mVppd, 0.87 UI slow_cold; both threshold DACs real | at least 120 mVppd and 0.55 UI, extracted | benches/frontend.py eye, 254 bits |
| input-referred noise, 10 MHz to 12 GHz | 0.85 µA rms typical, 0.69 slow_hot, 0.82 slow_cold, both threshold DACs real | at most 1.5 µA rms, extracted | benches/frontend.py noise |
| smallest HBT tail VCE in the front end | 0.36 V (slow_cold) | at least 0.3 V | benches/frontend.py op, every corner |
| residual offset at the sampler inputs | 1.16 mV worst (fast_hot) | at most 10 mV | benches/frontend.py op, every corner |
| bias references after a start from zero | every block within 0.10% of its DC solve (worst the offset loop at fast_cold); the bias block's branches settle last, 153 to 243 ns | at most 2% (project row) | signoff sim, bench cold_start, every corner |
| deserialiser, one lane at 2 Gb/s | 0 errors at every corner, 258 or 259 bits each; also from a word-divider ring started outside its Johnson states | error-free, at least 256 bits, every corner | benches/deser.py, both cases |
| converter window margin | 124.9 mV typical, 47.7 slow_hot, 42.0 slow_cold, 155.3 fast_hot, 127.8 fast_cold (open at the slow corners) | at least 100 mV | benches/converter_op.py |
| converter duty error, lv stress | 3.56% worst (slow_hot, clk2); 0.0 mV at every corner | at most 10%; 0 mV | benches/converter_op.py |
| energy | 21.5 pJ/bit at typical, both supplies, deserialisers included (see below) | at most 32 pJ/bit | signoff run, bench lane with its deserialiser run |
| model against the transistor lane, sampler-input eye at 100 µApp | 1.56% at typical (model 268.0 mVppd, lane 263.9), 3.55% at slow_cold, 3.18% at fast_cold, 10.84% at slow_hot (model 229.5, lane 207.0), 8.21% at fast_hot (model 176.1, lane 162.7) | at most 20% | signoff run, bench lane with its model fit |
| DAC codes found by the logic on the fitted model | 6 of 6 at every corner in the lane bench (64 for all six at slow_hot, 65 for all six at fast_hot) | 6 | signoff run, bench lane |
| model against a transistor sub-receiver, sampler-input eye | worst 12.8% typical, 16.7% slow_hot, 10.8% slow_cold, 9.6% fast_hot, 16.0% fast_cold, each at 30 µApp; at 100 µApp 0.5% to 9.6% | | benches/model_fit.py, every corner |
| sensitivity for a voted error rate of 1e-12 (model estimate) | 26.0 µApp typical, 35.1 slow_hot, 26.0 slow_cold, 27.2 fast_hot, 28.2 fast_cold, with each corner's fitted noise (0.69 to 0.92 µA rms input-referred), 0.5 ps rms jitter and the worst PRBS7 bit; the model's eye reads 10% to 17% high near 30 µApp | at most 45 µApp (stretch) | signoff run, bench model (fit and budget) |
| logic bench on the real-number lane model | 9 cases, 0 failed checks; an offset beyond the DAC's reach ended in a flagged time-out; 0 unknown outputs after reset (Icarus) | no failed check, at least 5 cases, the time-out flagged, no unknown output | benches/logic.py, model with fixed test parameters |

The lane, strike, model, offset and cold-start figures come from `signoff run signoff/mazvote.toml` in `.ci/run` on a clean clone of the revision that added the hot-corner start, which took 2448 s on this machine's 8 cores, tests included; `signoff sim` runs of the hot-corner lanes and the slow_hot strike beforehand gave the same figures. At fast_hot the 5 ps run stops 1.1 ns in, as the dividers start, and the bench runs it again with a 2 ps largest step (2.5 CPU s a bit). The energy table and the cost figures below come from benches/lane.py at typical with every code at 64. A transient of this length proves no low error rate: it shows 284 bits without error, and ngspice's devices are silent in a transient.

## Lane runs

The lane bench first fits the sub-receiver model at its corner (benches/model_fit.py), runs the logic on that model through calibration to find the six DAC codes (benches/find_codes.py), and runs the transistor lane with those codes. It compares the lane's sampler-input eye with the fitted model's. It starts the whole transistor lane from its DC operating point and proves the start before the first compared bit (doc/notes/lane_operating_point.md). At typical its bias reference currents were within 0.37% of the blocks' own solves, the residual at the sampler inputs was 1.02 mV and the TIA references were within 0.01 mV of their steady value. The run took 1.88 CPU s a bit over its 336 bits, with 26 time points and 106 Newton iterations a bit, against an aim of 2 CPU s a bit. It solves with KLU, trap integration, a 5 ps largest step, chgtol = 1e-16 and trtol = 40, and its figures agree with a 2 ps gear run (doc/notes/lane_operating_point.md, Cost). The strike run took 330 CPU s for its 192 bits. In `signoff run`, with the other benches running beside it, the lane took 1.74 CPU s a bit at typical, 1.51 at slow_hot, 2.10 at the cold corners and 2.47 at fast_hot. CI took 2448 s on 8 cores, over its aim of 30 minutes. Its time on 2 cores has not been measured. The CPU time of the sign-off run, summed from the benches' own run times, is about 240 CPU minutes (the lane about 87, the strike runs 30, the deserialiser 36, the offset samples 18, the cold starts 20, the converter 17, the model fits 16), so on 2 cores CI would take about two hours, beyond the 120 minutes it must end in. The deserialiser's deck then moved to trtol = 20, which takes about a quarter off its 36 CPU minutes with the same bits (doc/notes/deserialiser.md).

| block group | energy at typical (pJ/bit) |
|---|---|
| TIA, post-amplifiers, offset loops | 4.57 |
| samplers and threshold DACs | 3.11 |
| voters | 1.51 |
| demultiplexers | 3.87 |
| clock buffers and dividers | 5.28 |
| CML-to-CMOS converters | 2.08 |
| bias | 0.40 |
| deserialisers' first stages in the lane deck | 0.02 |
| deserialisers and word divider (one-lane run, word divider counted eight times) | 0.70 |
| total from both board supplies | 21.53 |

doc/plots holds the input network's loss (channel_loss.png), the sampler-input eye of the front-end bench (eye_frontend_typical.png) and of the lane (eye_lane_typical.png), and the strike run's three places (strike_typical.png), all at typical. The last two were drawn by benches/plot_lane.py from the lane and strike runs above. The rows still open, each with its reason and best figure, are listed in signoff/pending, which CI prints.

## Getting started

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11, Verilator 5, Icarus Verilog, Yosys and the sign-off command `signoff`, which is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the typical transistor lane and print its results:

```
make deps lane
```

Run the tests:

```
make deps test
```

`.ci/run` installs what it uses, runs the tests and then `signoff run` on every configuration in signoff/.

| make target | what it runs |
|---|---|
| lane, strike | the transistor lane with PRBS7, and the strike run, at CORNER (default typical) |
| dac, deser, frontend | the block benches at CORNER |
| model-fit | the sub-receiver's model parameters and the model-against-transistor eye check at CORNER |
| offset | the sampler offset bench over 20 mismatch samples, through signoff |
| logic | the logic bench on the lane model and the logic's reset test |
| plots | the input network's loss plot |
| lane-plots | the lane's eye and the strike plot from the lane and strike runs at CORNER |
| signoff | `signoff run signoff/mazvote.toml` |
| pending | prints the open rows |

The block benches also accept three crossed corners, fast_hot_low, rc_slow_dev_fast and rc_fast_dev_slow, for design runs (for example `make dac CORNER=rc_slow_dev_fast`). Sign-off never runs them. The design note Crossed corners defines them and records the block runs at each, with the rows that they miss.

## Layout of the repository

| folder | content |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the sub-receiver and lane levels |
| channel/ | the input network model: sub-diode and bond wire |
| benches/ | ngspice benches, the command benches and the measurement library (benches/mazlib) |
| rtl/ | the logic in SystemVerilog: PRBS checker, registers, sequencer, offset calibration, margin scan (register map in doc/registers.md) |
| model/ | the real-number lane model in SystemVerilog, run in Verilator |
| budget/ | the noise, error-rate, sensitivity and energy budget (numpy and scipy) |
| tb/ | the logic's Icarus unit benches, its reset test and the logic bench on the lane model |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | interfaces, design review, design notes and plots |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
