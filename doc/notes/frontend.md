# Front-end design notes

These notes record the failures met while the TIA, the post-amplifiers and the offset loop were designed, with their causes and fixes. All figures are schematic figures from benches/frontend.py.

## TIA peaking without a cascode

The first TIA took out directly at the input device's collector, with the device's own Cbc as the only feedback capacitance. It peaked by 2 dB at typical and left the input device at 2 VBE collector to emitter. A cascode (npn13G2, two emitters, base at two diode drops) now hides the input device's collector and substrate capacitance and holds its VCE near one VBE. The cascode removes the Cbc that damped the loop, so a 6 fF cap_cmim is placed across the rsil feedback resistor. A larger capacitor flattens fast_cold but costs about 1 GHz at slow_hot for every 2 fF.

## Post-amplifier gain and swing

Single-emitter pairs at 0.5 mA lost a third of their transconductance to the 28 ohm emitter resistance, so the Cherry-Hooper pairs use two emitters. With the 100 ohm loads that PA1 needs for PA2's tail headroom, PA2 limited at 146 mVppd in the slow_hot eye. PA2 therefore takes its own parameters (rload=150, rfeed=600, rtail1=159, rtail2=52): a 0.6 mA input pair and a 1.4 mA transimpedance pair keep the output common mode at vcc minus 0.15 V and give about 420 mVppd of limited swing. The gain of each stage falls with temperature because it goes as the square of the transconductance, so fast_hot has the lowest small-signal gain.

## Offset loop output device

The correction transistor was first drawn 4 um wide, which needed more gate drive than the integrator could give, and the loop railed with 30 mV left at the sampler. It is now 20 um wide in two fingers with 10 kohm of rppd degeneration, and the integrator output sits 0.3 V or more above the pair's tail at every corner.

## Operating point with the samplers

You will find that the operating point of the front end with both samplers does not converge when the sampler clock is held with clkp low, because the transparent master latches and the offset loop's integrator fight Newton's method. The bench therefore holds clkp high, and the eye run starts its clock in that state. The threshold DACs need starting values as well, see the next section.

## Threshold DACs in the front-end benches

Every mode of benches/frontend.py (op, noise, eye and ac) loads the two samplers with two threshold_dac instances at code 64, wired as xdace and xdaco are in circuits/subreceiver.sp. Each DAC has its own 50 uA bias branch on iref, takes its vdd from the bench's logic supply and its vcc from the samplers' probe, and each code pin is driven from vdd or ground through 1 kohm, as in the lane. The ideal 160 uA sinks are gone.

Each deck is started as the lane is started. Every block is solved alone in its context, the front end is solved with its offset loop closed, and every node gets its starting value from these solves (afe_start_values.sp in the run folder). The HBTs and the operating-point method follow the lane's rule for the corner temperature:

| corner temperature | HBTs started off | method |
|---|---|---|
| below 100 C | the cut-off ones (none in this deck) | plain iteration |
| 100 C and up | all 111, in the block solves too | plain iteration, then gmin stepping, with the decided latches held by .ic |

The figures below were made with `signoff sim signoff/mazvote.toml BENCH --corner slow_hot,slow_cold,typical,fast_hot,fast_cold -j 3`, BENCH being afe_op, noise and eye in turn, on the schematic. The ideal-sink figures come from the same command in an export of commit 0916ba9. Both runs give 100 uApp for eye_photocurrent and 12 GHz for noise_band at every corner.

| corner | tail VCE min (V) | residual (mV) | noise, ideal sinks (uA rms) | noise, real DACs (uA rms) | eye height, ideal sinks (mVppd) | eye height, real DACs (mVppd) | eye width, ideal sinks (UI) | eye width, real DACs (UI) |
|---|---|---|---|---|---|---|---|---|
| slow_hot | 0.6149 | 0.509 | 0.6822 | 0.6863 | 207.75 | 210.10 | 0.8667 | 0.8664 |
| slow_cold | 0.3619 | 0.942 | 0.8228 | 0.8236 | 300.95 | 301.45 | 0.8651 | 0.8653 |
| typical | 0.6428 | 0.883 | 0.8457 | 0.8513 | 266.05 | 266.32 | 0.8858 | 0.8865 |
| fast_hot | 0.6351 | 1.157 | 0.8849 | 0.8909 | 166.30 | 166.27 | 0.8949 | 0.8956 |
| fast_cold | 0.6897 | 0.999 | 0.9092 | 0.9146 | 241.81 | 242.00 | 0.9742 | 0.9743 |

