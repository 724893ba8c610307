* Majority voter

.subckt voter ap an bp bn cp cn sel0 sel1 outp outn vcc vdd gnd ibias

* sink ibias and copy it to the HBT reference
xmref ibias ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u ; 50 uA near VGS 1 V, long L for mirror accuracy
xmcopy pgate ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u ; 1:1 copy of xmref
xpdiode pgate pgate vcc vcc sg13_hv_pmos w=20u l=1u ng=4 as=3.4p ad=3.4p ps=22u pd=22u ; 50 uA at VSG near 1.05 V
xpsource nref pgate vcc vcc sg13_hv_pmos w=80u l=1u ng=16 as=13.6p ad=13.6p ps=88u pd=88u ; 4x xpdiode, 200 uA reference

* regulate the tail rail
xqref cref rail eref gnd npn13G2 Nx=1 ; 200 uA, density close to the tails
xrref eref gnd gnd rppd w=1u l=1.673u ; 500 ohm, 0.1 V degeneration
xrcref nref cref gnd rppd w=1u l=9.46u ; 2.5 kohm, holds xqref under BVCEO at the cold corners
xqhelp chelp nref rail gnd npn13G2 Nx=1 ; beta helper, carries the tail base currents
* The helper also sources 0.25 mA into each 4 kohm that a select pulls low, so
* its collector drop is a diode, since a resistor would saturate it there.
xdhelp vcc vcc chelp gnd npn13G2 Nx=1 ; diode, holds xqhelp under BVCEO at fast_hot
xrpull rail gnd gnd rppd w=0.5u l=19.29u ; 10 kohm, keeps xqhelp near 0.1 mA
xcref nref gnd cap_cmim w=10u l=10u ; 150 fF, dominant pole of the rail loop

* decode the selects
xmninv0 sel0b sel0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter, static input
xmpinv0 sel0b sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x n for the hole mobility
xmninv1 sel1b sel1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter, static input
xmpinv1 sel1b sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x n for the hole mobility

* switch tail A off for codes 2 and 3
xrsa rail basea gnd rppd w=1u l=15.29u ; 4 kohm, 0.25 mA from the rail when pulled off
xmoffa basea sel1 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the tail base below 0.1 V
xqta ta basea eta gnd npn13G2 Nx=4 ; 1 mA, 250 uA per emitter as in xqref
xreta eta gnd gnd rppd w=4u l=1.185u ; 94 ohm, 0.1 V degeneration
xrcta tailsa ta gnd rppd w=2u l=3.598u ; 500 ohm, keeps the tail VCE near 1.3 V at fast_hot

* switch tail B off for codes 1 and 3
xrsb rail baseb gnd rppd w=1u l=15.29u ; 4 kohm, 0.25 mA from the rail when pulled off
xmoffb baseb sel0 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the tail base below 0.1 V
xqtb tb baseb etb gnd npn13G2 Nx=4 ; 1 mA, 250 uA per emitter as in xqref
xretb etb gnd gnd rppd w=4u l=1.185u ; 94 ohm, 0.1 V degeneration
xrctb tailsb tb gnd rppd w=2u l=3.598u ; 500 ohm, keeps the tail VCE near 1.3 V at fast_hot

* switch tail C off for codes 1 and 2
xrsc rail basec gnd rppd w=1u l=15.29u ; 4 kohm, 0.25 mA from the rail when pulled off
xmoffc1 basec sel0 offc1 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; code 1 branch
xmoffc2 offc1 sel1b gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; code 1 branch
xmoffc3 basec sel1 offc3 gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; code 2 branch
xmoffc4 offc3 sel0b gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; code 2 branch
xqtc tc basec etc gnd npn13G2 Nx=4 ; 1 mA, 250 uA per emitter as in xqref
xretc etc gnd gnd rppd w=4u l=1.185u ; 94 ohm, 0.1 V degeneration
xrctc tailsc tc gnd rppd w=2u l=3.598u ; 500 ohm, keeps the tail VCE near 1.3 V at fast_hot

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
