# Bias of the voter and the demultiplexer

## Reference device above the ibias limit

The first bias plan sank ibias straight into an npn13G2 reference and used an npn follower as its beta helper. That puts the ibias pin at two VBE plus the degeneration, about 1.9 V at slow_cold, above the vcc − 0.6 V (1.775 V) limit for the bias block's sg13_hv_pmos mirror. An sg13_hv_nmos follower as the helper does not help, because its body effect at a 1 V source brings the pin to about 2.0 V. This was found by hand from the device curves, before any block run.

The fix is an sg13_hv_nmos diode as the reference device (0.85 V to 1.0 V on ibias over the corners), copied 1:1 into an sg13_hv_pmos mirror on vcc that feeds 200 µA into the HBT reference and its npn beta helper. The beta helper is needed because at slow_hot (β near 220) the tails draw 20 µA to 30 µA of base current, which is half of the 50 µA branch. At slow_cold the hv PMOS source sits at 0.53 V VSD.

The HBT reference's collector is fed by the PMOS source, and the helper's base sits on it, so both count as bases fed from a high impedance. As first built they ran at 1.74 V (reference, slow_cold) and 1.82 V (helper, fast_hot), and at typical avalanche had already taken half of the reference's base current. A 2.5 kΩ rppd between nref and the reference's collector holds the reference at 1.24 V at most. The demultiplexer's helper has a 6.5 kΩ rppd in its collector (1.27 V at most). The voter's helper has a diode-connected npn13G2 instead (1.14 V at most), because every tail that a select pulls off draws another 0.25 mA through it and a resistor would saturate it. The voter's tails have since been steered to their pairs or to dummy loads rather than pulled off, so its helper draws the same current at every select code and takes a 6.8 kΩ resistor with a MIM capacitor (voter note). nref and the rail stay where they were, so the PMOS source keeps its headroom.

## Voter swing lost in the buffer's emitter resistance

The first voter used a one-emitter pair in its limiting buffer. In a two-against-one vote the summing loads give only 0.13 V differential, and at 1.5 mA the pair's emitter resistance (28.5 Ω) took enough of it that the output reached 226 mV instead of 250 mV at typical. Two emitters per buffer transistor halve that resistance and restore 248 mV.

## Voter tail collector-emitter voltage

The voter's input pairs take CML-C inputs, so their common emitter sits near vcc − VBE, up to 1.85 V at fast_hot. The switched tails are fed through 4 kΩ from the rail, so they count as bases fed from a high impedance and must stay under 1.4 V collector to emitter. A 400 Ω rppd in series with each tail collector first kept them at 1.38 V at fast_hot. It is now 500 Ω, which gives 1.29 V and leaves 0.81 V at slow_cold. The buffer's tail xqtbuf sits on the rail as well and ran at 1.76 V at fast_hot with its base current reversed. A 360 Ω rppd between ebuf and its collector brings it to 1.25 V. The 4 kΩ base resistors and 500 Ω collector resistors of the tails have since given way to the steering switches, whose 300 Ω hold each tail at 1.05 V at fast_hot (voter note).

## Voter swing under the real demultiplexer load

With the 8 to 4 Gb/s demux2 as its load instead of two bare pairs, the voter's smallest swing at a bit centre fell to 197 mV at fast_hot, where rppd is lowest. The buffer loads were raised from 167 Ω to 180 Ω (0.27 V nominal), which gives 213 mV at fast_hot and 252 mV at typical.