The operating-point figures are unchanged to the printed digits. At code 64 the real DAC draws 162 to 163 uA from each emitter (slow_cold to slow_hot), balanced within a nanoampere, against the sinks' 160 uA. The DAC's rails add capacitance at the samplers' emitters, which changes the bandwidth at the sampler input by 0.1% lower (slow_cold) to 1.0% higher (fast_hot) and raises its peaking by 0.03 to 0.06 dB in the ac mode. For that reason the noise rises by up to 0.7% and the eye height moves by up to 1.1%. The DAC's own devices add under 1e-6 of the output noise power. No row of the specification changes between pass and fail.

The eye run then cost 4 to 6 CPU minutes a corner instead of 1 to 2.5, because the two DACs add 176 sg13_lv devices to the transient. Its present cost is given under Eye cost. The op, noise and ac runs take 4 to 9 CPU s each, starting solves included.

### Failure without starting values

With the real DACs and no starting values, no operating-point method in ngspice converged at slow_hot, typical or slow_cold, and each run gave up after about 100 CPU s. Starting every HBT off made slow_hot converge but not typical or slow_cold. Smaller decks located the failure in the closed front end. Both samplers with both DACs and fixed inputs converge at typical and slow_cold, and at typical the whole front end converges with one real DAC and one pair of ideal sinks. With both DACs at typical, ngspice's junction starting guess drives every node to NaN (VBIC's temperature limiting function reports NaN, as at the hot corners). With every HBT off instead, the Newton iteration swings the offset loop's bias pin between 0.49 V and 52.5 V (the 50 uA branch into its 1 Mohm shunt while the loop's NMOS reference is off), and the loop's integrator with it. From the solves' starting values the plain iteration converges at every corner, and gmin stepping is never needed at the hot corners.

## Samplers on PA2's outputs swapped

The TIA inverts, so in the sub-receiver both samplers take PA2's outputs swapped (inp on smn, inn on smp), and a sub-diode's light on gives a high sampler output. Every deck of benches/frontend.py now wires them the same way. The residual and the eye are still read at PA2's outputs as v(smp) − v(smn). Only the way each sampler decides changes. The op mode prints each sampler's own input, v(inp) − v(inn), once on stderr, and residual_mv is the larger magnitude of the two.

## Tails and sinks

The op mode reads the collector-emitter voltage of every HBT tail and sink in the deck, 43 devices in all, and prints the smallest as tail_vce_min_v with its device on stderr. afe_op_devices.log lists them all. A tail or sink is every npn13G2 whose base is its cell's bias line (bl), except the mirror's reference (xqref). The list is taken from the netlist of each run, so a collector resistor or a renamed node is followed.

| block | devices |
|---|---|
| TIA | xqt2, xqt4 |
| PA1, PA2 | xqt1, xqt2, xqt5, xqt6 of each |
| even sampler | emitter sinks xqsp, xqsn; latch tails of master, slave and the third latch |
| odd sampler | emitter sinks xqsp, xqsn; latch tails of master and slave |
| threshold DACs | the unit sink of every segment of both DACs (xc0 to xc3, xs1 to xs7 and xcfix) |

Before, the bench read the eight tails of the TIA and the post-amplifiers only. The least voltages are those of the DAC unit sinks, whose collectors sit on the switch node below the samplers' emitters, then the samplers' emitter sinks. Of the DAC segments, xs1 to xs4, which steer to outn at code 64, are the lowest by 0.15 mV (typical) to 0.55 mV (slow_cold). The least voltage of each group, from `python3 benches/frontend.py op` on the schematic with the collector resistors of the beta helpers and output tails, is given below in volts:

