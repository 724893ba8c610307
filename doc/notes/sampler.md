# Samplers and threshold DAC

## Sampler

The sampler's input pair (npn13G2, one emitter each) has its two emitters on their own 250 µA sinks, with R_E (627 Ω of rppd) between the emitters. The DAC draws its current from the same two emitter nodes (dacp and dacn). The pair's collectors (cp and cn) reach the 500 Ω loads through a cascode pair, and the loads give a differential gain of about 1.2 into the master latch, which takes the cascodes' collectors (ap and an) at collector level. The master, the slave and, in the even sampler, the retiming latch are two-level HBT CML latches with 1 mA tails and 260 Ω rppd loads, so the swing is 0.26 V single-ended.

At the decision point both input devices carry equal current, so their VBE are equal and the input difference equals the drop across R_E. Charge balance at the two emitter nodes then gives the threshold

    V_th = R_E (I_dacn − I_dacp) / 2

with no term from r_e or the devices' emitter resistance. The DAC steers 128 − code units to dacp and code units to dacn, so V_th = R_E I_unit (code − 64), and one step is R_E I_unit (627 Ω × 2.5 µA at typical).

Every tail and sink is an npn13G2 with 50 mV of rppd degeneration, mirrored at equal emitter density from a one-emitter reference that sinks ibias. A beta helper follower drives the bias line, because 3.5 mA of tail current would otherwise take about 15% of ibias as base current. The helper puts the ibias pin at two VBE, which is 1.71 V at slow_cold against the vcc − 0.6 V (1.775 V) ceiling of the interface. Its rhigh pull-down (97 kΩ by the kit's model) draws about 8.4 µA at typical and keeps it on. Both the reference and the helper have their bases on a high impedance, so each has an rppd resistor in its collector that holds it under 1.4 V collector to emitter: 8.2 kΩ from ibias for the reference and 47 kΩ from vcc for the helper (see the note on the HBTs' collector-emitter voltage).

The cascodes (xqcp and xqcn, one emitter each) hold the input pair's collector-emitter voltage between 0.7 and 0.95 V at every corner. A cascode and its input device carry the same current at the same density, so their VBE cancel, and the input device's VCE is the cascode base line cb less the input common mode. cb comes from an rppd divider (3.4 kΩ over 45 kΩ, 51 µA) that puts it 0.18 V below vcc, a fixed fraction of vcc, and a 0.15 pF MIM to vcc makes it follow supply ripple as the loads do. The drop of 0.18 V is about the loads' own drop at 0.41 mA, so the collector-base junctions of both devices of each stack sit within ±0.06 V of zero in the operating point. On data the swing stays on ap and an, which a cascode keeps off the input devices' collectors. cb is fed from 3.2 kΩ, so the cascodes count as devices whose base is fed from a high impedance and must stay under 1.4 V, and they sit under 1.0 V. The two dividers add about 0.1 mA to each sub-receiver's samplers.

| subcircuit | ports | clocking |
|---|---|---|
| sampler_ms | inp inn clkp clkn dacp dacn outp outn vcc gnd ibias bl | master transparent while clkp − clkn is low, slave while it is high |
| sampler | inp inn clkp clkn dacp dacn outp outn vcc gnd ibias | sampler_ms plus a retiming latch transparent while clkp − clkn is low |

The master's collectors are `mp` and `mn` in both subcircuits. The slave's collectors are the outputs of `sampler_ms`, which appear as `slp` and `sln` inside `sampler`, and the retiming latch's collectors are the outputs of `sampler`. The outputs reach outp and outn through an estimated 80 µm route (8 fF).

## Threshold DAC

The DAC is 128 copies of one unit cell: an npn13G2 sink of 2.5 µA with 10 kΩ of rppd degeneration and a pair of small sg13_lv_nmos switches. The binary bits drive cells of 1, 2, 4 and 8 units and the seven thermometer lines drive cells of 16 units. One more unit is tied to outp, so code 64 is zero threshold. The reference is 20 units that sink the 50 µA of iref, with its own beta helper. The helper's rhigh pull-down is 97 kΩ by the kit's model and draws about 7.3 µA at typical. A 7.5 kΩ rppd in the reference's collector and an 85 kΩ rppd in the helper's hold both under 1.4 V collector to emitter. Static CMOS gates on vdd decode code6 to code4 into the thermometer lines.

## Results

These are schematic figures, from runs on the circuits with the cascoded input pair unless a row says before, which means the same bench on the input pair as first built (collectors straight on the loads).

### Input pair's collector-emitter voltage

