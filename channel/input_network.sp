* Input network model

* Sub-diode
* One third of a 200 fF photodiode. The whole diode is taken to have 5 ohm of
* contact and undepleted-layer resistance, which scales with the inverse of
* the area, so a sub-diode gets 15 ohm.
* The bench's photocurrent source sits across the pins, so the rs*cj pole
* (160 GHz) is left out of the stimulus. That costs under 0.1 dB at 16 GHz.
.subckt subdiode anode cathode
rs anode junction 15
cj junction cathode 67f
.ends subdiode

* Bond wire segment
* One fifth of a 0.5 mm gold wire of 25 um diameter (24.9 mohm at DC). The
* five R-L pairs are the skin effect. They are fitted within 1.2% from 1 to
* 40 GHz to sqrt(Rdc^2 + Rac^2), where Rac rises as sqrt(f) from 62 mohm at
* 1 GHz to 395 mohm at 40 GHz. They also carry the wire's internal inductance,
* 30 pH in all at low frequency, which fades as the current moves to the surface.
.subckt wire_segment a b
rdc a s1 4.97m
rskin1 s1 s2 3.22m
lskin1 s1 s2 3.42p
rskin2 s2 s3 6.31m
lskin2 s2 s3 1.34p
rskin3 s3 s4 17.98m
lskin3 s3 s4 0.763p
rskin4 s4 s5 37.23m
lskin4 s4 s5 0.316p
rskin5 s5 s6 104.74m
lskin5 s5 s6 0.178p
lext s6 b 0.1n
.ends wire_segment

* Bond wire
* 0.5 nH of external inductance in five sections. The wire's capacitance to
* the package ground, l^2/(L c^2) = 5.6 fF for 0.5 mm in air, is spread over
* the ladder to node 0, so the model also keeps the 1.7 ps flight time.
.subckt bondwire a b
cend_a a 0 0.56f
xseg1 a n1 wire_segment
cn1 n1 0 1.11f
xseg2 n1 n2 wire_segment
cn2 n2 0 1.11f
xseg3 n2 n3 wire_segment
cn3 n3 0 1.11f
xseg4 n3 n4 wire_segment
cn4 n4 0 1.11f
xseg5 n4 b wire_segment
cend_b b 0 0.56f
.ends bondwire
