* CML to CMOS converter

.subckt cml_to_cmos_inv a y vdd gnd wn=1u wp=2u
xmn y a gnd gnd sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}    $ sized by caller
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}    $ same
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

.subckt cml_to_cmos_chain a y vdd gnd
* The first inverter's delay sets how far the input's common mode may stray, so
* it drives a stage of half its size. The later stages are skewed to centre the
* duty cycle, and their PMOS is strong because wp = 2 wn cost 13% of duty cycle
* at slow_cold and 2 GHz.
xinv1 a m1 vdd gnd cml_to_cmos_inv wn=2u wp=6u            $ the trip replica copies this one
xinv2 m1 m2 vdd gnd cml_to_cmos_inv wn=1.1u wp=2.9u       $ half the load of a copy, and a strong NMOS for the rising output
xinv3 m2 m3 vdd gnd cml_to_cmos_inv wn=2.8u wp=9.2u       $ taper of three, strong PMOS for the rising output
xinv4 m3 m4 vdd gnd cml_to_cmos_inv wn=8.5u wp=23.5u      $ same, strong NMOS
xinv5 m4 y vdd gnd cml_to_cmos_inv wn=19u wp=61u          $ nine clock pins and 40 fF at 2 GHz
.ends cml_to_cmos_chain

.subckt cml_to_cmos_path inp inn out vcc vdd gnd nb g
* drop the inputs one VBE for the input pair
xqfp vcc inp bp gnd npn13G2 Nx=1                                                              $ 50 uA is enough to drive one base of the input pair
xqfn vcc inn bn gnd npn13G2 Nx=1                                                              $ same
xmfp bp nb gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u             $ 50 uA, hv because bp sits near 1.5 V
xmfn bn nb gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u             $ same

* input pair, limiting at 0.25 V
* The gain stage takes its bases straight from these loads, so its off side
* stands one VBE and the drop of xrti below vcc instead of two VBE, as it
* did behind the followers. xrti's drop keeps its on side out of saturation.
xrti vcc ti gnd rppd w=0.5u l=5.49u                                                           $ 3 kohm, 0.44 V at 150 uA keeps the gain stage out of saturation
xcti ti gnd cap_cmim w=12u l=12u                                                              $ 0.2 pF, holds ti still through the edges
xrlia ti an gnd rppd w=1u l=6.19u                                                             $ 1.67 kohm, 0.25 V swing switches the gain stage fully
xrlib ti ap gnd rppd w=1u l=6.19u                                                             $ same
xqia an bp ei gnd npn13G2 Nx=1                                                                $ 150 uA switched, one emitter
xqib ap bn ei gnd npn13G2 Nx=1                                                                $ matches xqia
xmti ei nb gnd gnd sg13_hv_nmos w=10u l=1u ng=2 m=3 as=1.7p ad=1.7p ps=11.4u pd=11.4u         $ 150 uA, three units of xmb, enough to drive the gain stage's bases

* gain stage, limiting at 0.68 V
xqa cn ap et gnd npn13G2 Nx=1                                                                 $ 0.45 mA switched, one emitter, base on 4.6 kohm so held under 1.4 V
xqb cp an et gnd npn13G2 Nx=1                                                                 $ matches xqa
xret et td gnd rppd w=1u l=3u                                                                 $ 0.85 kohm, keeps xmt's drain where it was and hides its capacitance from et
xmt td nb gnd gnd sg13_hv_nmos w=10u l=1u ng=2 m=9 as=1.7p ad=1.7p ps=11.4u pd=11.4u          $ 450 uA, hv keeps 0.25 V of headroom at slow_cold
xrla vcc cn gnd rppd w=1u l=5.5u                                                              $ 1.5 kohm, 0.68 V swing
xrlb vcc cp gnd rppd w=1u l=5.5u                                                              $ same load on both sides keeps the inputs balanced

* follower and level shift to the chain's trip point
xrc vcc cs gnd rhigh w=3u l=1.3u                                                              $ 0.65 kohm, holds VCE of xqs under 1.4 V at slow_cold, rhigh so its drop falls at fast_hot
xqs cs cn en gnd npn13G2 Nx=2                                                                 $ twice the replica follower at twice its current
xrs en sh gnd rppd w=1u l=9.35u                                                               $ 2.5 kohm, 0.75 V shift at 0.3 mA at typical
xcs sh en cap_cmim w=16.3u l=16.3u                                                            $ 400 fF, passes 95% of each edge around xrs, bottom plate on en
xms sh g gnd gnd sg13_lv_nmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u            $ twice the replica sink, long for output resistance

* CMOS stage
xchain sh out vdd gnd cml_to_cmos_chain
.ends cml_to_cmos_path

.subckt cml_to_cmos inp inn out vcc vdd gnd ibias
* reference
xmb ibias ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u       $ about 1 V at 50 uA

* replica of the load's mid level, half the swing
xrr1 vcc rr gnd rppd w=1u l=5.5u                                                            $ one load
xrr2 rr rl gnd rppd w=2u l=2.38u                                                             $ half a load less 61 mV, centres the loop in the window
xrd rl rd gnd rppd w=0.5u l=16.5u                                                            $ 8.6 kohm, brings xmr to the tail's drain voltage
xmr rd ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 m=3 as=1.7p ad=1.7p ps=11.4u pd=11.4u      $ a third of the tail into 1.5 loads

* replica follower and level shift at half current
xrcr1 vcc cr gnd rhigh w=3u l=1.3u                                                            $ twice xrc at half the current
xrcr2 cr csr gnd rhigh w=3u l=1.3u                                                            $ same
xqr csr rl fr gnd npn13G2 Nx=1                                                               $ same emitter density as xqs
xrs1 fr rm gnd rppd w=1u l=9.35u                                                             $ two shift resistors in series
xrs2 rm rep gnd rppd w=1u l=9.35u                                                            $ same
xms rep g gnd gnd sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u              $ half the main sink

* trip point and the loop that sets the sink current
xtrip x x vdd gnd cml_to_cmos_inv wn=2u wp=6u                                                $ copy of the chain's first inverter
xamp rep x g vdd gnd cml_to_cmos_diff wn=2u wp=4u l=0.26u                                    $ long for gain, g rises with rep
xcg g gnd cap_cmim w=8u l=8u                                                                 $ 0.1 pF, dominant pole of the loop

* signal path
xpath inp inn out vcc vdd gnd ibias g cml_to_cmos_path
.ends cml_to_cmos