As first built, the input pair's VCE was two VBE above a constant, so it was highest cold, and at slow_cold and fast_cold it passed the model card's vce_max of 1.6 V (design review D2). `python3 benches/hbt_vce.py --corner NAME --rundir DIR --show 400` reads it from the lane's block solves. These solves leave the DAC pins open, so the pair carries its 250 µA sinks only and not the DAC's 160 µA a side. The even and the odd sampler agree within 1 mV.

| corner | xqinp, xqinn before (V) | xqinp, xqinn (V) | cascodes xqcp, xqcn (V) |
|---|---|---|---|
| typical | 1.683, 1.710 | 0.819, 0.832 | 0.868, 0.879 |
| slow_hot | 1.541, 1.556 | 0.771, 0.780 | 0.773, 0.778 |
| slow_cold | 1.816, 1.863 | 0.912, 0.932 | 0.911, 0.929 |
| fast_hot | 1.479, 1.490 | 0.694, 0.701 | 0.788, 0.792 |
| fast_cold | 1.766, 1.813 | 0.835, 0.857 | 0.936, 0.955 |

`python3 benches/frontend.py op --corner NAME --rundir DIR` solves one sub-receiver's front end with its offset loop closed and both DACs at code 64, so the pair carries 0.41 mA. It counts the conducting devices over the model card's limits. Before the cascode it counted the four input devices at typical, slow_cold and fast_cold, and it now counts none at any corner. The junction figures are magnitudes, and in every stack both junctions are within 0.06 V of zero.

| corner | xqinp, xqinn before (V) | devices over the limits, before | xqinp, xqinn (V) | cascodes (V) | largest VBC magnitude (V) | devices over the limits |
|---|---|---|---|---|---|---|
| typical | 1.634, 1.635 | 4 | 0.828, 0.829 | 0.810, 0.811 | 0.028 | 0 |
| slow_hot | 1.484, 1.485 | 0 | 0.775, 0.776 | 0.713, 0.713 | 0.052 | 0 |
| slow_cold | 1.768, 1.770 | 4 | 0.923, 0.924 | 0.849, 0.850 | 0.053 | 0 |
| fast_hot | 1.433, 1.434 | 0 | 0.701, 0.702 | 0.735, 0.736 | 0.039 | 0 |
| fast_cold | 1.729, 1.731 | 4 | 0.849, 0.850 | 0.884, 0.885 | 0.035 | 0 |

On data a long run holds the full limited swing, so the stacks were also solved with PA2's limited output held at the sampler input as a DC level. PA2 limits at 174 mVppd (fast_hot) to 278 mVppd (slow_cold), taken from a DC sweep of PA2 alone to ±0.4 V at its input. The odd sampler ran with its DAC at code 64 and the input common mode of the lane's block solve. The forward junction figures are signed.

| corner | PA2's limited swing (mVppd) | input device VCE, largest (V) | input device VBC, most forward (V) | cascode VCE, largest (V) | cascode VBC, most forward (V) |
|---|---|---|---|---|---|
| typical | 228 | 0.881 | +0.082 | 0.867 | +0.092 |
| slow_hot | 240 | 0.830 | +0.068 | 0.769 | +0.114 |
| slow_cold | 278 | 0.990 | +0.064 | 0.922 | +0.136 |
| fast_hot | 174 | 0.740 | +0.097 | 0.775 | +0.048 |
| fast_cold | 210 | 0.898 | +0.099 | 0.941 | +0.061 |

With 1.5 times these swings the largest VCE is 1.025 V and the most forward VBC +0.178 V (both slow_cold). The eye bench at slow_hot (below) reads every device over its whole run: the input devices reach 0.850 V and the cascodes 0.818 V, with junction magnitudes of at most 0.117 V and 0.181 V.

### Capture

The capture figures come from `benches/unit/sampler_tb.sp`, run in a folder that holds the corner header as header.sp (`benches/corner_header.sh NAME`) and circuits/sampler.sp and circuits/threshold_dac.sp joined as circuits.sp, with `benches/spice_run.sh DIR DIR/sampler_tb.sp`. An even sampler and an odd sampler (sampler_ms with the clock swapped), each with its DAC at code 64, take 40 bits of PRBS7 at 16 Gb/s and 300 mVppd through the post-amplifier followers. The 8 GHz clock has 20 ps edges from a 50 Ω source through clock-buffer followers, with 0.25 V of swing on each side. Clock to output runs from the falling clock crossing to the output crossing. The aperture is an estimate, 4.4 V_T divided by the clock's differential slew at its crossing, and is not a simulated window. The deck shunts every node with 1 GΩ so that its operating point converges (see Design failures).

