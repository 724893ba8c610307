# Front-end design notes

These notes record the failures met while the TIA, the post-amplifiers and the offset loop were designed, with their causes and fixes. All figures are schematic figures from benches/frontend.py.

## TIA peaking without a cascode

The first TIA took out directly at the input device's collector, with the device's own Cbc as the only feedback capacitance. It peaked by 2 dB at typical and left the input device at 2 VBE collector to emitter. A cascode (npn13G2, two emitters, base at two diode drops) now hides the input device's collector and substrate capacitance and holds its VCE near one VBE. The cascode removes the Cbc that damped the loop, so a 6 fF cap_cmim is placed across the rsil feedback resistor. A larger capacitor flattens fast_cold but costs about 1 GHz at slow_hot for every 2 fF.

## Post-amplifier gain and swing

Single-emitter pairs at 0.5 mA lost a third of their transconductance to the 28 ohm emitter resistance, so the Cherry-Hooper pairs use two emitters. With the 100 ohm loads that PA1 needs for PA2's tail headroom, PA2 limited at 146 mVppd in the slow_hot eye. PA2 therefore takes its own parameters (rload=150, rfeed=600, rtail1=159, rtail2=52): a 0.6 mA input pair and a 1.4 mA transimpedance pair keep the output common mode at vcc minus 0.15 V and give about 420 mVppd of limited swing. The gain of each stage falls with temperature because it goes as the square of the transconductance, so fast_hot has the lowest small-signal gain.

## Offset loop output device

The correction transistor was first drawn 4 um wide, which needed more gate drive than the integrator could give, and the loop railed with 30 mV left at the sampler. It is now 20 um wide in two fingers with 10 kohm of rppd degeneration, and the integrator output sits 0.3 V or more above the pair's tail at every corner.

## Operating point with the samplers

You will find that the operating point of the front end with both samplers does not converge when the sampler clock is held with clkp low, because the transparent master latches and the offset loop's integrator fight Newton's method. The bench therefore holds clkp high, and the eye run starts its clock in that state. Separately, both samplers together with two threshold_dac instances do not converge at slow_hot, even with the front end replaced by fixed voltages. The bench draws the DAC's code-64 current (64 units of 2.5 uA on each emitter) from ideal sinks until that is fixed.
