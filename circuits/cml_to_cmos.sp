* CML to CMOS converter

.subckt cml_to_cmos_inv a y vdd gnd wn=1u wp=2u
xmn y a gnd gnd sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}    $ sized by caller
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}    $ twice wn for a centred trip point
.ends cml_to_cmos_inv

.subckt cml_to_cmos_diff inp inn out vdd gnd wn=1.5u wp=3u l=0.13u
* complementary pairs on self-biased tails
xn1 bias inp ns gnd sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}              $ sized by caller
xn2 out inn ns gnd sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}               $ same
xp1 bias inp ps vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}              $ same
xp2 out inn ps vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}               $ same
xnt ns bias gnd gnd sg13_lv_nmos w={2*wn} l={l} as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}         $ carries both halves
xpt ps bias vdd vdd sg13_lv_pmos w={2*wp} l={l} as={2*wp*0.34u} ad={2*wp*0.34u} ps={4*wp+0.68u} pd={4*wp+0.68u}         $ same
.ends cml_to_cmos_diff

.subckt cml_to_cmos_trip x vdd gnd
* one half of the stage with its input on its own bias node
xn1 x x ns gnd sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u       $ a quarter of the stage's nmos
xnt ns x gnd gnd sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u     $ the tail share of that device
xp1 x x ps vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ a quarter of the stage's pmos
xpt ps x vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u        $ the tail share of that device
.ends cml_to_cmos_trip

.subckt cml_to_cmos_receiver inp inn out vdd gnd
xdiff inp inn amp vdd gnd cml_to_cmos_diff wn=3u wp=6u l=0.13u      $ full swing at 2 GHz into xinv1
xinv1 amp mid vdd gnd cml_to_cmos_inv wn=1.5u wp=3u
xinv2 mid out vdd gnd cml_to_cmos_inv wn=5u wp=10u                   $ nine clock pins and 400 um at clk2
.ends cml_to_cmos_receiver

.subckt cml_to_cmos inp inn out vcc vdd gnd ibias
* mirror ibias into the replica's input level
xmb ibias ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u    $ reference device, about 1 V at 50 uA
xmm rcm ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u      $ 50 uA, hv because rcm sits near vcc
xrcm vcc rcm gnd rppd w=1u l=9.35u                                                        $ 2.5 kohm, 125 mV like the demux load

* replica level shift at half current
xqr vcc rcm fr gnd npn13G2 Nx=1                                                           $ same emitter density as the main followers
xrr fr rep gnd rppd w=1u l=15.0u                                                          $ 4 kohm, twice the main shift resistor
xmr rep g gnd gnd sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ half the main sink

* trip point and the loop that sets the sink current
xtrip x vdd gnd cml_to_cmos_trip
xamp rep x g vdd gnd cml_to_cmos_diff wn=2u wp=4u l=0.26u                                 $ long for gain, g rises with rep
xcg g gnd cap_cmim w=8u l=8u                                                              $ 0.1 pF, dominant pole of the loop

* main level shift
xqp vcc inp fp gnd npn13G2 Nx=2                                                           $ 0.25 mA an emitter like the replica
xqn vcc inn fn gnd npn13G2 Nx=2                                                           $ same
xrp fp shp gnd rppd w=1u l=7.4u                                                           $ 2 kohm
xrn fn shn gnd rppd w=1u l=7.4u                                                           $ same
xmsp shp g gnd gnd sg13_lv_nmos w=4u l=0.3u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ twice the replica sink
xmsn shn g gnd gnd sg13_lv_nmos w=4u l=0.3u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ same

* CMOS stage and output inverters
xrx shp shn out vdd gnd cml_to_cmos_receiver
.ends cml_to_cmos