| corner | bits checked | errors | smallest output at mid-bit (V) | clock to output, even and odd (ps) | aperture estimate (ps) |
|---|---|---|---|---|---|
| slow_hot | 36 | 0 | 0.281 | 10.30, 10.36 | 6.84 |
| slow_hot, before | 36 | 0 | 0.281 | 10.30, 10.36 | 6.84 |
| fast_cold | 36 | 0 | 0.255 | 6.64, 6.64 | 4.09 |
| fast_cold, before | 36 | 0 | 0.254 | 6.64, 6.64 | 4.09 |

The master's regeneration is unchanged, because the cascodes leave the master's input nodes, their levels and their loads as they were.

### Threshold DAC

The DAC figures come from `python3 benches/dac.py --corner NAME --rundir DIR`, which also writes every code's threshold and step to dac_steps.log in the run folder. The input is driven through a copy of the post-amplifier's output followers from vcc − 0.15 V, the clock is held low so the master is transparent, and the outputs drive a voter input pair. The step mean and DNL are taken from dac_steps.log. The fast_hot row comes from a copy of the bench whose static sweeps start every npn13G2 off, because the bench as it stands does not solve the code-127 operating point there (see Design failures). That copy gives the first-built pair's fast_hot figures to every digit of the bench as it stands.

| corner | step mean (mV) | step min to max (mV) | worst DNL (LSB) | reach below 0 (mV) | reach above 0 (mV) | threshold at code 64 (mV) |
|---|---|---|---|---|---|---|
| typical | 1.604 | 1.542 to 1.610 | −0.038 | 102.4 | 101.2 | 0.12 |
| slow_hot | 1.766 | 1.722 to 1.808 | −0.025 | 112.9 | 111.4 | 0.09 |
| slow_cold | 1.730 | 1.663 to 1.754 | −0.038 | 110.5 | 109.3 | 0.13 |
| fast_hot | 1.485 | 1.434 to 1.494 | −0.035 | 94.9 | 93.7 | 0.10 |
| fast_cold | 1.458 | 1.376 to 1.467 | −0.057 | 93.1 | 92.1 | 0.16 |

Before the cascode the bench gave reaches of 102.5 and 101.3 mV at typical, 113.0 and 111.5 at slow_hot, 110.6 and 109.4 at slow_cold, 94.9 and 93.8 at fast_hot and 93.1 and 92.2 at fast_cold, with largest steps of 1.613, 1.807, 1.756, 1.497 and 1.470 mV. The threshold is R_E times the DAC's differential current, so the cascode moves no figure by more than 0.12 mV. Every corner is monotonic. The smallest step is always the first one (code 0 to 1), where no unit is steered to dacn.

### Front-end eye and trim

`python3 benches/frontend.py eye --corner slow_hot --rundir DIR` runs one sub-receiver's front end with both samplers on 254 bits of PRBS7 at 100 µApp. The eye at the sampler input is 204.4 mVppd and 0.8845 UI, against 203.1 mVppd and 0.8853 UI before, and no conducting device leaves the model card's limits. Before, the bench counted the four input devices, which reached 1.651 V on data at slow_hot.

`python3 benches/trim.py --corner typical --rundir DIR` gives the even sampler's fixed mismatch sample 64 errors in 129 bits at code 64 and none at the code found (33, an offset of 48.8 mV), with the code's sign agreeing with the model (sign_agrees = 1). Before, the code found was 34 (47.2 mV), again with 64 errors untrimmed and none trimmed.

## Input offset

The offset bench (benches/offset.sp, bench offset) measures the even sampler's input-referred offset with its DAC, one mismatch sample an ngspice run. The rows offset_untrimmed and offset_trimmed take its figures over 20 fixed-seed samples at typical, and `signoff sim signoff/mazvote.toml offset --samples 20 -j 2` runs it as signoff does. The input comes through a copy of the post-amplifier's output followers from a 50 Ω source, the 8 GHz clock comes from a 50 Ω source with 20 ps edges through the clock buffer, and a voter input pair loads the outputs. The bench's own transistors draw no mismatch, so only the cells' devices move the threshold.

Each step of the search is one transient: it holds one input level and one code, starts from its operating point with the clock running, and reads four decisions. The source steps 10 mV above the level and back, then 10 mV below and back, so near the threshold the second decision takes the level after a one and the fourth after a zero. A bisection of each edge gives the level at which the decision after a one turns and the level at which the decision after a zero turns. The threshold is their mean, which is where a level held among random decisions gives half ones, and the bench reads it at the sampler's pins from the operating point at that level.

