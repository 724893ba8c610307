# Input network

Each sub-receiver sees one sub-diode, one bond wire and one input pad. The sub-diode (`subdiode anode cathode`) is 67 fF of junction capacitance behind 15 Ω of series resistance, and the bond wire (`bondwire a b`) is a five-section RLC ladder of 0.5 nH with a skin-effect network in every section. Both are in the channel model and use ideal elements. The pad (`input_pad pad vcc gnd`) is product circuitry and uses the kit's ESD diodes and a `cparasitic` for the pad metal, because the kit's bondpad model is empty.

The photocurrent is a bench stimulus. You connect it from the sub-diode's cathode to its anode, so that it leaves the anode towards the bond wire. `mazlib.photocurrent.write_pwl` writes it as a subcircuit with pins `cathode anode`, which you include and instantiate once for each sub-diode.

## Running the check

```
python3 channel/loss.py --out doc/plots/channel_loss.png --rundir /tmp/work/channel/run
```

The script checks the wire's resistance against the skin-effect formula, measures the pad capacitance at every corner, sweeps the loss from photocurrent to TIA input current at the chosen corner (typical unless you give `--corner`), and compares the transient pulse response of the bond wire alone and of the whole network with an inverse FFT of their own ac responses. It exits non-zero when the wire's resistance is more than 5% off, when the pad is outside 100 fF ±10% at any corner, or when a pulse response differs from the FFT by more than 5% of its peak. The TIA input is taken as 60 Ω in parallel with 40 fF at the VBE of a three-emitter npn13G2 at 1 mA, an assumption that holds until the TIA's own input replaces it.

## Results

These are schematic figures from the run of `channel/loss.py`.

| corner | TIA input level (V) | pad capacitance (fF) | loss at 8 GHz (dB) | loss at 16 GHz (dB) |
|---|---|---|---|---|
| typical | 0.829 | 100.0 | 0.79 | 1.42 |
| slow_hot | 0.752 | 107.3 | 0.88 | 1.59 |
| slow_cold | 0.894 | 103.9 | 0.83 | 1.51 |
| fast_hot | 0.729 | 95.8 | 0.74 | 1.32 |
| fast_cold | 0.877 | 92.4 | 0.70 | 1.25 |

At typical the response peaks by 2.9 dB at 31 GHz and crosses -3 dB at 38 GHz. The wire resonates with the pad alone at 22.4 GHz and with the diode and pad in series at 35.4 GHz, and the loaded peak falls between the two. The wire's resistance is within 1.1% of the formula from 1 to 40 GHz. The pulse responses differ from the FFT by 0.14% (wire) and 0.03% (network) of their peaks.

## Problems met

A current source written as `pwl file="name"` is rejected by ngspice 45 with "parameter value out of range or the wrong type", because its PWL source reads no file. The stimulus is therefore written as an included subcircuit that holds the whole PWL list.

A sweep of `ac lin 2 f1 f2` returns a single point in ngspice 45. The script asks for three points and checks the first frequency before it uses the result.
