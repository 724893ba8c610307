* Cherry-Hooper post-amplifier

.subckt postamp inp inn outp outn vcc gnd ibias params: rload=100 rfeed=560 rtail1=82 rtail2=82

* bias reference
xqref ibias bl eref gnd npn13G2 Nx=1           ; 50 uA at half the tail current density
xrref eref gnd gnd rppd w=1u l=7.5u            ; 2 kohm, 100 mV degeneration
xqhelp vcc ibias bl gnd npn13G2 Nx=2           ; supplies the tail base currents
xrhelp bl gnd gnd rhigh w=0.5u l=25u           ; 77 kohm, keeps the helper near 10 uA

* transconductance stage
xq1 midn inp e1 gnd npn13G2 Nx=2               ; 0.5 mA each, two emitters halve re
xq2 midp inn e1 gnd npn13G2 Nx=2
xqt1 e1 bl et1 gnd npn13G2 Nx=10               ; 1 mA tail at 82 ohm
xrt1 et1 gnd gnd rppd w=4u l='(rtail1-17)*4.006e-6/260' ; sets the tail current

* transimpedance stage
xq3 chp midn e2 gnd npn13G2 Nx=2               ; 0.5 mA each
xq4 chn midp e2 gnd npn13G2 Nx=2
xqt2 e2 bl et2 gnd npn13G2 Nx=10               ; 1 mA tail at 82 ohm, sets the limited swing
xrt2 et2 gnd gnd rppd w=4u l='(rtail2-17)*4.006e-6/260' ; sets the tail current
xrlp vcc chp gnd rppd w=4u l='(rload-17)*4.006e-6/260' ; load, sets the output common mode
xrln vcc chn gnd rppd w=4u l='(rload-17)*4.006e-6/260'
xrfp chp midn gnd rppd w=2u l='(rfeed-34)*2.006e-6/260' ; feedback, sets the gain
xrfn chn midp gnd rppd w=2u l='(rfeed-34)*2.006e-6/260'

* output followers
xq5 vcc chp outp gnd npn13G2 Nx=1              ; 0.7 mA into two samplers and the sense
xq6 vcc chn outn gnd npn13G2 Nx=1
xqt5 outp bl et5 gnd npn13G2 Nx=7              ; 0.7 mA tail
xrt5 et5 gnd gnd rppd w=2u l=0.64u             ; 117 ohm
xqt6 outn bl et6 gnd npn13G2 Nx=7
xrt6 et6 gnd gnd rppd w=2u l=0.64u
xcwp outp gnd cparasitic c=5f                  ; 50 um to the next stage
xcwn outn gnd cparasitic c=5f

.ends postamp
