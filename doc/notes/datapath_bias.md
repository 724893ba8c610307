# Bias of the voter and the demultiplexer

## Reference device above the ibias limit

The first bias plan sank ibias straight into an npn13G2 reference and used an npn follower as its beta helper. That puts the ibias pin at two VBE plus the degeneration, about 1.9 V at slow_cold, above the vcc − 0.6 V (1.775 V) limit for the bias block's sg13_hv_pmos mirror. An sg13_hv_nmos follower as the helper does not help, because its body effect at a 1 V source brings the pin to about 2.0 V. This was found by hand from the device curves, before any block run.

The fix is an sg13_hv_nmos diode as the reference device (0.85 V to 1.0 V on ibias over the corners), copied 1:1 into an sg13_hv_pmos mirror on vcc that feeds 200 µA into the HBT reference and its npn beta helper. The beta helper is needed because at slow_hot (β near 220) the tails draw 20 µA to 30 µA of base current, which is half of the 50 µA branch. At slow_cold the hv PMOS source sits at 0.53 V VSD.

## Voter swing lost in the buffer's emitter resistance

The first voter used a one-emitter pair in its limiting buffer. In a two-against-one vote the summing loads give only 0.13 V differential, and at 1.5 mA the pair's emitter resistance (28.5 Ω) took enough of it that the output reached 226 mV instead of 250 mV at typical. Two emitters per buffer transistor halve that resistance and restore 248 mV.

## Voter tail collector-emitter voltage

The voter's input pairs take CML-C inputs, so their common emitter sits near vcc − VBE, up to 1.85 V at fast_hot. The switched tails are fed through 4 kΩ from the rail, so they count as bases fed from a high impedance and must stay under 1.4 V collector to emitter. A 400 Ω rppd in series with each tail collector keeps them at 1.36 V at fast_hot.

## Voter swing under the real demultiplexer load

With the 8 to 4 Gb/s demux2 as its load instead of two bare pairs, the voter's smallest swing at a bit centre fell to 197 mV at fast_hot, where rppd is lowest. The buffer loads were raised from 167 Ω to 180 Ω (0.27 V nominal), which gives 213 mV at fast_hot and 252 mV at typical.