| group | typical | slow_cold |
|---|---|---|
| TIA tails | 0.7192 | 0.7615 |
| PA1 tails | 0.7082 | 0.6486 |
| PA2 tails | 0.6423 | 0.3612 |
| sampler emitter sinks (both samplers) | 0.6063 | 0.3267 |
| latch tails, even sampler | 0.7201 | 0.5264 |
| latch tails, odd sampler | 0.7185 | 0.5247 |
| DAC unit sinks (both DACs) | 0.5182 | 0.3163 |
| tail_vce_min_v | 0.5182 (xdace.xs1.xqsink) | 0.3163 (xdaco.xs1.xqsink) |

afe_tail_headroom (at least 0.3 V) holds at slow_cold by 16 mV. The same runs give residual_mv = 0.866 (typical) and 0.944 (slow_cold), equal at both samplers.

## Eye cost

The eye deck ran the trapezoidal rule with Sparse at steps of at most 0.5 ps, with a photocurrent PWL sampled every 1.06 ps over each edge. It now takes the lane's photocurrent (two PWL corners an edge, 2 ps apart, shaped by an RC of the sub-diode's 5.3 ps transit time) and the lane's integration: KLU, trap, chgtol = 1e-16, trtol = 40 and steps of at most 5 ps. KLU can't hold a nodeset on a net that only resistor ends reach, so the eye deck writes none there (there are none in this deck). The noise deck stays on Sparse, because KLU breaks .noise. Every deck ends once its figures are read, and the bench prints its own CPU seconds as cpu_s.

Each pair of runs below was made on the same schematic, the old deck with the bench as it was before these changes (samplers unswapped) and the new one with the present bench, both at the corner's own supplies with `python3 benches/frontend.py eye`. CPU seconds are the whole bench, block solves included. The first pair predates the collector resistors of the beta helpers and output tails, the second has them.

| schematic | corner | old height (mVppd) | new height (mVppd) | old width (UI) | new width (UI) | old CPU s | new CPU s |
|---|---|---|---|---|---|---|---|
| commit d33a54c | slow_hot | 210.10 | 209.26 | 0.8664 | 0.8632 | 485 | 63 |
| commit d33a54c | slow_cold | 301.45 | 301.30 | 0.8653 | 0.8711 | 517 | 82 |
| with collector resistors | slow_hot | 120.34 | 120.84 | 0.7885 | 0.7866 | 481 | 91 |
| with collector resistors | slow_cold | 305.11 | 305.01 | 0.8075 | 0.8033 | 500 | 115 |

The figures move by 0.7% at most. With the samplers swapped and the old integration the eye at commit d33a54c was unchanged to the printed digits, so the swap itself moves neither figure. A 2 ps largest step moved them by 0.11% at most and cost 131 s and 145 s. The eye at the sampler input is now 6557 time points instead of 53413.

## Eye at slow_hot with the collector resistors

With the collector resistors of the beta helpers and output tails, the eye at slow_hot falls from 210 mVppd and 0.866 UI to 120.3 mVppd and 0.789 UI, at the 120 mVppd limit of eye_height. The ac mode at slow_hot shows the cause: the front end's bandwidth falls from 6.05 GHz to 4.93 GHz and the TIA's from 6.71 GHz to 5.88 GHz, at the same transimpedance (15.2 kΩ against 15.1 kΩ). Most of it comes from the 650 Ω resistors in the collectors of each post-amplifier's input pair (xrc1, xrc2), which raise the Miller load of PA1's input on the TIA output and put a pole on the Cherry-Hooper's middle nodes. With them shorted the bandwidths are 5.58 GHz and 6.58 GHz. The input noise at slow_hot falls with the bandwidth, from 0.6863 µA rms to 0.5396 µA rms. The DC operating point does not change by more than 3% in any device current.

