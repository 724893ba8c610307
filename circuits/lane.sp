* MAZVOTE lane

* Everything from the three pads to the eight 2 Gb/s CMOS lanes and clk2. Each
* group of blocks has its own supply pins and local MIM decoupling, so the lane
* bench can book energy by block; on chip they are one vcc and one vdd net.
.subckt lane_core in_a in_b in_c clk8p clk8n iref rst
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6
+ c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6
+ sel_even0 sel_even1 sel_odd0 sel_odd1
+ lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7 clk2
+ vcc_afe_a vcc_smp_a vcc_ckb_a vdd_dac_a
+ vcc_afe_b vcc_smp_b vcc_ckb_b vdd_dac_b
+ vcc_afe_c vcc_smp_c vcc_ckb_c vdd_dac_c
+ vcc_vote vdd_vote vcc_dmx vcc_clk vdd_clk vcc_cnv vdd_cnv vcc_bias vdd_bias gnd

* bias branches, one per block
xbias iref
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19
+ b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39
+ b40 b41 b42 b43 b44 b45 b46 b47 b48 vcc_bias vcc_bias vcc_bias
+ vcc_bias vdd_bias gnd bias

* 8 GHz clock termination
xtermp clk8p vcc_clk gnd rppd w=10u l=1.66u    $ 50 ohm, rppd for its small spread
xtermn clk8n vcc_clk gnd rppd w=10u l=1.66u    $ 50 ohm

* three sub-receivers
xsra in_a clk8p clk8n c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6
+ ea_p ea_n oa_p oa_n vcc_afe_a vcc_smp_a vcc_ckb_a vdd_dac_a gnd
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 subreceiver
xsrb in_b clk8p clk8n c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6
+ eb_p eb_n ob_p ob_n vcc_afe_b vcc_smp_b vcc_ckb_b vdd_dac_b gnd
+ b9 b10 b11 b12 b13 b14 b15 b16 b17 subreceiver
xsrc in_c clk8p clk8n c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6
+ ec_p ec_n oc_p oc_n vcc_afe_c vcc_smp_c vcc_ckb_c vdd_dac_c gnd
+ b18 b19 b20 b21 b22 b23 b24 b25 b26 subreceiver

* voters
xve ea_p ea_n eb_p eb_n ec_p ec_n sel_even0 sel_even1 ve_p ve_n vcc_vote vdd_vote gnd b27 voter
xvo oa_p oa_n ob_p ob_n oc_p oc_n sel_odd0 sel_odd1 vo_p vo_n vcc_vote vdd_vote gnd b28 voter

* clock path: 8 GHz to 4 GHz to 2 GHz
* The voted data change about 20 ps after the samplers' falling clock edge,
* and so does k4 when xdiv1 toggles on that edge. xdiv1 therefore toggles on
* the other edge, which puts each k4 edge half an 8 Gb/s bit away from the
* voted data's transitions, and xdiv2 takes k4 so that k2 sits half a
* 4 Gb/s bit away from the first level's outputs.
xck8 clk8p clk8n k8p k8n vcc_clk gnd b29 clock_buffer    $ 2 clock pairs, xdiv1
xdiv1 k8n k8p rst d4p d4n vcc_clk vdd_clk gnd b30 divider2
xck4 d4p d4n k4p k4n vcc_clk gnd b31 clock_buffer    $ 12 clock pairs and 31 fF: xdme, xdmo, xdiv2
xdiv2 k4p k4n rst d2p d2n vcc_clk vdd_clk gnd b32 divider2
xck2 d2p d2n k2p k2n vcc_clk gnd b33 clock_buffer    $ 20 clock pairs and 52 fF: xd0 to xd3

* first-level demultiplexers, 8 to 4 Gb/s
xdme ve_p ve_n k4p k4n e0p e0n e1p e1n vcc_dmx gnd b34 demux2 scale=1
xdmo vo_p vo_n k4p k4n o0p o0n o1p o1n vcc_dmx gnd b35 demux2 scale=1

* second-level demultiplexers, 4 to 2 Gb/s; lane k is stream k mod 2,
* first-level output floor(k/2) mod 2, second-level output floor(k/4)
xd0 e0p e0n k2p k2n l0p l0n l4p l4n vcc_dmx gnd b36 demux2 scale=0.4
xd1 o0p o0n k2p k2n l1p l1n l5p l5n vcc_dmx gnd b37 demux2 scale=0.4
xd2 e1p e1n k2p k2n l2p l2n l6p l6n vcc_dmx gnd b38 demux2 scale=0.4
xd3 o1p o1n k2p k2n l3p l3n l7p l7n vcc_dmx gnd b39 demux2 scale=0.4

