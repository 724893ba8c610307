* Shunt-feedback TIA

.subckt tia in out ref corr vcc gnd ibias

* bias reference
xqref cref bl eref gnd npn13G2 Nx=1            ; 50 uA at half the tail current density
xrref eref gnd gnd rppd w=1u l=7.5u            ; 2 kohm, 100 mV degeneration
xrcref ibias cref gnd rppd w=0.5u l=15.9u      ; 8.2 kohm, holds xqref under BVCEO at the cold corners
xqhelp chelp ibias bl gnd npn13G2 Nx=2         ; supplies the tail base currents
xrchelp vcc chelp gnd rppd w=0.5u l=88.3u      ; 45 kohm, holds xqhelp under BVCEO at fast_hot
xrhelp bl gnd gnd rhigh w=0.5u l=25u           ; 81 kohm, about 11 uA keeps the helper on

* cascode bias
xrcas vcc vb gnd rppd w=1u l=38.6u             ; 10 kohm, about 70 uA into the stack
xdcas1 vb vb dcas gnd npn13G2 Nx=1             ; two VBE at low density, 0.1 V under out
xdcas2 dcas dcas gnd gnd npn13G2 Nx=1
xccas vb gnd cap_cmim w=18u l=18u              ; 0.5 pF decoupling

* gain stage
xq1 cas in gnd gnd npn13G2 Nx=4                ; 1.5 mA, 4 emitters for rb + re < 50 ohm
xqc out vb cas gnd npn13G2 Nx=2                ; cascode hides the input collector and holds its VCE low
xrc vcc out gnd rppd w=2u l=4.1u               ; 570 ohm, 1.5 mA with out two VBE up
xq2 c2 out fb gnd npn13G2 Nx=2                 ; follower, drives the feedback only
* Hold the followers under BVCEO, because on vcc avalanche reversed their base current at fast_hot
xrc2 vcc c2 gnd rppd w=1u l=7.3u               ; 1.95 kohm, 1.30 V at fast_hot, VBC +0.18 V at slow_cold
xcc2 c2 gnd cap_cmim w=18u l=18u               ; 0.5 pF, 0.17 GHz corner keeps c2 an AC ground
xqt2 fb bl et2 gnd npn13G2 Nx=4                ; 0.4 mA follower tail
xrt2 et2 gnd gnd rppd w=2u l=1.32u             ; 205 ohm, 82 mV degeneration
xrf fb in gnd rsil w=0.5u l=97u                ; 1.35 kohm transimpedance
xcf fb in cap_cmim w=2u l=2u                   ; 6 fF, damps the loop at fast corners
xcwin in gnd cparasitic c=4f                   ; 40 um from pad to input device
xcwout out gnd cparasitic c=3f                 ; 30 um to PA1

* replica at half current, twice the impedances
xq3 casr corr gnd gnd npn13G2 Nx=2             ; density of xq1
xqcr rep vb casr gnd npn13G2 Nx=1              ; density of xqc
xrcr vcc rep gnd rppd w=1u l=4.1u              ; 1.14 kohm, twice xrc
xq4 c4 rep rfb gnd npn13G2 Nx=1                ; density of xq2
xrc4 vcc c4 gnd rppd w=0.5u l=7.3u             ; 3.85 kohm, twice xrc2
xcc4 c4 gnd cap_cmim w=13u l=13u               ; 0.25 pF, half xcc2
xqt4 rfb bl et4 gnd npn13G2 Nx=2               ; 0.2 mA, density of xqt2
xrt4 et4 gnd gnd rppd w=1u l=1.32u             ; 410 ohm, twice xrt2
xrfr rfb corr gnd rsil w=0.5u l=194u           ; 2.7 kohm, twice xrf
xcrin corr gnd cap_cmim w=7u l=7u              ; 75 fF, half the input capacitance

* reference filter
xrfilt rep ref gnd rppd w=1u l=38.6u           ; 10 kohm
xcfilt ref gnd cap_cmim w=26u l=26u            ; 1 pF, 16 MHz corner
xcwref ref gnd cparasitic c=4f                 ; 40 um to PA1

.ends tia
