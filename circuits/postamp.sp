* Cherry-Hooper post-amplifier

.subckt postamp inp inn outp outn vcc gnd ibias params: rload=100 rfeed=560 rtail1=82 rtail2=82

* bias reference
xqref cref bl eref gnd npn13G2 Nx=1            ; 50 uA at half the tail current density
xrref eref gnd gnd rppd w=1u l=7.5u            ; 2 kohm, 100 mV degeneration
xrcref ibias cref gnd rppd w=0.5u l=15.9u      ; 8.2 kohm, holds xqref under BVCEO at the cold corners
xqhelp chelp ibias bl gnd npn13G2 Nx=2         ; supplies the tail base currents
xrchelp vcc chelp gnd rppd w=0.5u l=72.6u      ; 37 kohm, holds xqhelp under BVCEO at fast_hot
xrhelp bl gnd gnd rhigh w=0.5u l=25u           ; 81 kohm, about 11 uA keeps the helper on

* transconductance stage
xq1 c1 inp e1 gnd npn13G2 Nx=2                 ; 0.5 mA each, two emitters halve re
xq2 c2 inn e1 gnd npn13G2 Nx=2
* PA1's inn is the TIA's reference behind 10 kohm, so its pair is held under BVCEO
xrc1 midn c1 gnd rppd w=2u l=4.76u             ; 650 ohm
xrc2 midp c2 gnd rppd w=2u l=4.76u
* Bypassed, because a collector swinging with gm times 650 ohm multiplies Cbc onto the TIA output
xcc1 c1 midn cap_cmim w=26u l=26u              ; 1 pF, 0.25 GHz corner, bottom plate on midn
xcc2 c2 midp cap_cmim w=26u l=26u
xqt1 e1 bl et1 gnd npn13G2 Nx=10               ; 1 mA tail at 82 ohm
xrt1 et1 gnd gnd rppd w=4u l='(rtail1-17)*4.006e-6/260' ; sets the tail current

* transimpedance stage
xq3 chp midn e2 gnd npn13G2 Nx=2               ; 0.5 mA each
xq4 chn midp e2 gnd npn13G2 Nx=2
xqt2 ct2 bl et2 gnd npn13G2 Nx=10              ; 1 mA tail at 82 ohm, sets the limited swing
xrct2 e2 ct2 gnd rppd w=4u l=4.05u             ; 280 ohm, holds xqt2 under BVCEO at fast_hot
xrt2 et2 gnd gnd rppd w=4u l='(rtail2-17)*4.006e-6/260' ; sets the tail current
xrlp vcc chp gnd rppd w=4u l='(rload-17)*4.006e-6/260' ; load, sets the output common mode
xrln vcc chn gnd rppd w=4u l='(rload-17)*4.006e-6/260'
xrfp chp midn gnd rppd w=2u l='(rfeed-34)*2.006e-6/260' ; feedback, sets the gain
xrfn chn midp gnd rppd w=2u l='(rfeed-34)*2.006e-6/260'

* output followers
xq5 vcc chp outp gnd npn13G2 Nx=1              ; 0.7 mA into two samplers and the sense
xq6 vcc chn outn gnd npn13G2 Nx=1
xqt5 ct5 bl et5 gnd npn13G2 Nx=7               ; 0.7 mA tail
xrt5 et5 gnd gnd rppd w=2u l=0.64u             ; 117 ohm
xrct5 outp ct5 gnd rppd w=2u l=5.53u           ; 750 ohm, holds the tail under BVCEO at fast_hot
xqt6 ct6 bl et6 gnd npn13G2 Nx=7
xrt6 et6 gnd gnd rppd w=2u l=0.64u
xrct6 outn ct6 gnd rppd w=2u l=5.53u
xcct5 outp ct5 cap_cmim w=13u l=13u            ; 0.25 pF, 0.85 GHz corner, bottom plate on the tail
xcct6 outn ct6 cap_cmim w=13u l=13u
xcwp outp gnd cparasitic c=5f                  ; 50 um to the next stage
xcwn outn gnd cparasitic c=5f

.ends postamp
