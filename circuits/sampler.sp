* Half-rate samplers

* Mirror ibias onto the tail bias line
.subckt sampler_bias ibias bl vcc gnd
xqref cref bl eref gnd npn13G2 Nx=1 $ 50 uA reference, one emitter sets the tail density
xrref eref gnd gnd rppd w=1u l=3.62u $ 1 kohm, 50 mV degeneration
xrcref ibias cref gnd rppd w=0.5u l=15.9u $ 8.2 kohm, holds xqref under BVCEO at the cold corners
xqhelp chelp ibias bl gnd npn13G2 Nx=1 $ beta helper, keeps the tails' base current out of ibias
xrchelp vcc chelp gnd rppd w=0.5u l=92.3u $ 47 kohm, holds xqhelp under BVCEO at fast_hot
xrpull bl gnd gnd rhigh w=0.5u l=30u $ 97 kohm, 8 uA keeps the helper on
xcbl bl gnd cparasitic c=6f $ bias line, 60 um
.ends sampler_bias

* Two-level CML latch, transparent while trk is above hld
.subckt sampler_latch dp dn trk hld qp qn vcc gnd bl
xrlp vcc qp gnd rppd w=1u l=0.74u $ 260 ohm, 0.26 V swing at 1 mA
xrln vcc qn gnd rppd w=1u l=0.74u $ 260 ohm, 0.26 V swing at 1 mA
xqdp qn dp ed gnd npn13G2 Nx=1 $ data pair, 1 mA
xqdn qp dn ed gnd npn13G2 Nx=1 $ data pair, 1 mA
xqxp qn qp ex gnd npn13G2 Nx=1 $ regenerative pair, 1 mA
xqxn qp qn ex gnd npn13G2 Nx=1 $ regenerative pair, 1 mA
xqtrk ed trk et gnd npn13G2 Nx=1 $ clock pair, 1 mA
xqhld ex hld et gnd npn13G2 Nx=1 $ clock pair, 1 mA
xqtail et bl er gnd npn13G2 Nx=10 m=2 $ 1 mA tail, 20 emitters at the reference density
xrtail er gnd gnd rppd w=4u l=1.28u m=2 $ 50 ohm, 50 mV degeneration
.ends sampler_latch

* Degenerate the input pair and sample it in the master
.subckt sampler_front inp inn clkp clkn dacp dacn mp mn vcc gnd bl
xrap vcc ap gnd rppd w=1u l=1.67u $ 500 ohm, gain about 1.2 into the master
xran vcc an gnd rppd w=1u l=1.67u $ 500 ohm, gain about 1.2 into the master
xqinp cn inp dacp gnd npn13G2 Nx=1 $ input pair, 0.41 mA with the DAC share
xqinn cp inn dacn gnd npn13G2 Nx=1 $ input pair, 0.41 mA with the DAC share

* Cascode the pair, because its VCE follows two VBE and passed 1.6 V cold.
* The data swing stays on the cascodes' collectors, so a long run moves
* neither device towards 1.6 V or saturation, which a collector resistor did.
xqcp an cb cn gnd npn13G2 Nx=1 $ cascode, one emitter as in the pair, so its VBE cancels the pair's
xqcn ap cb cp gnd npn13G2 Nx=1 $ cascode, one emitter as in the pair, so its VBE cancels the pair's
xrcbt vcc cb gnd rppd w=1u l=13u $ 3.4 kohm, cb 0.18 V below vcc puts both stacks' VBC near zero
xrcbb cb gnd gnd rppd w=0.5u l=88u $ 45 kohm, 51 uA, the rppd ratio tracks vcc
xccb cb vcc cap_cmim w=10u l=10u $ 0.15 pF, cb follows vcc ripple as the loads do
xcwcb cb gnd cparasitic c=3f $ divider to both cascodes, 30 um

* The threshold is R_E (I_dacn - I_dacp) / 2, because both devices carry
* equal current at the decision point and r_e drops out.
xre dacp dacn gnd rppd w=1u l=2.17u $ R_E 627 ohm, 1.6 mV step with the 2.5 uA DAC unit
xqsp dacp bl esp gnd npn13G2 Nx=5 $ 250 uA sink, 5 emitters at the reference density
xrsp esp gnd gnd rppd w=1u l=0.51u $ 200 ohm, 50 mV degeneration
xqsn dacn bl esn gnd npn13G2 Nx=5 $ 250 uA sink, 5 emitters at the reference density
xrsn esn gnd gnd rppd w=1u l=0.51u $ 200 ohm, 50 mV degeneration

* Track in the master while the clock is low
xmaster ap an clkn clkp mp mn vcc gnd bl sampler_latch
.ends sampler_front

.subckt sampler_ms inp inn clkp clkn dacp dacn outp outn vcc gnd ibias bl
xbias ibias bl vcc gnd sampler_bias
xfront inp inn clkp clkn dacp dacn mp mn vcc gnd bl sampler_front

* Pass to the slave while the clock is high
xslave mp mn clkp clkn outp outn vcc gnd bl sampler_latch

* Route to the voter
xcwp outp gnd cparasitic c=8f $ 80 um
xcwn outn gnd cparasitic c=8f $ 80 um
xcclkp clkp gnd cparasitic c=4f $ clock to both latches, 40 um
xcclkn clkn gnd cparasitic c=4f $ clock to both latches, 40 um
.ends sampler_ms

* The even sampler is the odd one with a retiming latch on its bias line, so
* the odd sampler's subcircuit always travels with this cell's netlist
.subckt sampler inp inn clkp clkn dacp dacn outp outn vcc gnd ibias
xms inp inn clkp clkn dacp dacn slp sln vcc gnd ibias bl sampler_ms

* Retime to the falling edge
xretime slp sln clkn clkp outp outn vcc gnd bl sampler_latch

* Route to the voter
xcwp outp gnd cparasitic c=8f $ 80 um
xcwn outn gnd cparasitic c=8f $ 80 um
xcclkp clkp gnd cparasitic c=2f $ clock to the third latch, 20 um
xcclkn clkn gnd cparasitic c=2f $ clock to the third latch, 20 um
.ends sampler