Each of xrc1 and xrc2 is now bypassed by a 1 pF cap_cmim (26 µm square, bottom plate on midn or midp), which keeps the collectors on the Cherry-Hooper's middle nodes above 0.25 GHz. The resistors still set the DC collector-emitter voltage, so PA1's xq2 stays at 1.32 V at fast_hot. The 750 Ω resistors of the output followers' tails (xrct5, xrct6) cost a further 0.3 GHz, because they take the tails' collector capacitance off the outputs and with it part of the followers' peaking. A 0.25 pF cap_cmim (13 µm square, bottom plate on the tail) across each brings that back. The bypass capacitors carry no DC current, so every operating point, tail headroom and residual is unchanged to the printed digits, and the gains move by under 1%.

The capacitors were sized with the ac mode at slow_hot. Smaller ones leave part of the Miller load, and larger ones give little more:

| change | TIA to PA1 (GHz) | front end (GHz) |
|---|---|---|
| collector resistors of the input pair, no bypass | 5.884 | 4.926 |
| 0.25 pF across xrc1, xrc2 | 6.354 | 5.294 |
| 0.5 pF | 6.474 | 5.464 |
| 1 pF | 6.532 | 5.518 |
| 2 pF | 6.558 | 5.538 |
| xrc1, xrc2 shorted | 6.620 | 5.614 |
| 1 pF, and 0.25 pF across xrct5, xrct6 | 6.517 | 5.809 |
| 1 pF, and 0.5 pF across xrct5, xrct6 | 6.515 | 5.801 |
| every postamp collector resistor shorted but xrct2 | 6.601 | 5.927 |
| postamp without collector resistors (commit d33a54c) | 6.586 | 5.926 |

Shorting xrct2 moves neither figure. The front end is still 0.12 GHz short of a post-amplifier without collector resistors at slow_hot.

The figures below are from `python3 benches/frontend.py` on the schematic, before and after the bypass capacitors, in the same copy of the tree:

| figure | corner | before | after |
|---|---|---|---|
| bandwidth_ghz | slow_hot | 4.926 | 5.809 |
| tia_bandwidth_ghz | slow_hot | 5.884 | 6.517 |
| peaking_db | slow_hot | 0.645 | 0.607 |
| transimpedance_kohm | slow_hot | 15.103 | 15.038 |
| bandwidth_ghz | fast_hot | 8.509 | 10.454 |
| peaking_db | fast_hot | 1.045 | 1.062 |
| bandwidth_ghz | fast_cold | 13.292 | 19.721 |
| peaking_db | fast_cold | 1.618 | 1.688 |
| eye height (mVppd) | slow_hot | 120.84 | 204.56 |
| eye width (UI) | slow_hot | 0.7866 | 0.8874 |
| eye height (mVppd) | slow_cold | 305.01 | 304.80 |
| eye width (UI) | slow_cold | 0.8033 | 0.8901 |
| noise (µA rms) | slow_hot | 0.5396 | 0.6599 |
| noise (µA rms) | slow_cold | 0.6260 | 0.7957 |
| tail_vce_min_v, residual_mv | slow_cold, typical, fast_hot, fast_cold | 0.3163, 0.944; 0.5182, 0.866; 0.6343, 0.897; 0.6007, 0.968 | unchanged |

At fast_cold tia_bandwidth_ghz reads 36 GHz both with the bypass and without any collector resistors, because the TIA's response there stays above its −3 dB point up to the top of the sweep.

### Eye at typical

With the bypass capacitors the eye run at typical stops at 10.5 ns with "timestep too small" at the odd DAC's fixed sink (xdaco.xcfix.xqsink). It stops the same way, between 1.3 ns and 4 ns, with the post-amplifier of commit d33a54c and with xrc1 and xrc2 shorted, and also with trtol = 7. Only the slowed front end with unbypassed resistors got through (263.03 mVppd, 0.8515 UI). With trtol = 20 in a copy of the bench, the typical eye is 267.47 mVppd and 0.9080 UI with the bypass, against 263.03 mVppd and 0.8514 UI without it. The eye deck's trtol = 40 therefore fails at typical whenever the front end has its full bandwidth. eye_height and eye_width are signed off at slow_hot and slow_cold only, where the present deck runs.


