# Samplers and threshold DAC

## Sampler

The sampler's input pair (npn13G2, one emitter each) has its two emitters on their own 250 µA sinks, with R_E (627 Ω of rppd) between the emitters. The DAC draws its current from the same two emitter nodes (dacp and dacn). A 500 Ω load gives a differential gain of about 1.2 into the master latch, which takes the pair's outputs at collector level. The master, the slave and, in the even sampler, the retiming latch are two-level HBT CML latches with 1 mA tails and 260 Ω rppd loads, so the swing is 0.26 V single-ended.

At the decision point both input devices carry equal current, so their VBE are equal and the input difference equals the drop across R_E. Charge balance at the two emitter nodes then gives the threshold

    V_th = R_E (I_dacn − I_dacp) / 2

with no term from r_e or the devices' emitter resistance. The DAC steers 128 − code units to dacp and code units to dacn, so V_th = R_E I_unit (code − 64), and one step is R_E I_unit (627 Ω × 2.5 µA at typical).

Every tail and sink is an npn13G2 with 50 mV of rppd degeneration, mirrored at equal emitter density from a one-emitter reference that sinks ibias. A beta helper follower drives the bias line, because 3.5 mA of tail current would otherwise take about 15% of ibias as base current. The helper puts the ibias pin at two VBE, which is 1.71 V at slow_cold against the vcc − 0.6 V (1.775 V) ceiling of the interface.

| subcircuit | ports | clocking |
|---|---|---|
| sampler_ms | inp inn clkp clkn dacp dacn outp outn vcc gnd ibias | master transparent while clkp − clkn is low, slave while it is high |
| sampler | same | sampler_ms plus a retiming latch transparent while clkp − clkn is low |

You reach the strike nodes as `slp` and `sln` (slave latch collectors) in both subcircuits and as `rtp` and `rtn` (retiming latch collectors) in `sampler`. The master's outputs are `mp` and `mn`. The outputs reach outp and outn through an estimated 80 µm route (8 Ω and 8 fF).

## Threshold DAC

The DAC is 128 copies of one unit cell: an npn13G2 sink of 2.5 µA with 10 kΩ of rppd degeneration and a pair of small sg13_lv_nmos switches. The binary bits drive cells of 1, 2, 4 and 8 units and the seven thermometer lines drive cells of 16 units. One more unit is tied to outp, so code 64 is zero threshold. The reference is 20 units that sink the 50 µA of iref, with its own beta helper. Static CMOS gates on vdd decode code6 to code4 into the thermometer lines.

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

## Design failures

**MOS unit sinks.** An sg13_lv_nmos sink (W = 2 µm, L = 4 µm) changed its current by 15% between 0.3 V and 1.0 V of drain voltage, which is the range of the emitter nodes over the corners. That alone would move the step by up to 8% between corners. The sinks were changed to degenerated npn13G2 devices, which hold their current within 0.3% from 0.2 V to 1.1 V.

**Static sweeps of every code.** A DC sweep per code took about 3 s and the operating point failed outright at code 48. The held latches sit at their metastable point in a balanced DC solution, and a code change that switches many cells sends ngspice into gmin stepping. The bench now runs static sweeps for codes 0 and 127 only and takes all 128 codes from one transient.

**Ringing of a metastable latch.** In the first transient the held slave latch started metastable, and trapezoidal steps of 0.2 ns made it ring with growing amplitude until it flipped, which moved the master's output by 4 mV partway through a ramp. The bench now sets the held latches into a stable state with .nodeset and integrates with gear.

**Operating point at fast_hot.** The fast_hot operating point failed in gmin and source stepping unless the bias lines, the reference pins and the input nodes were given a .nodeset. The bench now derives these guesses from VBE at the corner's temperature.

**Time step too small.** With code and input edges of 0.1 ns to 0.5 ns, the slow_hot run stopped with "timestep too small" at a code change. Edges of 2 ns, first-order gear and a 1 GΩ shunt on every node let all five corners finish. The bench's own followers and loads run without self-heating for the same reason.

**Ramp readings.** Reading the threshold from an input ramp left a lag of up to 0.3 mV and step noise of ±0.1 mV at slow_hot. The input now steps through three settled levels, 2.5 mV apart, around each code's predicted threshold, and a line through them gives the crossing.