The trim search runs at zero input: a binary search over the code, then a walk to the neighbouring codes that stops where the threshold changes sign and keeps the code whose threshold lies nearer zero. The bench prints untrimmed_mv (the signed threshold at code 64), trimmed_mv (the magnitude of the threshold at the kept code), trim_code, hysteresis_mv (the distance between the two edges at code 64) and trials (the transients of the search).

The figures below come from `signoff sim signoff/mazvote.toml offset --samples 20 -j 2`, with the input pair as first built in brackets.

| typical, 20 samples | mean | sigma | least | greatest |
|---|---|---|---|---|
| threshold at code 64 (mV) | 0.58 (0.05) | 9.19 (9.70) | −16.84 (−18.54) | 13.53 (17.12) |
| residual after trim (mV) | 0.41 (0.40) | 0.26 (0.29) | 0.06 (0.06) | 0.91 (1.03) |
| trim code | 63.7 (64.1) | 5.9 (6.0) | 55 (53) | 76 (75) |
| hysteresis at code 64 (mV) | 3.53 (3.49) | 0.29 (0.25) | 2.93 (2.93) | 3.91 (3.91) |

Without mismatch (`--samples 0`, typical) the threshold at code 64 is −0.189 mV, the trim keeps code 64 with 0.121 mV, and the hysteresis is 3.32 mV, in 52 transients and 70 CPU s. A mismatch sample takes 46 to 49 transients. Sixteen of the 20 took 61 to 76 CPU s, and four whose operating points need true gmin stepping took 334 to 348 s.

A copy of the bench with a 10 mV source in series with one sampler input checks the measurement, on the input pair as first built. The threshold, read on the followers' side of that source, moved by 10.0 mV the right way in every case, and the trim still ended within half a step:

| sample | threshold at code 64, as built / +10 mV on inp / +10 mV on inn (mV) | trim code, same order | residual after trim, same order (mV) |
|---|---|---|---|
| no mismatch | −0.095 / −10.101 / +9.911 | 64 / 70 / 58 | 0.091 / 0.486 / 0.365 |
| 1 | 1.868 / −8.138 / 11.874 | 61 / 69 / 55 | 0.681 / 0.543 / 0.226 |
| 2 | 7.638 / −2.344 / 17.644 | 58 / 66 / 52 | 0.349 / 0.694 / 0.152 |
| 3 | 2.246 / −7.736 / 12.252 | 63 / 69 / 57 | 0.107 / 0.195 / 0.136 |

**Hysteresis.** The master's 62.5 ps track phase does not clear the last decision: about 1.5 mV of it is left at the master's output when the next sample is taken. On the input pair as first built and without mismatch, the edges lie at −1.78 mV and +1.59 mV at the source, so a level between them repeats whatever came before. The width depends a little on the steps around the level, because a step leaves its own memory at the input stage, but its middle moves by less than 0.05 mV:

| steps around the level (mV) | edge after a one, at the source (mV) | edge after a zero, at the source (mV) | threshold at the pins (mV) |
|---|---|---|---|
| ±5 | −1.88 | +1.73 | −0.071 |
| ±10 | −1.78 | +1.59 | −0.095 |
| ±20 | −1.54 | +1.29 | −0.118 |

The band is about twice the DAC step. A calibration that counts ones at a DC input would see it as a dead zone, and would find the middle only with noise at the sampler input or with steps like the bench's.

**Mismatch model.** The kit draws one emitter-area factor with 10% sigma for each npn13G2 instance, whatever its Nx, and the copies of an instance with m share that draw. The latch tails and the DAC's 16-unit segments therefore match no better in these samples than a single emitter does, and the untrimmed spread is pessimistic for them.

## Design failures

**MOS unit sinks.** An sg13_lv_nmos sink (W = 2 µm, L = 4 µm) changed its current by 15% between 0.3 V and 1.0 V of drain voltage, which is the range of the emitter nodes over the corners. That alone would move the step by up to 8% between corners. The sinks were changed to degenerated npn13G2 devices, which hold their current within 0.3% from 0.2 V to 1.1 V.

**Static sweeps of every code.** A DC sweep per code took about 3 s and the operating point failed outright at code 48. The held latches sit at their metastable point in a balanced DC solution, and a code change that switches many cells sends ngspice into gmin stepping. The bench now runs static sweeps for codes 0 and 127 only and takes all 128 codes from one transient.

**Ringing of a metastable latch.** In the first transient the held slave latch started metastable, and trapezoidal steps of 0.2 ns made it ring with growing amplitude until it flipped, which moved the master's output by 4 mV partway through a ramp. The bench now sets the held latches into a stable state with .nodeset and integrates with gear.

