# Lane real-number model

The lane model carries the photocurrent of the three sub-diodes to the 128-bit word in SystemVerilog with real values, so that the logic can be run and trained at the word rate without the transistor lane. Each sub-receiver is a fitted pulse response with a limiter, an offset and seeded noise. The samplers, voters, demultiplexers, dividers, word divider and deserialisers are built latch by latch, so the logic sees the real bit order, as the MAZVOTE architecture asks in its section Model and budget. The model runs in Verilator 5, either under the C++ harness in `harness/` or inside a SystemVerilog testbench that closes the logic around it.

Everything runs on one grid of 8 points a UI (7.8125 ps at 16 GBd), advanced by one rising edge of `tick` per point. A word takes 1024 grid points, and the harness reads about 1600 words a CPU second.

## Sub-receiver

Each sub-diode carries one third of the photocurrent, with the extinction ratio setting the zero level. The offset loop is taken as settled on balanced data, so the model removes the mean of the one and zero levels and passes the difference to the linear part:

    H(s) = gain_ohm / (1 + s / (pole_q · ω0) + s² / ω0²),  ω0 = 2π pole_hz,  then a delay of delay_s

The pole pair is one second-order section in state space, discretised by step invariance (zero-order hold). The photocurrent only changes on grid points, so every grid value is exact. A delay that is not a whole number of grid points splits each step into two held intervals, each with its own transition matrix, so the delay is exact as well. The transition matrix takes cosh and sinh for real poles (pole_q below 0.5), cos and sin for complex ones, and a series within 1e-6 of critical damping. Two real poles p1 and p2 are pole_hz = √(p1 p2) and pole_q = √(p1 p2) / (p1 + p2). The linear output is then limited by a knee of adjustable sharpness, as the model fit gives it, and offset:

    v = v_linear / (1 + |v_linear / limit_v|^limit_order)^(1 / limit_order) + offset_v + noise_v_rms · n

where n is a unit Gaussian drawn at every grid point from a xorshift64* generator through a Box-Muller transform, seeded from `noise_seed` and the sub-receiver's index. The noise is white on the grid, so each decision sees noise_v_rms and decisions are uncorrelated. Both samplers of a sub-receiver see the same node.

Each sampler adds its own bench offset (`sampler_offset_v`) to v and decides one when the sum exceeds `dac_threshold_v[code]`. A higher code raises the threshold, so it gives fewer ones.

The 8 GHz clock is placed so that every sampler decides at the grid point where the pulse response of one bit peaks, because the model has no clock recovery and the lane bench's phase setting does not carry over. The harness prints that point.

## Samplers, voters and the word

Every latch, voter input, clock buffer and converter takes one grid point, close to the clock-to-output delays of the block benches. The data path follows the lane netlist exactly:

| stage | model |
|---|---|
| even sampler | master (transparent while the clock is low), slave, retiming latch, so it samples on the rising edge and changes after the falling edge |
| odd sampler | master and slave on the swapped clock, sampling and changing on the falling edge, so each pair (2m, 2m+1) reaches the voters together |
| voters | majority of A, B and C, or A, B or C alone for select 1 to 3 |
| 4 GHz divider | two latches in a loop on the inverted 8 GHz clock, so it toggles on the rising edge, half a bit from the voted data's changes |
| 2 GHz divider | the same on the 4 GHz clock |
| demultiplexers | out0 master-slave-slave sampling on the falling edge, out1 master-slave on the rising edge, both changing on the rising edge |
| lanes | lane k from stream k mod 2, first-level output ⌊k/2⌋ mod 2, second-level output ⌊k/4⌋ |
| clk2 | the inverted 2 GHz divider output, so the deserialisers capture half a lane bit after the demultiplexers launch |
| word divider | 8-stage Johnson ring on the rising clk2 edge, cleared statically in reset, word_clk the inverse of stage 4, load stage 0 retimed on the falling edge |
| deserialiser | shift register on the rising clk2 edge, load retimed again on the falling edge, a capture rank on its rising edge and a launch rank open while word_clk is low |

Word bit 8j + k is lane k's j-th bit, so word bit 0 is the earliest serial bit of the word. The word changes on the falling edge of word_clk, and you read it on the rising edge. Word 0 after reset holds stale bits, and every later word is whole.

## Reset phase and word alignment

The two dividers stop while rst is high, and after its release they take one of four phases, set by the 8 GHz period in which they start. The model makes that period an input. Number the rising 8 GHz edges from the first one of the run (edge 0). After rst falls, the model releases its dividers four grid points before the first rising edge r with r mod 4 = `reset_phase`. The 4 GHz divider toggles on edge r and the 2 GHz divider on the next falling edge of the 4 GHz clock.