* converters: eight lanes and clk2
xcv0 l0p l0n lane0 vcc_cnv vdd_cnv gnd b40 cml_to_cmos
xcv1 l1p l1n lane1 vcc_cnv vdd_cnv gnd b41 cml_to_cmos
xcv2 l2p l2n lane2 vcc_cnv vdd_cnv gnd b42 cml_to_cmos
xcv3 l3p l3n lane3 vcc_cnv vdd_cnv gnd b43 cml_to_cmos
xcv4 l4p l4n lane4 vcc_cnv vdd_cnv gnd b44 cml_to_cmos
xcv5 l5p l5n lane5 vcc_cnv vdd_cnv gnd b45 cml_to_cmos
xcv6 l6p l6n lane6 vcc_cnv vdd_cnv gnd b46 cml_to_cmos
xcv7 l7p l7n lane7 vcc_cnv vdd_cnv gnd b47 cml_to_cmos
xcvk d2n d2p clk2 vcc_cnv vdd_cnv gnd b48 cml_to_cmos

* local decoupling, MIM at 1.5 fF/um2
xdc_afe_a vcc_afe_a gnd cap_cmim w=40u l=40u m=8    $ 20 pF for 30 mA
xdc_afe_b vcc_afe_b gnd cap_cmim w=40u l=40u m=8    $ 20 pF
xdc_afe_c vcc_afe_c gnd cap_cmim w=40u l=40u m=8    $ 20 pF
xdc_smp_a vcc_smp_a gnd cap_cmim w=40u l=40u m=8    $ 20 pF for two samplers
xdc_smp_b vcc_smp_b gnd cap_cmim w=40u l=40u m=8    $ 20 pF
xdc_smp_c vcc_smp_c gnd cap_cmim w=40u l=40u m=8    $ 20 pF
xdc_ckb_a vcc_ckb_a gnd cap_cmim w=40u l=40u m=4    $ 10 pF
xdc_ckb_b vcc_ckb_b gnd cap_cmim w=40u l=40u m=4    $ 10 pF
xdc_ckb_c vcc_ckb_c gnd cap_cmim w=40u l=40u m=4    $ 10 pF
xdc_dac_a vdd_dac_a gnd cap_cmim w=20u l=20u m=4    $ 2.4 pF
xdc_dac_b vdd_dac_b gnd cap_cmim w=20u l=20u m=4    $ 2.4 pF
xdc_dac_c vdd_dac_c gnd cap_cmim w=20u l=20u m=4    $ 2.4 pF
xdc_vote vcc_vote gnd cap_cmim w=40u l=40u m=4      $ 10 pF for two voters
xdc_vsel vdd_vote gnd cap_cmim w=20u l=20u m=2      $ 1.2 pF
xdc_dmx vcc_dmx gnd cap_cmim w=40u l=40u m=12       $ 29 pF for six cells
xdc_clk vcc_clk gnd cap_cmim w=40u l=40u m=8        $ 20 pF
xdc_rst vdd_clk gnd cap_cmim w=20u l=20u m=2        $ 1.2 pF
xdc_cnv vcc_cnv gnd cap_cmim w=40u l=40u m=8        $ 20 pF for nine converters
xdc_cnd vdd_cnv gnd cap_cmim w=40u l=40u m=8        $ 20 pF, CMOS edges
xdc_bias vcc_bias gnd cap_cmim w=20u l=20u m=4      $ 2.4 pF
xdc_bsd vdd_bias gnd cap_cmim w=20u l=20u m=2       $ 1.2 pF

* wire loads
xw_k8p clk8p gnd cparasitic c=30f    $ clock pins to four buffers, 300 um
xw_k8n clk8n gnd cparasitic c=30f    $ clock pins to four buffers, 300 um
xw_vep ve_p gnd cparasitic c=10f     $ voter to demux, 100 um
xw_ven ve_n gnd cparasitic c=10f     $ voter to demux, 100 um
xw_vop vo_p gnd cparasitic c=10f     $ voter to demux, 100 um
xw_von vo_n gnd cparasitic c=10f     $ voter to demux, 100 um
xw_k4p k4p gnd cparasitic c=15f      $ 4 GHz to two demux and divider, 150 um
xw_k4n k4n gnd cparasitic c=15f      $ 4 GHz to two demux and divider, 150 um
xw_k2p k2p gnd cparasitic c=20f      $ 2 GHz to four demux, 200 um
xw_k2n k2n gnd cparasitic c=20f      $ 2 GHz to four demux, 200 um
xw_clk2 clk2 gnd cparasitic c=40f    $ clk2 to eight deserialisers, 400 um
.ends lane_core
