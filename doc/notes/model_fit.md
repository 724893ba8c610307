# Sub-receiver model fit

The real-number model of a sub-receiver takes its parameters from benches/model_fit.py, which characterises one sub-receiver at one corner and writes model_params.txt in its run folder. The three sub-receivers are identical copies of circuits/subreceiver.sp, each driven by its own 67 fF sub-diode that carries a third of the photocurrent, so one parameter set serves all three. The file says so in its first two keys.

Run it by hand with

```
python3 benches/model_fit.py --corner slow_hot --rundir build/run/model_fit_slow_hot
```

or with `make model-fit CORNER=slow_hot`. Under signoff it takes $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR, as the front-end bench does, with the cells input_pad, tia, postamp, offset_loop, sampler, threshold_dac, clock_buffer and demux2.

## Model

The linear part maps the sub-diode's photocurrent i(t) to the differential sampler input. Its transfer function is a gain, one pole pair and a delay,

    H(s) = gain_ohm · exp(−s · delay_s) / (1 + s / (pole_q · ω0) + s² / ω0²),   ω0 = 2π · pole_hz

and the sampler input is the linear signal through a limiter, plus the offset,

    v_lin(t) = Σ_k (i_k − ī) · p(t − k·UI)
    v(t) = v_lin / (1 + |v_lin / limit_v|^limit_order)^(1 / limit_order) + offset_v

where p is the response of H to one bit of 1 A with the bench's 2 ps edges and the sub-diode's 5.3 ps transit time, and ī is the average photocurrent. The sampler input is the samplers' own inp minus inn (smn − smp in circuits/subreceiver.sp), so it rises with light and a DAC threshold of the same sign moves the decision up.

The pole pair is written as a natural frequency and a quality factor because the data need complex poles. The front end peaks by about 1.2 dB near 5 GHz at typical, from the TIA, and a real pair cannot peak. At typical a fit held to real poles drove them together at 19.1 GHz, with 4.0% rms error on the pulse and a linear eye 15% high, against 1.3% and 8.5% for the complex pair. If pole_q is 0.5 or less, the two real poles are pole_hz / (2·pole_q) · (1 ± √(1 − 4·pole_q²)).

The limiter is a knee of adjustable sharpness, not a tanh, because the DC sweeps limit more sharply than a tanh. The tanh's rms fit error was 1.6 to 2.7 times the knee's at every corner, and limit_order came out between 2.8 and 6.4.

## Runs

Each simulation is a plain ngspice deck in benches/, which includes files that the script writes into the run folder: model_fit_setup.sp (corner header, netlist, channel and sub-receiver), model_fit_values.sp (.param lines), the photocurrent PWL, the starting values and the operating-point method. The supplies, bias branches, DAC codes, clock source and sampler-output loads are common to all of them in benches/model_fit_bench.sp.

| deck | what it runs | what it gives |
|---|---|---|
| model_fit_start.sp | TIA, PA1, PA2 and offset loop with the loop closed, at the average photocurrent | starting values of the front end, and PA1's input levels for the DC sweep |
| model_fit_ac.sp | the whole sub-receiver, .ac from 50 MHz to 100 GHz in 50 MHz steps, and .noise from 10 MHz to 12 GHz, at the average of 100 µApp | transimpedance for the pulse response, output noise |
| model_fit_dc.sp | PA1, PA2, the clock buffer, both samplers and both DACs, copied from the sub-receiver, with PA1's input swept ±60 mV differential about its operating point | the limiter |
| model_fit_eye.sp | the whole sub-receiver with the 8 GHz clock running, PRBS7 at 16 GBd, 8 settling bits and one 127-bit period, at 30 and 100 µApp total | transistor eye heights, the offset at each photocurrent |
| dac.py's two decks | the sampler and DAC at every code | the threshold of every code |
| unit/sampler_tb.sp, unit/demux2_tb.sp | the unit benches as they stand | clock-to-output times |

Both DACs are the real threshold_dac at code 64 in every deck. The gain and poles are fitted to the pulse response taken from the .ac by an inverse FFT, over the pulse up to eight bits after its peak. The DC sweep leaves out the offset loop, which would cancel the sweep, and the TIA, whose output it replaces. The eye runs use a 4 ps largest time step, which moved the 30 µApp eye at typical by 0.5% against a 1 ps step and halved the CPU time.