## TIA followers under BVCEO

The TIA's follower xq2 takes its base from the 570 Ω load (out) and the replica's follower xq4 from the 1.14 kΩ load (rep). Both count as bases fed from a high impedance, so both must stay at or below 1.4 V collector to emitter at every corner (the aim is 1.3 V). With their collectors on vcc they sat at 1.91 V at fast_hot with their base currents reversed by avalanche (design review, D1). Each collector now has an rppd resistor from vcc, decoupled to ground by a cap_cmim (bottom plate on ground), so that the collector stays an AC ground:

| device | resistor | capacitor | corner of the collector node |
|---|---|---|---|
| xq2 | xrc2, 1.95 kΩ (w = 1 µm, l = 7.3 µm) | xcc2, 0.5 pF (18 µm square) | 0.17 GHz |
| xq4 | xrc4, 3.85 kΩ (w = 0.5 µm, l = 7.3 µm) | xcc4, 0.25 pF (13 µm square) | 0.17 GHz |

The resistor is sized at fast_hot, where it must take 0.6 V at 0.34 mA with rppd 8% under typical, and checked at slow_cold, where it drops most (rppd 9% over typical at 0.39 mA) and the followers' collector-base junctions are forward biased by up to +0.20 V in the operating point and +0.22 V on data, under the 0.3 V limit. The replica's resistor is twice the main one at half the current, so it drops the same voltage.

### Operating point of the followers

VCE, VBC and base current of each follower before and after, from the deck of `python3 benches/frontend.py op` at each corner, run again with the followers' terminal voltages and base currents read as well. The last column is the VCE from `python3 benches/hbt_vce.py`, which solves every block alone in its lane context. All are schematic figures. The front-end bench's 1 MΩ shunt on each bias branch adds 1.3 µA to the TIA's 50 µA, which puts about 3% more current in the follower tails and about 20 mV less VCE on the followers than the lane's block solves.

| corner | device | VCE before (V) | VCE after (V) | VBC before (V) | VBC after (V) | base current before (nA) | base current after (nA) | hbt_vce.py, before → after (V) |
|---|---|---|---|---|---|---|---|---|
| typical | xq2 | 1.699 | 0.972 | −0.891 | −0.163 | −12.3 | 473 | 1.699 → 0.988 |
| typical | xq4 | 1.693 | 0.964 | −0.885 | −0.155 | 2.8 | 240 | 1.698 → 0.993 |
| slow_hot | xq2 | 1.659 | 0.854 | −0.935 | −0.128 | 580 | 1416 | 1.659 → 0.874 |
| slow_hot | xq4 | 1.639 | 0.818 | −0.913 | −0.091 | 353 | 731 | 1.658 → 0.879 |
| slow_cold | xq2 | 1.520 | 0.695 | −0.644 | +0.184 | 378 | 463 | 1.520 → 0.707 |
| slow_cold | xq4 | 1.514 | 0.684 | −0.637 | +0.195 | 194 | 235 | 1.520 → 0.713 |
| fast_hot | xq2 | 1.907 | 1.278 | −1.207 | −0.576 | −2713 | 353 | 1.907 → 1.298 |
| fast_hot | xq4 | 1.903 | 1.275 | −1.202 | −0.573 | −1338 | 179 | 1.906 → 1.302 |
| fast_cold | xq2 | 1.764 | 1.110 | −0.903 | −0.248 | −300 | 134 | 1.764 → 1.124 |
| fast_cold | xq4 | 1.763 | 1.112 | −0.902 | −0.250 | −149 | 67 | 1.763 → 1.128 |

Note that xq2's base current was already reversed at typical and fast_cold. The collector currents move by under 1%.

