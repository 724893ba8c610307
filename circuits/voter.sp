* Majority voter

* Level shifter for the steering gates, cross-coupled so no current flows in either state
.subckt voter_shift in inb out outb vcc gnd
xmn1 outb in gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; wins over the pmos with only vdd on its gate
xmn2 out inb gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matches xmn1
xmp1 outb out vcc vcc sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, static gates
xmp2 out outb vcc vcc sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xmp1
.ends voter_shift

.subckt voter ap an bp bn cp cn sel0 sel1 outp outn vcc vdd gnd ibias

* sink ibias and copy it to the HBT reference
xmref ibias ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u ; 50 uA near VGS 1 V, long L for mirror accuracy
xmcopy pgate ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u ; 1:1 copy of xmref
xpdiode pgate pgate vcc vcc sg13_hv_pmos w=20u l=1u ng=4 as=3.4p ad=3.4p ps=22u pd=22u ; 50 uA at VSG near 1.05 V
xpsource nref pgate vcc vcc sg13_hv_pmos w=80u l=1u ng=16 as=13.6p ad=13.6p ps=88u pd=88u ; 4x xpdiode, 200 uA reference

* regulate the tail rail
* Every tail conducts at every select code, so the helper's current does not
* move with the code and a resistor sets its collector.
xqref cref rail eref gnd npn13G2 Nx=1 ; 200 uA, density close to the tails
xrref eref gnd gnd rppd w=1u l=1.673u ; 500 ohm, 0.1 V degeneration
xrcref nref cref gnd rppd w=1u l=9.46u ; 2.5 kohm, holds xqref under BVCEO at the cold corners
xqhelp chelp nref rail gnd npn13G2 Nx=1 ; beta helper, carries the tail base currents
xrchelp vcc chelp gnd rppd w=0.5u l=12.96u ; 6.8 kohm, 1.27 V at fast_hot, VBC under 0.2 V at slow_cold
* The diode lets the helper source the tails' base currents while they saturate,
* at power-up or in a DC solve's first steps, where xrchelp alone saturated it.
xdhelp vcc vcc chelp gnd npn13G2 Nx=1 ; diode across xrchelp, 4% of the helper's current at fast_hot
xcchelp chelp gnd cap_cmim w=20u l=20u ; 600 fF, holds chelp while the data ripples the rail
xrpull rail gnd gnd rppd w=0.5u l=19.29u ; 10 kohm, keeps xqhelp near 0.1 mA
xcref nref gnd cap_cmim w=10u l=10u ; 150 fF, dominant pole of the rail loop

* decode the selects
xmninv0 sel0b sel0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter, static input
xmpinv0 sel0b sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x n for the hole mobility
xmninv1 sel1b sel1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter, static input
xmpinv1 sel1b sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x n for the hole mobility
xmnxor1 offc sel1b sel0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; passes sel0 while sel1 is low
xmpxor1 offc sel1 sel0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x n for the hole mobility
xmnxor2 offc sel1 sel0b gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; passes sel0b while sel1 is high
xmpxor2 offc sel1b sel0b vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x n for the hole mobility
xmninvc onc offc gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter, static input
xmpinvc onc offc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x n for the hole mobility
xcwsel0 sel0 gnd cparasitic c=3f ; 30 um along the three level shifters
xcwsel1 sel1 gnd cparasitic c=3f ; 30 um along the three level shifters

* steer A away for codes 2 and 3, B for 1 and 3, C for 1 and 2
xsha sel1 sel1b dumpa passa vcc gnd voter_shift
xshb sel0 sel0b dumpb passb vcc gnd voter_shift
xshc offc onc dumpc passc vcc gnd voter_shift

