# Samplers and threshold DAC

## Sampler

The sampler's input pair (npn13G2, one emitter each) has its two emitters on their own 250 µA sinks, with R_E (627 Ω of rppd) between the emitters. The DAC draws its current from the same two emitter nodes (dacp and dacn). A 500 Ω load gives a differential gain of about 1.2 into the master latch, which takes the pair's outputs at collector level. The master, the slave and, in the even sampler, the retiming latch are two-level HBT CML latches with 1 mA tails and 260 Ω rppd loads, so the swing is 0.26 V single-ended.

At the decision point both input devices carry equal current, so their VBE are equal and the input difference equals the drop across R_E. Charge balance at the two emitter nodes then gives the threshold

    V_th = R_E (I_dacn − I_dacp) / 2

with no term from r_e or the devices' emitter resistance. The DAC steers 128 − code units to dacp and code units to dacn, so V_th = R_E I_unit (code − 64), and one step is R_E I_unit (627 Ω × 2.5 µA at typical).

Every tail and sink is an npn13G2 with 50 mV of rppd degeneration, mirrored at equal emitter density from a one-emitter reference that sinks ibias. A beta helper follower drives the bias line, because 3.5 mA of tail current would otherwise take about 15% of ibias as base current. The helper puts the ibias pin at two VBE, which is 1.71 V at slow_cold against the vcc − 0.6 V (1.775 V) ceiling of the interface. Its rhigh pull-down (97 kΩ by the kit's model) draws about 8.4 µA at typical and keeps it on. Both the reference and the helper have their bases on a high impedance, so each has an rppd resistor in its collector that holds it under 1.4 V collector to emitter: 8.2 kΩ from ibias for the reference and 47 kΩ from vcc for the helper (see the note on the HBTs' collector-emitter voltage).

| subcircuit | ports | clocking |
|---|---|---|
| sampler_ms | inp inn clkp clkn dacp dacn outp outn vcc gnd ibias | master transparent while clkp − clkn is low, slave while it is high |
| sampler | same | sampler_ms plus a retiming latch transparent while clkp − clkn is low |

You reach the strike nodes as `slp` and `sln` (slave latch collectors) in both subcircuits and as `rtp` and `rtn` (retiming latch collectors) in `sampler`. The master's outputs are `mp` and `mn`. The outputs reach outp and outn through an estimated 80 µm route (8 Ω and 8 fF).

## Threshold DAC

The DAC is 128 copies of one unit cell: an npn13G2 sink of 2.5 µA with 10 kΩ of rppd degeneration and a pair of small sg13_lv_nmos switches. The binary bits drive cells of 1, 2, 4 and 8 units and the seven thermometer lines drive cells of 16 units. One more unit is tied to outp, so code 64 is zero threshold. The reference is 20 units that sink the 50 µA of iref, with its own beta helper. The helper's rhigh pull-down is 97 kΩ by the kit's model and draws about 7.3 µA at typical. A 7.5 kΩ rppd in the reference's collector and an 85 kΩ rppd in the helper's hold both under 1.4 V collector to emitter. Static CMOS gates on vdd decode code6 to code4 into the thermometer lines.

## Results

These are schematic figures. The DAC figures come from `python3 benches/dac.py --corner NAME --rundir DIR`, which also writes every code's threshold and step to dac_steps.log in the run folder. The input is driven through a copy of the post-amplifier's output followers from vcc − 0.15 V, the clock is held low so the master is transparent, and the outputs drive a voter input pair.

| corner | step mean (mV) | step min to max (mV) | worst DNL (LSB) | reach below 0 (mV) | reach above 0 (mV) | threshold at code 64 (mV) |
|---|---|---|---|---|---|---|
| typical | 1.603 | 1.533 to 1.615 | −0.043 | 102.4 | 101.2 | 0.14 |
| slow_hot | 1.767 | 1.719 to 1.809 | −0.027 | 113.0 | 111.5 | 0.10 |
| slow_cold | 1.729 | 1.655 to 1.737 | −0.043 | 110.4 | 109.2 | 0.15 |
| fast_hot | 1.490 | 1.431 to 1.500 | −0.040 | 95.2 | 94.1 | 0.12 |
| fast_cold | 1.458 | 1.364 to 1.468 | −0.064 | 93.0 | 92.1 | 0.19 |

Every corner is monotonic. The smallest step is always the first one (code 0 to 1), where no unit is steered to dacn.

