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

The op mode now reads the VCE of the output tails (xqt5 and xqt6 of both post-amplifiers) at the post-amplifiers' output nets. Their collectors are subcircuit ports, so the old expressions named no node, and afe_op_devices.log repeated the previous tail's value for them. The smallest tail VCE was not affected.

Each deck is started as the lane is started. Every block is solved alone in its context, the front end is solved with its offset loop closed, and every node gets its starting value from these solves (afe_start.sp in the run folder). The HBTs and the operating-point method follow the lane's rule for the corner temperature:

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

The eye run costs 4 to 6 CPU minutes a corner instead of 1 to 2.5, because the two DACs add 176 sg13_lv devices to the transient. The op, noise and ac runs take 4 to 9 CPU s each, starting solves included.

### Failure without starting values

With the real DACs and no starting values, no operating-point method in ngspice converged at slow_hot, typical or slow_cold, and each run gave up after about 100 CPU s. Starting every HBT off made slow_hot converge but not typical or slow_cold. Smaller decks located the failure in the closed front end. Both samplers with both DACs and fixed inputs converge at typical and slow_cold, and at typical the whole front end converges with one real DAC and one pair of ideal sinks. With both DACs at typical, ngspice's junction starting guess drives every node to NaN (VBIC's temperature limiting function reports NaN, as at the hot corners). With every HBT off instead, the Newton iteration swings the offset loop's bias pin between 0.49 V and 52.5 V (the 50 uA branch into its 1 Mohm shunt while the loop's NMOS reference is off), and the loop's integrator with it. From the solves' starting values the plain iteration converges at every corner, and gmin stepping is never needed at the hot corners.