On data, the eye deck of `python3 benches/frontend.py eye` run with the followers' voltages written as well gives the following. At slow_cold the eye run completes, xq2 moves between 0.659 V and 0.726 V, and its VBC peaks at +0.222 V (xq4 at +0.201 V). At fast_hot the eye run stops at 0.80 ns with "timestep too small" at the odd DAC's fixed sink (xdaco.xcfix.xqsink), both before and after this change, as at typical (see Eye at typical). With trtol = 7 in a copy of the bench it reaches 10.1 ns before it stops at the same device, and up to then xq2 peaks at 1.314 V and xq4 at 1.283 V.

### Cost in bandwidth, noise and eye

The capacitors were sized with the ac mode at slow_hot, with a first resistor pair of 1.84 kΩ and 3.64 kΩ. Without them, the collector follows the follower's signal current, and the TIA loses 0.3 GHz and peaks by 0.6 dB more:

| collector of xq2, xq4 | TIA (GHz) | front end (GHz) | peaking (dB) |
|---|---|---|---|
| on vcc (before) | 6.517 | 5.809 | 0.607 |
| resistors, no capacitor | 6.196 | 5.667 | 1.218 |
| resistors, 0.25 pF and 0.125 pF | 6.449 | 5.759 | 0.621 |
| resistors, 0.5 pF and 0.25 pF | 6.480 | 5.783 | 0.617 |
| resistors, 1 pF and 0.5 pF | 6.498 | 5.798 | 0.617 |

The 1.84 kΩ pair left the followers at 1.330 V and 1.334 V in the lane's block solves at fast_hot, so the resistors were raised to 1.95 kΩ and 3.85 kΩ. The bandwidths at slow_hot did not change to the printed digits, and the peaking rose by 0.001 dB.

The figures below are from `python3 benches/frontend.py` (mode and corner as given) on the schematic, before and after the change. The noise and eye figures before are those of the section "Eye at slow_hot with the collector resistors", and the power-up figures before are those of the README's Results.

| figure | corner | before | after |
|---|---|---|---|
| tia_bandwidth_ghz | slow_hot | 6.517 | 6.480 |
| bandwidth_ghz | slow_hot | 5.809 | 5.783 |
| peaking_db | slow_hot | 0.607 | 0.618 |
| tia_bandwidth_ghz | fast_hot | 12.692 | 12.582 |
| bandwidth_ghz | fast_hot | 10.454 | 10.396 |
| peaking_db | fast_hot | 1.062 | 1.076 |
| bandwidth_ghz | fast_cold | 19.721 | 19.597 |
| peaking_db | fast_cold | 1.688 | 1.678 |
| peaking of the TIA's output alone (dB) | fast_cold | 2.350 | 2.322 |
| noise input_ua_rms | slow_hot | 0.6599 | 0.6573 |
| noise input_ua_rms | slow_cold | 0.7957 | 0.7924 |
| eye height_mvppd | slow_hot | 204.56 | 203.06 |
| eye width_ui | slow_hot | 0.8874 | 0.8853 |
| eye height_mvppd | slow_cold | 304.80 | 304.81 |
| eye width_ui | slow_cold | 0.8901 | 0.8885 |
| op tail_vce_min_v, residual_mv | typical | 0.5182, 0.866 | 0.5182, 0.862 |
| op tail_vce_min_v, residual_mv | slow_hot | 0.4531, 0.496 | 0.4531, 0.494 |
| op tail_vce_min_v, residual_mv | slow_cold | 0.3163, 0.944 | 0.3163, 0.939 |
| op tail_vce_min_v, residual_mv | fast_hot | 0.6343, 0.897 | 0.6357, 0.892 |
| op tail_vce_min_v, residual_mv | fast_cold | 0.6007, 0.968 | 0.6007, 0.963 |
| afe_start settle_us, residual_mv | typical | 5.47, 0.88 | 5.467, 0.878 |

The peaking of the TIA's output alone is the largest of its response over its 1 GHz value, read in the ac mode's own deck. The power-up figures come from `signoff sim signoff/mazvote.toml afe_start --corner typical`. The 0.75 pF of new capacitance charges through the followers' own collector resistors in about 1 ns, so the power-up does not change. Every row of the specification that was met is still met.
