* Input pad

.subckt input_pad pad vcc gnd

* Pad metal
* The kit's bondpad model is empty, so the pad's own capacitance is this
* cparasitic. It tops the ESD diodes up to 100 fF at typical.
xcpad pad gnd cparasitic c=54f ; pad metal and routing, the rest of the 100 fF at typical

* ESD diodes
* The 4 kV pair alone would load the pad with about 90 fF, so the 2 kV pair is used.
xesd_vcc vcc pad gnd diodevdd_2kv ; pad to vcc, 20 fF at 1.7 V reverse
xesd_gnd vcc pad gnd diodevss_2kv ; gnd to pad, 26 fF at 0.83 V reverse

.ends input_pad