Each deck starts from its DC operating point, and the script tries three methods in turn until one works. The first is a plain Newton iteration from starting values, which come from the blocks solved alone (benches/mazlib/operating.py, as the lane bench starts the lane) and the closed front-end solve. It works at typical, and at the cold corners for every deck but the DC sweep. At fast_hot and slow_hot it stops on NaN in VBIC's self-heating even when every named node is set to a solved value, because the HBTs' internal nodes take no nodeset. The second is gmin stepping with no starting values, which solves fast_hot in seconds. The third is gmin stepping from the starting values, which slow_hot and the cold corners' DC sweeps need. With 614 nodesets each gmin step is slow, which is why the second method comes before the third. ngspice's transient operating point is switched off in every attempt, because a failing attempt spent minutes in it.

## Keys of model_params.txt

| key | unit | meaning |
|---|---|---|
| subreceiver_copies, photocurrent_share | | 3 identical sub-receivers, each with a third of the photocurrent |
| gain_ohm, pole_hz, pole_q, delay_s | Ω, Hz, –, s | linear part, from the sub-diode's photocurrent to the sampler input |
| linear_fit_error, linear_fit_error_max | of the pulse peak | rms and largest error of the fitted pulse response |
| linear_ac_error | of midband | rms error of the fitted transfer function up to 16 GHz |
| midband_ohm | Ω | transimpedance at 1 GHz from the .ac |
| limit_v, limit_order | V, – | limiter |
| limit_fit_error_v, limit_fit_error_max_v | V | rms and largest error of the limiter fit |
| limit_range_v | V | largest linear signal that the fitted part of the sweep covers |
| offset_v | V | sampler input at the average of 100 µApp, code 64 |
| scan_photocurrent_a, offset_scan_v | A, V | total photocurrent of the margin scan, and the offset there |
| noise_v_rms | V rms | output noise at the sampler input, noise_low_hz to noise_high_hz |
| noise_input_a_rms | A rms | noise_v_rms divided by midband_ohm |
| sampler_clock_to_output_s | s | sampler, worse of even and odd (unit/sampler_tb.sp) |
| demux1_clock_to_output_s, demux2_clock_to_output_s | s | 8 to 4 Gb/s and 4 to 2 Gb/s demux2 cells (unit/demux2_tb.sp) |
| dac_step_v, dac_step_max_v | V | mean step from code 0 to 127, and the largest step |
| dac_threshold_v_0 to dac_threshold_v_127 | V | threshold at the sampler input for each code |

`--for-lane` runs each eye deck only to one step past its operating point, which gives offset_v and offset_scan_v, and prints the model's eyes (eye_model_30uapp_mv, eye_model_100uapp_mv) without the transistor eye check. model_params.txt is the same as in a full fit. `make codes` and the planted sampler fault use it, and it keeps nothing.

Every fit is made in its own run folder and reads nothing that another bench made. The model bench runs the full fit, and the lane bench runs its own fit with `--for-lane`. The DAC sweep inside the fit is the fit's own run of benches/dac.py, apart from the DAC bench's.

A key whose bench failed is left out, and the script says which and why. The voter delay is not measured here: its unit bench runs six cases, each with its own operating point, which took 53 CPU s at typical and 92 at slow_hot, more than the rest of the timing together.

The script also writes model_check.txt with the eye check and prints these figures.

| figure | meaning |
|---|---|
| eye_transistor_30uapp_mv, eye_transistor_100uapp_mv | sampler-input eye height of the transistor run |
| eye_model_30uapp_mv, eye_model_100uapp_mv | the same from the fitted parameters, computed in Python |
| eye_error_30uapp_pct, eye_error_100uapp_pct | model against transistor |
| model_error_pct | the worse of the two, for the specification's 20% |
| cpu_s | CPU seconds of the script and every ngspice run |

## Results

These are schematic figures from ngspice 45, one run of benches/model_fit.py at each corner. The DAC figures agree with the sampler notes and the noise figures with the front-end bench.

