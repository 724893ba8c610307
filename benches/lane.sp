* MAZVOTE transistor lane

* corner, cells, channel, sub-receiver and lane levels
.include lane_setup.sp

* timing, photocurrent, codes, strikes and the run
.include lane_stimulus.sp

* starting values of every node, from the blocks' own solves
.include lane_nodesets.sp

* board supplies
vboard_vcc bvcc 0 dc {vcc_board}
vboard_vdd bvdd 0 dc {vdd_board}
vpd pdbias 0 dc {vcc_board}

* package, 0.5 nH and 0.2 ohm a pin
lpk_vcc0 bvcc pk_vcc0 0.5n
rpk_vcc0 pk_vcc0 cvcc 0.2
lpk_vcc1 bvcc pk_vcc1 0.5n
rpk_vcc1 pk_vcc1 cvcc 0.2
lpk_vcc2 bvcc pk_vcc2 0.5n
rpk_vcc2 pk_vcc2 cvcc 0.2
lpk_vcc3 bvcc pk_vcc3 0.5n
rpk_vcc3 pk_vcc3 cvcc 0.2
lpk_vdd0 bvdd pk_vdd0 0.5n
rpk_vdd0 pk_vdd0 cvdd 0.2
lpk_vdd1 bvdd pk_vdd1 0.5n
rpk_vdd1 pk_vdd1 cvdd 0.2
lpk_gnd0 0 pk_gnd0 0.5n
rpk_gnd0 pk_gnd0 cgnd 0.2
lpk_gnd1 0 pk_gnd1 0.5n
rpk_gnd1 pk_gnd1 cgnd 0.2
lpk_gnd2 0 pk_gnd2 0.5n
rpk_gnd2 pk_gnd2 cgnd 0.2
lpk_gnd3 0 pk_gnd3 0.5n
rpk_gnd3 pk_gnd3 cgnd 0.2
lpk_gnd4 0 pk_gnd4 0.5n
rpk_gnd4 pk_gnd4 cgnd 0.2
lpk_gnd5 0 pk_gnd5 0.5n
rpk_gnd5 pk_gnd5 cgnd 0.2

* on-chip supply groups, each through its own probe for the energy by block
vprobe_vcc_afe_a cvcc vcc_afe_a dc 0
vprobe_vcc_afe_b cvcc vcc_afe_b dc 0
vprobe_vcc_afe_c cvcc vcc_afe_c dc 0
vprobe_vcc_smp_a cvcc vcc_smp_a dc 0
vprobe_vcc_smp_b cvcc vcc_smp_b dc 0
vprobe_vcc_smp_c cvcc vcc_smp_c dc 0
vprobe_vcc_ckb_a cvcc vcc_ckb_a dc 0
vprobe_vcc_ckb_b cvcc vcc_ckb_b dc 0
vprobe_vcc_ckb_c cvcc vcc_ckb_c dc 0
vprobe_vcc_vote cvcc vcc_vote dc 0
vprobe_vcc_dmx cvcc vcc_dmx dc 0
vprobe_vcc_clk cvcc vcc_clk dc 0
vprobe_vcc_cnv cvcc vcc_cnv dc 0
vprobe_vcc_bias cvcc vcc_bias dc 0
vprobe_vdd_dac_a cvdd vdd_dac_a dc 0
vprobe_vdd_dac_b cvdd vdd_dac_b dc 0
vprobe_vdd_dac_c cvdd vdd_dac_c dc 0
vprobe_vdd_vote cvdd vdd_vote dc 0
vprobe_vdd_clk cvdd vdd_clk dc 0
vprobe_vdd_cnv cvdd vdd_cnv dc 0
vprobe_vdd_bias cvdd vdd_bias dc 0
vprobe_vdd_des cvdd vdd_des dc 0

* photocurrent: the PWL gives each edge two corners, and an RC of the
* sub-diode's 5.3 ps transit time shapes it, so the edges add few breakpoints
rph_a phv_a phf_a 1k
cph_a phf_a 0 5.305f
gph_a pdk_a pd_a phf_a 0 1u
rph_b phv_b phf_b 1k
cph_b phf_b 0 5.305f
gph_b pdk_b pd_b phf_b 0 1u
rph_c phv_c phf_c 1k
cph_c phf_c 0 5.305f
gph_c pdk_c pd_c phf_c 0 1u

* sub-diodes and bond wires
xpd_a pd_a pdk_a subdiode
rpdk_a pdk_a pdbias 1
xbw_a pd_a in_a bondwire
xpd_b pd_b pdk_b subdiode
rpdk_b pdk_b pdbias 1
xbw_b pd_b in_b bondwire
xpd_c pd_c pdk_c subdiode
rpdk_c pdk_c pdbias 1
xbw_c pd_c in_c bondwire

* 8 GHz clock from 50 ohm with 20 ps edges, held with clk8p low until
* t_clock; its sources at clksp and clksn are in lane_stimulus.sp
rclkp clksp clk8p 50
rclkn clksn clk8n 50

* 100 uA reference with its source's own 1 Mohm
iref cvcc irefp dc 100u
riref cvcc irefp 1meg

* reset held at the start, released once the clock runs
vrst rsts 0 pwl(0 {vdd_board} {t_release} {vdd_board} {t_release + 40p} 0)
rrst rsts rst 1k

* logic levels for the codes and selects
vone one 0 dc {vdd_board}
rsel_even0 0 sel_even0 1k
rsel_even1 0 sel_even1 1k
rsel_odd0 0 sel_odd0 1k
rsel_odd1 0 sel_odd1 1k