* tail A, into its pair or its dummy load
* A steered tail keeps its 1 mA and its base current, so the rail's load is
* the same at every code. Switching the tail off instead drew 0.25 mA more
* from the helper for each tail pulled off.
xqta ta rail eta gnd npn13G2 Nx=4 ; 1 mA, 250 uA per emitter as in xqref
xreta eta gnd gnd rppd w=4u l=1.185u ; 94 ohm, 0.1 V degeneration
xmpa pa passa ta gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 180 to 320 ohm with vcc on its gate
xrcta tailsa pa gnd rppd w=2u l=2.045u ; 300 ohm, with xmpa keeps the tail VCE under 1.1 V at fast_hot
xmda da dumpa ta gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matches xmpa
xrda vcc da gnd rppd w=1u l=4.18u ; 1.15 kohm, the pair's VBE and 300 ohm at typical

* tail B, into its pair or its dummy load
xqtb tb rail etb gnd npn13G2 Nx=4 ; 1 mA, 250 uA per emitter as in xqref
xretb etb gnd gnd rppd w=4u l=1.185u ; 94 ohm, 0.1 V degeneration
xmpb pb passb tb gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matches xmpa
xrctb tailsb pb gnd rppd w=2u l=2.045u ; matches xrcta
xmdb db dumpb tb gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matches xmpa
xrdb vcc db gnd rppd w=1u l=4.18u ; matches xrda

* tail C, into its pair or its dummy load
xqtc tc rail etc gnd npn13G2 Nx=4 ; 1 mA, 250 uA per emitter as in xqref
xretc etc gnd gnd rppd w=4u l=1.185u ; 94 ohm, 0.1 V degeneration
xmpc pc passc tc gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matches xmpa
xrctc tailsc pc gnd rppd w=2u l=2.045u ; matches xrcta
xmdc dc dumpc tc gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matches xmpa
xrdc vcc dc gnd rppd w=1u l=4.18u ; matches xrda

* sum the three pairs on shared loads
xqa1 sumn ap tailsa gnd npn13G2 Nx=1 ; 1 mA, single emitter for low input load
xqa2 sump an tailsa gnd npn13G2 Nx=1 ; matches xqa1
xqb1 sumn bp tailsb gnd npn13G2 Nx=1 ; 1 mA, single emitter for low input load
xqb2 sump bn tailsb gnd npn13G2 Nx=1 ; matches xqb1
xqc1 sumn cp tailsc gnd npn13G2 Nx=1 ; 1 mA, single emitter for low input load
xqc2 sump cn tailsc gnd npn13G2 Nx=1 ; matches xqc1
xrsump vcc sump gnd rppd w=4u l=1.743u ; 130 ohm, 0.13 V per tail, 0.39 V drop when all three agree
xrsumn vcc sumn gnd rppd w=4u l=1.743u ; matches xrsump
xcwsump sump gnd cparasitic c=3f ; 30 um across the three pairs
xcwsumn sumn gnd cparasitic c=3f ; 30 um across the three pairs

* restore the swing
xqbuf1 outn sump ebuf gnd npn13G2 Nx=2 ; 1.5 mA, two emitters halve re so 0.13 V switches it fully
xqbuf2 outp sumn ebuf gnd npn13G2 Nx=2 ; matches xqbuf1
xqtbuf ctbuf rail etbuf gnd npn13G2 Nx=6 ; 1.5 mA, 250 uA per emitter
xrctbuf ebuf ctbuf gnd rppd w=4u l=5.28u ; 360 ohm, holds xqtbuf under BVCEO at fast_hot
xretbuf etbuf gnd gnd rppd w=6u l=1.192u ; 63 ohm, 0.1 V degeneration
xrloadp vcc outp gnd rppd w=3u l=1.822u ; 180 ohm, 0.27 V swing at 1.5 mA keeps 0.2 V at fast_hot
xrloadn vcc outn gnd rppd w=3u l=1.822u ; matches xrloadp
xcwoutp outp gnd cparasitic c=5f ; 50 um route to the demultiplexer
xcwoutn outn gnd cparasitic c=5f ; 50 um route to the demultiplexer

.ends voter