**Operating point at fast_hot.** The fast_hot operating point failed in gmin and source stepping unless the bias lines, the reference pins and the input nodes were given a .nodeset. The bench now derives these guesses from VBE at the corner's temperature.

**Time step too small.** With code and input edges of 0.1 ns to 0.5 ns, the slow_hot run stopped with "timestep too small" at a code change. Edges of 2 ns, first-order gear and a 1 GΩ shunt on every node let all five corners finish. The bench's own followers and loads run without self-heating for the same reason.

**Ramp readings.** Reading the threshold from an input ramp left a lag of up to 0.3 mV and step noise of ±0.1 mV at slow_hot. The input now steps through three settled levels, 2.5 mV apart, around each code's predicted threshold, and a line through them gives the crossing.

**First decision as the threshold.** The offset bench first took a run's first decision, which has no decision before it, as memoryless. The slave latch starts at its balanced operating point, however, and in a mismatch sample it drifts toward its own offset before the first clock edge, so the first decision carried part of the hysteresis: over the 20 samples its threshold differed from the mean of the two edges by up to 2.2 mV. The bench now steps the input around the level to set each decision's history.

**Large steps around the level.** With steps of 200 mV to set the history, a decision at zero input after a one came out zero: the large step left more memory at the input stage than the last decision did. Steps of 10 mV set the history without that.

**Operating point at some codes.** With guesses only for the analog nodes, codes 48 and 56 to 63 needed gmin stepping in some samples, and codes 48 and 56 failed outright in one with 1 GΩ shunts. The bench now also sets the decoder's binary and thermometer lines from the code, and every run of the 20 samples solves without gmin stepping.

**Time step too small at the first clock edge.** Runs within about 0.1 mV of a threshold stopped at the first clock edge in two of 20 samples with 1 GΩ shunts on every node, and still did with the bench's followers and loads without self-heating. Shunts of 100 MΩ let them pass.

**Input pair above vce_max.** As first built, the input pair's collectors sat on the loads, so its VCE was the loads' level less the emitters', which lie two VBE below PA2's load. It was therefore highest cold: 1.770 V at slow_cold in the closed-loop front end, 1.863 V in the lane's block solves, and 1.651 V on data in the slow_hot eye, all over the model card's vce_max of 1.6 V (design review D2). Because the collectors are the master's inputs, a MIM to ground there would have shunted the signal. The pair now has a cascode whose base line cb sits 0.18 V below vcc, which holds both devices of each stack between 0.7 and 1.0 V with their collector-base junctions near zero, in the operating point and with the full limited swing held on the input.

**Collector resistors on the input pair.** An rppd resistor between each collector and its load, with a 0.25 pF MIM across it, was sized first. Design runs of the odd sampler with its DAC at code 64 and PA2's limited swing held at its input as a DC level, as in the last table of the results, showed that a long run puts the whole current step on the resistor, so the off device's VCE falls and the on device's forward VBC rises with the same resistance:

| resistor at typical (kΩ) | largest VCE, slow_cold (V) | most forward VBC, slow_hot (V) | off device's base current, fast_cold (nA) |
|---|---|---|---|
| 1.16 | 1.598 | +0.093 | 4 |
| 1.26 | 1.570 | +0.155 | 18 |
| 1.36 | 1.542 | +0.217 | 29 |
| 1.47 | 1.513 | +0.278 | 40 |

No value kept 0.1 V from both limits, and at fast_cold avalanche current took most of the off device's base current, which is 148 nA in the operating point. The cascode replaced the resistors, because it keeps the data swing off the input devices' collectors.

**Capture bench's operating point.** With the cascodes, the operating point of benches/unit/sampler_tb.sp at slow_hot failed in gmin stepping, source stepping and the transient operating point, where the first-built pair had needed dynamic gmin stepping. Nodesets for cb and the cascodes' emitters did not help. The deck now shunts every node with 1 GΩ (rshunt), with which true gmin stepping finds the point at slow_hot and fast_cold, and the capture figures did not move.

**DAC bench's static sweep at fast_hot.** With the cascodes, `benches/dac.py` at fast_hot stops in its static sweep of code 127: gmin stepping, source stepping and the transient operating point fail, VBIC's temperature limiting function receives NaN, and ngspice names the bench's input follower. Code 0 solves. The same happens with collector resistors in place of the cascodes, and nodesets for cb, the cascodes' emitters, ap, an, mp and mn do not help, while the first-built pair needed dynamic gmin stepping there. With every npn13G2 started off, as the lane starts from 100 °C up, the same operating point converges by source stepping. The fast_hot DAC row comes from a copy of the bench with that start, and the bench as it stands still stops at fast_hot.
