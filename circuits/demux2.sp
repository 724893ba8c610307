* One to two demultiplexer

.subckt demux2_latch dp dn cp cn qp qn vcc gnd rail params: scale=1

* track data while cp is high
xqd1 qn dp ed gnd npn13G2 Nx=1 ; 1.3 mA at scale 1, one emitter for low input load
xqd2 qp dn ed gnd npn13G2 Nx=1 ; matches xqd1

* hold while cp is low
xqh1 qn qp eh gnd npn13G2 Nx=1 ; same current as the data pair
xqh2 qp qn eh gnd npn13G2 Nx=1 ; matches xqh1

* steer the tail with the clock
xqc1 ed cp et gnd npn13G2 Nx=1 ; 1.3 mA at scale 1
xqc2 eh cn et gnd npn13G2 Nx=1 ; matches xqc1

* set the tail from the rail
xqt et rail etr gnd npn13G2 Nx={max(1, floor(6*scale + 0.5))} ; 1.3 mA at scale 1, near 200 uA per emitter as the reference
xrt etr gnd gnd rppd w={6u*scale} l=1.53u ; 78 ohm at scale 1, 0.1 V degeneration leaves 0.3 V VCE at slow_cold

* load to vcc
xrp vcc qp gnd rppd w={3u*scale} l=1.961u ; 192 ohm at scale 1, 0.25 V swing
xrn vcc qn gnd rppd w={3u*scale} l=1.961u ; matches xrp

.ends demux2_latch

.subckt demux2 inp inn clkp clkn out0p out0n out1p out1n vcc gnd ibias params: scale=1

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
xrchelp vcc chelp gnd rppd w=0.5u l=12.52u ; 6.5 kohm, holds xqhelp under BVCEO at fast_hot
xrpull rail gnd gnd rppd w=0.5u l=19.29u ; 10 kohm, keeps xqhelp near 0.1 mA
xcref nref gnd cap_cmim w=10u l=10u ; 150 fF, dominant pole of the rail loop

* sample on the falling edge and delay by half a period (out0)
xl1 inp inn clkp clkn m0p m0n vcc gnd rail demux2_latch scale={scale}
xl2 m0p m0n clkn clkp s0p s0n vcc gnd rail demux2_latch scale={scale}
xl3 s0p s0n clkp clkn out0p out0n vcc gnd rail demux2_latch scale={scale}

* sample on the rising edge (out1)
xl4 inp inn clkn clkp m1p m1n vcc gnd rail demux2_latch scale={scale}
xl5 m1p m1n clkp clkn out1p out1n vcc gnd rail demux2_latch scale={scale}

* estimate the routes
xcwinp inp gnd cparasitic c=3f ; 30 um to xl1 and xl4
xcwinn inn gnd cparasitic c=3f ; 30 um to xl1 and xl4
xcwclkp clkp gnd cparasitic c=8f ; 80 um along five latches
xcwclkn clkn gnd cparasitic c=8f ; 80 um along five latches
xcwout0p out0p gnd cparasitic c=5f ; 50 um to the next stage
xcwout0n out0n gnd cparasitic c=5f ; 50 um to the next stage
xcwout1p out1p gnd cparasitic c=5f ; 50 um to the next stage
xcwout1n out1n gnd cparasitic c=5f ; 50 um to the next stage

.ends demux2
