* Offset correction loop

.subckt offset_loop inp inn corr vcc gnd ibias

* bias reference
xmref ibias ibias gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=2.4p ad=2.4p ps=20.96u pd=20.96u ; 50 uA reference
xmtail tail ibias gnd gnd sg13_hv_nmos w=1u l=10u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; 0.5 uA, 1/100 of the reference

* sense filters
xrfp inp fp gnd rhigh w=0.5u l=53u             ; 160 kohm
xcfp fp gnd cap_cmim w=26u l=26u               ; 1 pF, 1 MHz corner
xrfn inn fn gnd rhigh w=0.5u l=53u
xcfn fn gnd cap_cmim w=26u l=26u

* integrator
xm1 d1 fp tail gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; weak inversion for low gm
xm2 x fn tail gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm3 d1 d1 vcc vcc sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u ; mirror load, long for output resistance
xm4 x d1 vcc vcc sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xcint x vcc cap_cmim w=36.5u l=36.5u           ; 2 pF, sets the crossing

* correction current
xm5 corr x s5 vcc sg13_hv_pmos w=20u l=1u ng=2 as=4.8p ad=4.8p ps=29.92u pd=29.92u ; up to 60 uA into the replica
xrs vcc s5 gnd rppd w=1u l=38.6u                 ; 10 kohm degeneration sets the output gm
xcwc corr gnd cparasitic c=10f                 ; 100 um to the TIA replica

.ends offset_loop
