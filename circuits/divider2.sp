* CML divide-by-two

.subckt divider2 clkp clkn rst outp outn vcc vdd gnd ibias

* reference and latch tails
xmref ibias ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.4u pd=10.8u    $ 50 uA unit, pin at 0.85 to 1.0 V
xmta taila ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 m=32 as=3.4p ad=1.9p ps=21.4u pd=10.8u  $ 1.4 mA at 0.5 V drain, so 32 units
xmtb tailb ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 m=32 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* latch A, transparent while clkp is high, takes the inverted output
xqca dataa clkp taila gnd npn13G2 Nx=1   $ 1.4 mA, one emitter
xqcb holda clkn taila gnd npn13G2 Nx=1
xqda1 an outn dataa gnd npn13G2 Nx=1
xqda2 ap outp dataa gnd npn13G2 Nx=1
xqha1 an ap holda gnd npn13G2 Nx=1
xqha2 ap an holda gnd npn13G2 Nx=1
xrap vcc ap gnd rppd w=2u l=1.1u       $ 178 ohm, 0.25 V at 1.4 mA
xran vcc an gnd rppd w=2u l=1.1u

* latch B, transparent while clkn is high, drives the output
xqcc datab clkn tailb gnd npn13G2 Nx=1
xqcd holdb clkp tailb gnd npn13G2 Nx=1
xqdb1 outn ap datab gnd npn13G2 Nx=1
xqdb2 outp an datab gnd npn13G2 Nx=1
xqhb1 outn outp holdb gnd npn13G2 Nx=1
xqhb2 outp outn holdb gnd npn13G2 Nx=1
xrbp vcc outp gnd rppd w=2u l=1.1u
xrbn vcc outn gnd rppd w=2u l=1.1u

* reset steals both tails and pulls ap and outp low
* Clearing latch B too gives the divider one state at either level of the
* held clock. With only latch A cleared, a clock held with latch B opaque
* left latch B at its balanced point in the lane's DC start.
xqrst ap clear taila gnd npn13G2 Nx=1   $ base near vcc clears any clock level
xqrstb outp clear tailb gnd npn13G2 Nx=1   $ the state latch B takes from a cleared latch A

* invert rst on vdd
xmrstp rstb rst vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=2 as=0.88p ad=0.76p ps=6.96u pd=4.76u   $ drives the 32 um hv gate in about 30 ps
xmrstn rstb rst gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* shift to vcc, cross-coupled so no current flows in either state
* Once released, the clearing devices sit up to 1.9 V collector to emitter
* with their bases held low. clear must fall fast, because at slow_hot a
* 16 um pull-down left them conducting a few uA at 1.62 V as the latch moved.
xmshn1 clearb rst gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ wins over the pmos with only vdd on its gate
xmshn2 clear rstb gnd gnd sg13_hv_nmos w=16u l=0.45u ng=4 m=2 as=4.24p ad=3.04p ps=24.2u pd=16.8u  $ 32 um, releases the clearing devices before their collectors rise past 1.6 V
xmshp1 clearb clear vcc vcc sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ weak pull-up, vcc to the gate
xmshp2 clear clearb vcc vcc sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends divider2