| key | typical | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|
| gain_ohm (kΩ) | 18.20 | 15.08 | 31.35 | 7.81 | 19.98 |
| midband_ohm (kΩ) | 18.45 | 15.17 | 31.71 | 7.98 | 20.27 |
| pole_hz (GHz) | 8.44 | 5.56 | 7.85 | 8.74 | 13.39 |
| pole_q | 0.945 | 0.798 | 0.974 | 0.915 | 1.197 |
| delay_s (ps) | 18.40 | 24.84 | 20.13 | 17.40 | 15.33 |
| linear_fit_error, rms (% of peak) | 1.34 | 1.27 | 1.10 | 1.66 | 1.67 |
| linear_fit_error_max (% of peak) | 3.41 | 2.78 | 2.76 | 4.45 | 4.63 |
| linear_ac_error (% of midband) | 5.7 | 3.5 | 4.6 | 6.7 | 7.3 |
| limit_v (mV) | 135.3 | 143.6 | 156.6 | 102.3 | 122.4 |
| limit_order | 4.02 | 2.94 | 6.36 | 2.78 | 5.54 |
| limit_fit_error_v (mV rms) | 1.71 | 0.87 | 5.03 | 0.54 | 3.35 |
| limit_fit_error_max_v (mV) | 3.53 | 2.00 | 9.09 | 1.43 | 6.01 |
| tanh fit error, for comparison (mV rms) | 4.60 | 2.26 | 7.99 | 1.24 | 5.66 |
| limit_range_v (mV) | 561 | 294 | 1391 | 194 | 972 |
| offset_v (mV) | 0.88 | 0.51 | 0.94 | 1.16 | 1.00 |
| offset_scan_v at 30 µApp (mV) | −0.54 | −32.24 | −0.51 | −0.27 | −0.17 |
| noise_v_rms (mV) | 15.71 | 10.41 | 26.11 | 7.11 | 18.54 |
| noise_input_a_rms (µA) | 0.851 | 0.686 | 0.824 | 0.891 | 0.915 |
| dac_step_v (mV) | 1.603 | 1.767 | 1.729 | 1.490 | 1.458 |
| dac_step_max_v (mV) | 1.615 | 1.809 | 1.737 | 1.500 | 1.468 |
| dac_threshold_v_0, _64, _127 (mV) | −102.4, 0.14, 101.2 | −113.0, 0.10, 111.5 | −110.4, 0.15, 109.2 | −95.2, 0.12, 94.1 | −93.0, 0.19, 92.1 |
| sampler_clock_to_output_s (ps) | 8.3 | 10.4 | 9.0 | not measured | 6.7 |
| demux1_clock_to_output_s (ps) | 7.4 | 9.9 | 8.1 | 7.0 | 5.6 |
| demux2_clock_to_output_s (ps) | 11.5 | 15.7 | 12.5 | 11.1 | 8.5 |

The sampler's unit bench finds no operating point at fast_hot, so that corner has no sampler clock-to-output time.

The eye check compares the sampler-input eye height of the transistor sub-receiver with the model's, over the same 127 bits. Every error is below the specification's 20%, and the scan current is always the worse of the two.

| corner | transistor, 30 µApp (mV) | model, 30 µApp (mV) | error | transistor, 100 µApp (mV) | model, 100 µApp (mV) | error | CPU s |
|---|---|---|---|---|---|---|---|
| typical | 153.4 | 173.0 | +12.8% | 266.7 | 268.0 | +0.5% | 191 |
| slow_hot | 74.8 | 87.3 | +16.7% | 209.4 | 229.5 | +9.6% | 317 |
| slow_cold | 251.1 | 278.3 | +10.8% | 302.0 | 313.2 | +3.7% | 269 |
| fast_hot | 69.3 | 76.0 | +9.6% | 166.5 | 176.1 | +5.8% | 281 |
| fast_cold | 163.5 | 189.6 | +16.0% | 238.6 | 244.7 | +2.5% | 236 |

The CPU time counts the script and every ngspice run, one thread each and at most two at once. It varies by up to a factor of two between runs of the same deck on this machine, with the other work on it.

## Limits of the model

The model's eye is high at every corner, for two reasons. First, the fitted pulse response misses the TIA's slow ringing, which puts +700 V/A on the third cursor after the main one and −280 V/A on the fifth at typical (3.5% and 1.4% of the peak). A gain, one pole pair and a delay cannot give both that ringing and the fast rise, and at typical weighting the fit towards the cursors did not help. This leaves the linear eye of the fitted pulse 6.5 to 9.3% above that of the pulse response from the .ac.

Second, the transistor eye is 0 to 10% below the eye of the pulse response from the .ac through the fitted limiter. The samplers' kickback is not the cause: with the clock held, the 30 µApp eye moved by 0.0 mV at typical and 0.2 mV at fast_cold. The likely cause is that the chain limits at PA1's and PA2's inner nodes, ahead of part of its bandwidth, where one limiter after the whole linear part cannot follow it.

The offset loop cannot null the front end at slow_hot and 30 µApp. Its correction device is cut off (integrator within 84 mV of vcc), and 32 mV is left at the sampler input, so the chain limits that eye unevenly. The model adds offset_v after the limiter, so its eye height does not see this, which is part of the 16.7% at slow_hot. The DAC's reach of 111 mV at slow_hot covers the offset, which offset_scan_v gives for the logic's calibration.
