* CML clock buffer

.subckt clock_buffer inp inn outp outn vcc gnd ibias

* reference and current sinks
xmref ibias ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.4u pd=10.8u   $ 50 uA unit, pin at 0.85 to 1.0 V
xmtail tail ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 m=32 as=3.4p ad=1.9p ps=21.4u pd=10.8u  $ 1.6 mA tail
xmfp outp ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 m=21 as=3.4p ad=1.9p ps=21.4u pd=10.8u    $ 1.05 mA follower
xmfn outn ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 m=21 as=3.4p ad=1.9p ps=21.4u pd=10.8u    $ 1.05 mA follower

* switching pair
xq1 coln inp tail gnd npn13G2 Nx=2   $ 0.8 mA an emitter
xq2 colp inn tail gnd npn13G2 Nx=2
xrlp vcc colp gnd rppd w=2u l=1.17u  $ 187 ohm, 0.3 V at 1.6 mA
xrln vcc coln gnd rppd w=2u l=1.17u

* emitter followers
xq3 vcc colp outp gnd npn13G2 Nx=2   $ 2 emitters for rb, drives 2 to 20 latch clock pairs
xq4 vcc coln outn gnd npn13G2 Nx=2

.ends clock_buffer