* the lane
xlane in_a in_b in_c clk8p clk8n irefp rst
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6
+ c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6
+ sel_even0 sel_even1 sel_odd0 sel_odd1
+ lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7 clk2
+ vcc_afe_a vcc_smp_a vcc_ckb_a vdd_dac_a
+ vcc_afe_b vcc_smp_b vcc_ckb_b vdd_dac_b
+ vcc_afe_c vcc_smp_c vcc_ckb_c vdd_dac_c
+ vcc_vote vdd_vote vcc_dmx vcc_clk vdd_clk vcc_cnv vdd_cnv vcc_bias vdd_bias cgnd lane_core

* Load each lane with the deserialiser's first stage, the d delay chain's
* first two inverters, and its 50 um route
xdl0 lane0 db0 vdd_des cgnd deser16_inv wn=0.15u wp=0.3u
xdm0 db0 dc0 vdd_des cgnd deser16_inv wn=0.36u wp=0.72u
xwl0 lane0 cgnd cparasitic c=5f
xdl1 lane1 db1 vdd_des cgnd deser16_inv wn=0.15u wp=0.3u
xdm1 db1 dc1 vdd_des cgnd deser16_inv wn=0.36u wp=0.72u
xwl1 lane1 cgnd cparasitic c=5f
xdl2 lane2 db2 vdd_des cgnd deser16_inv wn=0.15u wp=0.3u
xdm2 db2 dc2 vdd_des cgnd deser16_inv wn=0.36u wp=0.72u
xwl2 lane2 cgnd cparasitic c=5f
xdl3 lane3 db3 vdd_des cgnd deser16_inv wn=0.15u wp=0.3u
xdm3 db3 dc3 vdd_des cgnd deser16_inv wn=0.36u wp=0.72u
xwl3 lane3 cgnd cparasitic c=5f
xdl4 lane4 db4 vdd_des cgnd deser16_inv wn=0.15u wp=0.3u
xdm4 db4 dc4 vdd_des cgnd deser16_inv wn=0.36u wp=0.72u
xwl4 lane4 cgnd cparasitic c=5f
xdl5 lane5 db5 vdd_des cgnd deser16_inv wn=0.15u wp=0.3u
xdm5 db5 dc5 vdd_des cgnd deser16_inv wn=0.36u wp=0.72u
xwl5 lane5 cgnd cparasitic c=5f
xdl6 lane6 db6 vdd_des cgnd deser16_inv wn=0.15u wp=0.3u
xdm6 db6 dc6 vdd_des cgnd deser16_inv wn=0.36u wp=0.72u
xwl6 lane6 cgnd cparasitic c=5f
xdl7 lane7 db7 vdd_des cgnd deser16_inv wn=0.15u wp=0.3u
xdm7 db7 dc7 vdd_des cgnd deser16_inv wn=0.36u wp=0.72u
xwl7 lane7 cgnd cparasitic c=5f

* Load clk2 with the first clock inverter of the eight deserialisers and the
* word divider, each driving its second stage, with the 400 um route
xck0 clk2 kb0 vdd_des cgnd deser16_inv wn=0.5u wp=1u
xcm0 kb0 kc0 vdd_des cgnd deser16_inv wn=1.2u wp=2.4u
xck1 clk2 kb1 vdd_des cgnd deser16_inv wn=0.5u wp=1u
xcm1 kb1 kc1 vdd_des cgnd deser16_inv wn=1.2u wp=2.4u
xck2 clk2 kb2 vdd_des cgnd deser16_inv wn=0.5u wp=1u
xcm2 kb2 kc2 vdd_des cgnd deser16_inv wn=1.2u wp=2.4u
xck3 clk2 kb3 vdd_des cgnd deser16_inv wn=0.5u wp=1u
xcm3 kb3 kc3 vdd_des cgnd deser16_inv wn=1.2u wp=2.4u
xck4 clk2 kb4 vdd_des cgnd deser16_inv wn=0.5u wp=1u
xcm4 kb4 kc4 vdd_des cgnd deser16_inv wn=1.2u wp=2.4u
xck5 clk2 kb5 vdd_des cgnd deser16_inv wn=0.5u wp=1u
xcm5 kb5 kc5 vdd_des cgnd deser16_inv wn=1.2u wp=2.4u
xck6 clk2 kb6 vdd_des cgnd deser16_inv wn=0.5u wp=1u
xcm6 kb6 kc6 vdd_des cgnd deser16_inv wn=1.2u wp=2.4u
xck7 clk2 kb7 vdd_des cgnd deser16_inv wn=0.5u wp=1u
xcm7 kb7 kc7 vdd_des cgnd deser16_inv wn=1.2u wp=2.4u
xck8 clk2 kb8 vdd_des cgnd word_divider_inv wn=0.5u wp=1u
xcm8 kb8 kc8 vdd_des cgnd word_divider_inv wn=1.2u wp=2.4u

* The operating point is a Newton iteration from the nodesets, with no
* source stepping and no transient operating point. lane_start_control.sp
* chooses the HBTs started off and whether gmin stepping may follow: below
* 100 C only the cut-off HBTs start off and the plain iteration converges
* alone, from 100 C up every HBT starts off and gmin stepping may finish.
* KLU factors the matrix faster than the default solver. It can't hold a
* nodeset on a net that only resistor ends reach, so lane.py writes none there.
* chgtol is 1e-16 so that the truncation error of the small charges in the
* dividers and converters limits the step at their fast edges. With the
* default 1e-14 a 5 ps step could land on such an edge, VBIC's self-heating
* returned NaN and the run stopped. trap with trtol = 40 then takes about a
* third fewer iterations than gear with a 2 ps step and the default chgtol.
.options klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 itl1=100 itl2=100 chgtol=1e-16 trtol=40

* devices started off and the operating-point method, written with the nodesets
.include lane_start_control.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
.endc

* HBT nets at the operating point, the run's vectors and its cost
.include lane_readout.sp
.end