The even samplers decide serial bit 2r on rising edge r and the odd samplers bit 2r + 1 on the following falling edge. Word 1 then starts with serial bit 2(r + 4), and every later word 128 bits on. Because r mod 4 = reset_phase, word bit 0 always holds a serial bit n with n mod 8 = 2·reset_phase, and lane k carries n mod 8 = k + 2·reset_phase. Each step of reset_phase therefore moves word bit 0 two serial bits later. With the harness's default release (rst low from grid point 512) and the model test parameters, edge r is 32 + reset_phase, so word 1 starts with stimulus bit 72 + 2·reset_phase. The test of the four phases checks exactly this.

Note that the serial numbering matches the stimulus numbering only while the sampling point lies within the first 16 grid points of a bit, which holds for delays below about 60 ps with the present poles.

## Ports

| port | direction | description |
|---|---|---|
| tick | in | grid clock, one rising edge a grid point |
| rst | in | divider and deserialiser reset, high resets |
| reset_phase[1:0] | in | divider phase after reset, 0 to 3 |
| codes[5:0][6:0] | in | DAC codes, codes[2s + p] for sub-receiver s (A, B, C) and parity p (0 even), 64 is zero threshold |
| sel_even[1:0], sel_odd[1:0] | in | voter selects, 0 votes, 1 to 3 pass A to C alone |
| sampler_offset_v[6] | in | extra offset at each sampler in volts, indexed as codes |
| pattern[1:0] | in | 0 PRBS7 (x^7 + x^6 + 1), 1 PRBS31 (x^31 + x^28 + 1), 2 all zeros, 3 constant light at the average |
| amplitude_uapp | in | total photocurrent in µA peak to peak, one third a sub-diode |
| extinction_db | in | extinction ratio of the light, above 0 dB |
| prbs_seed[30:0] | in | PRBS seed, the last outputs with the oldest in the top bit, reloaded whenever a PRBS pattern starts |
| noise_seed[63:0] | in | noise seed, taken at the first grid point |
| word[127:0] | out | the word, bit 8j + k from lane k |
| word_clk | out | 125 MHz word clock, read the word on its rising edge |
| clk8, clk2 | out | the 8 GHz sampler clock and the 2 GHz deserialiser clock |
| photocurrent_a | out | sub-diode A current in amperes |
| linear_v[3], sampler_input_v[3] | out | each sub-receiver's linear output and its sampler input (limited, offset, with noise) in volts |

Patterns and amplitude can change at any bit. The PRBS follows the project's PRBS generators, so from the all-ones seed PRBS7 starts 0000001 0000011.

The model reads its parameter file in an initial block from the plusarg `+model_params=FILE` and stops the run with `$fatal` on any fault. To close the logic around the model, you instantiate lane_model in the testbench, toggle tick once a grid point, run the logic on word_clk, and wire its code and select outputs to `codes`, `sel_even` and `sel_odd`.

## Parameter file

The file is the one the model fit writes, as described in the model fit note, section Keys of model_params.txt. It holds one `name value` line a parameter in SI units. Lines starting with `#` and blank lines are ignored. Every key below must appear exactly once, and a repeated, unknown or malformed line, a value that is not a plain number, or a value out of range stops the run.

| key | unit | meaning | check |
|---|---|---|---|
| gain_ohm | Ω | differential volts at the sampler input per ampere of the sub-diode's own photocurrent | above 0 |
| pole_hz | Hz | natural frequency of the pole pair | above 0 |
| pole_q | | quality factor of the pole pair | above 0 |
| delay_s | s | delay of the pulse response | 0 to 254 grid points (1.98 ns) |
| limit_v | V | limiter level, half the limited peak-to-peak swing | above 0 |
| limit_order | | sharpness of the limiter's knee | above 0 |
| offset_v | V | offset of the whole chain at the sampler input, the same for all three sub-receivers | within 1 V of zero |
| noise_v_rms | V | rms noise at the sampler input | not negative |
| dac_step_v | V | mean DAC step | above 0, within 10% of the table's mean step |
| dac_threshold_v_0 to dac_threshold_v_127 | V | sampler threshold at each code | rising with the code |

The model also accepts the fit's other keys, at most once each and as plain numbers, and uses none of them but two checks: subreceiver_copies must be 3 and photocurrent_share one third, where given. These keys are subreceiver_copies, photocurrent_share, linear_fit_error, linear_fit_error_max, linear_ac_error, midband_ohm, limit_fit_error_v, limit_fit_error_max_v, limit_range_v, scan_photocurrent_a, offset_scan_v, noise_input_a_rms, noise_low_hz, noise_high_hz, sampler_clock_to_output_s, demux1_clock_to_output_s, demux2_clock_to_output_s and dac_step_max_v. A fit whose bench failed leaves its keys out, so none of them is required.