The capture figures come from `benches/unit/sampler_tb.sp`, run in a folder that holds the corner header as header.sp and the two circuit files joined as circuits.sp. An even sampler and an odd sampler (sampler_ms with the clock swapped), each with its DAC at code 64, take 40 bits of PRBS7 at 16 Gb/s and 300 mVppd through the post-amplifier followers. The 8 GHz clock has 20 ps edges from a 50 Ω source through clock-buffer followers, with 0.25 V of swing on each side. Clock to output runs from the falling clock crossing to the output crossing. The aperture is an estimate, 4.4 V_T divided by the clock's differential slew at its crossing, and is not a simulated window.

| corner | bits checked | errors | output swing at mid-bit (V) | clock to output (ps) | aperture estimate (ps) |
|---|---|---|---|---|---|
| typical | 36 | 0 | 0.263 | 8.6 | 5.2 |
| fast_hot | 36 | 0 | 0.240 | 8.0 | 6.8 |
| slow_cold | 36 | 0 | 0.280 | 9.3 | 4.0 |

## Input offset

The offset bench (benches/offset.sp, bench offset) measures the even sampler's input-referred offset with its DAC, one mismatch sample an ngspice run. The rows offset_untrimmed and offset_trimmed take its figures over 20 fixed-seed samples at typical, and `signoff sim signoff/mazvote.toml offset --samples 20 -j 2` runs it as signoff does. The input comes through a copy of the post-amplifier's output followers from a 50 Ω source, the 8 GHz clock comes from a 50 Ω source with 20 ps edges through the clock buffer, and a voter input pair loads the outputs. The bench's own transistors draw no mismatch, so only the cells' devices move the threshold.

Each step of the search is one transient: it holds one input level and one code, starts from its operating point with the clock running, and reads four decisions. The source steps 10 mV above the level and back, then 10 mV below and back, so near the threshold the second decision takes the level after a one and the fourth after a zero. A bisection of each edge gives the level at which the decision after a one turns and the level at which the decision after a zero turns. The threshold is their mean, which is where a level held among random decisions gives half ones, and the bench reads it at the sampler's pins from the operating point at that level.

The trim search runs at zero input: a binary search over the code, then a walk to the neighbouring codes that stops where the threshold changes sign and keeps the code whose threshold lies nearer zero. The bench prints untrimmed_mv (the signed threshold at code 64), trimmed_mv (the magnitude of the threshold at the kept code), trim_code, hysteresis_mv (the distance between the two edges at code 64) and trials (the transients of the search).

| typical, 20 samples | mean | sigma | least | greatest |
|---|---|---|---|---|
| threshold at code 64 (mV) | 2.61 | 8.73 | −8.51 | 28.54 |
| residual after trim (mV) | 0.47 | 0.29 | 0.11 | 1.00 |
| trim code | 62.3 | 5.6 | 46 | 69 |
| hysteresis at code 64 (mV) | 3.52 | 0.54 | 2.69 | 4.93 |

Without mismatch the threshold at code 64 is −0.095 mV, the trim keeps code 64 with 0.091 mV, and the hysteresis is 3.37 mV. A sample takes 58 to 64 transients and under a CPU minute and a half: 38 to 61 CPU s without mismatch, measured with time as the shared machine's load changed, and 50 to 84 s of ngspice's elapsed time across the 20 samples.

A copy of the bench with a 10 mV source in series with one sampler input checks the measurement. The threshold, read on the followers' side of that source, moved by 10.0 mV the right way in every case, and the trim still ended within half a step:

| sample | threshold at code 64, as built / +10 mV on inp / +10 mV on inn (mV) | trim code, same order | residual after trim, same order (mV) |
|---|---|---|---|
| no mismatch | −0.095 / −10.101 / +9.911 | 64 / 70 / 58 | 0.091 / 0.486 / 0.365 |
| 1 | 1.868 / −8.138 / 11.874 | 61 / 69 / 55 | 0.681 / 0.543 / 0.226 |
| 2 | 7.638 / −2.344 / 17.644 | 58 / 66 / 52 | 0.349 / 0.694 / 0.152 |
| 3 | 2.246 / −7.736 / 12.252 | 63 / 69 / 57 | 0.107 / 0.195 / 0.136 |

**Hysteresis.** The master's 62.5 ps track phase does not clear the last decision: about 1.5 mV of it is left at the master's output when the next sample is taken. Without mismatch the edges lie at −1.78 mV and +1.59 mV at the source, so a level between them repeats whatever came before. The width depends a little on the steps around the level, because a step leaves its own memory at the input stage, but its middle moves by less than 0.05 mV:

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