model/params_typical.txt is the file the model fit wrote at typical on the schematic, committed as a generated file, as its first line says. The tests keep their own fixed parameters in tests/cases/model_params.txt: a 9 kΩ gain for the 300 mVppd linear swing at 100 µApp of the architecture's budget, real poles at 10 and 25 GHz, 7.5 mV noise, and a limiter of order 2.6, which stays within 1.3 mV of 113 mV · tanh(v / 113 mV) up to 150 mV.

## Harness

Add `include model/model.mk` at the end of the project Makefile, or call the fragment directly:

```
make -f model/model.mk model
build/model/model_run --params model/params_typical.txt --words 64
```

`make model-run` runs MODEL_WORDS words (default 64) at MODEL_PARAMS. The harness holds rst high for the first 512 grid points, counts words on the rising edge of word_clk, and stops after `--words` words or, if the word clock fails, after a bounded number of grid points with exit code 1.

| option | default | meaning |
|---|---|---|
| --params FILE | required | parameter file |
| --words N | 64 | words to read after reset, word 0 included |
| --pattern NAME | prbs7 | prbs7, prbs31, zeros or light |
| --amplitude-uapp X | 100 | total photocurrent in µApp |
| --extinction-db X | 6 | extinction ratio |
| --prbs-seed N | 0x7F | PRBS seed |
| --noise-seed N | 1 | noise seed |
| --reset-phase P | 0 | divider phase after reset |
| --reset-points N | 512 | grid points with rst high |
| --code S=C | 64 | code of sampler S (0 A even, 1 A odd, 2 B even and so on) |
| --select-even S, --select-odd S | 0 | voter selects |
| --offset S=V | 0 | extra offset of sampler S in volts |
| --schedule FILE | | `WORD NAME VALUE` lines applied just before word WORD is read, the way logic clocked by word_clk drives the lane |
| --trace FILE, --trace-points N | 4096 | sub-receiver A at each grid point (point, time, photocurrent, linear and sampler-input voltage, clk8) |

A schedule may set code0 to code5, select_even, select_odd, offset0 to offset5, pattern (0 to 3) and amplitude_uapp. A setting applied before word w is read reaches the samplers while word w is being shifted in, so word w + 1 is the first that carries it throughout.

The harness prints the model's parameters and sampling point, the release of the dividers, and one `word N HEX` line a word, with bit 127 first in the 32 hex digits. Bad options or schedules exit with code 2, and parameter faults with code 1.

## Tests

tests/test_model.py builds the harness through the make fragment, so a missing Verilator or make fails the tests, and runs it on the fixed parameters in tests/cases. Each run takes well under a second.

| test | check |
|---|---|
| step response | a photocurrent step at a grid point gives the exact pole-pair step response with the fractional delay, within 1 nV, for real, equal and complex poles |
| limiter and offset | the sampler input equals the knee of limit_v and limit_order plus offset_v |
| PRBS7 | 63 words at codes 64 and 100 µApp hold PRBS7 without error and match the sent sequence |
| typical file | its first line says the model fit wrote it, and it carries PRBS7 without error |
| fit keys | the fit's 18 other keys are accepted |
| voting | B stuck at one is outvoted |
| select | B and C stuck at one give all ones when voting, clean PRBS7 with select 1, clean even bits only with the even select alone, and all ones with select 2 |
| offset | under constant light with B passed alone, B-even's 50% code is 64 + offset_v/step within 0.5 code, +30 mV and −30 mV move it 18.75 codes up and down within 0.75 code, the fitted noise is noise_v_rms/step within 15%, and B-odd's ones fraction is unchanged |
| odd sampler | C-odd's code moves only odd word bits, its 50% point at +30 mV within 0.75 code |
| seeds | the same noise seed gives the same words and another seed other words |
| reset phase | all four phases carry PRBS7 without error, and word 1 starts 2·reset_phase serial bits later than at phase 0, with its start at n mod 8 = 2·reset_phase |
| parameter faults | a missing, empty or garbled file (a non-number, a missing or unknown or repeated key, a missing limit_order, real poles in place of the pair, a fit key that is not a number or repeated, four sub-receivers, an extra field, a falling table, a table in millivolts, a negative gain, an overlong delay) stops the run with a message and no words |
| schedule fault | an unknown setting exits with an error |

## What the model leaves out

The offset loop's 1 MHz dynamics are not modelled, so a long run of zeros stays at the zero level, where the transistor loop would drift toward the threshold within microseconds. The model has no clock jitter and no strikes. All three sub-receivers share one parameter set and one DAC table, and the latch delays are one grid point each rather than the block benches' figures. The noise is white on the grid, so any correlation between neighbouring decisions is lost.
