* Supplies, bias, codes, clock and loads of the model-fit benches

* supplies
vsupply vcc 0 dc {vcc_chip}
vlogic vdd 0 dc {vdd_chip}
vpd pdbias 0 dc {vcc_chip}

* bias branches as the bias block sources them
ibias_tia vcc b_tia dc 50u
ibias_pa1 vcc b_pa1 dc 50u
ibias_pa2 vcc b_pa2 dc 50u
ibias_ofs vcc b_ofs dc 50u
ibias_se vcc b_se dc 50u
ibias_so vcc b_so dc 50u
ibias_de vcc b_de dc 50u
ibias_do vcc b_do dc 50u
ibias_ck vcc b_ck dc 50u
rbias_tia vcc b_tia 1meg
rbias_pa1 vcc b_pa1 1meg
rbias_pa2 vcc b_pa2 1meg
rbias_ofs vcc b_ofs 1meg
rbias_se vcc b_se 1meg
rbias_so vcc b_so 1meg
rbias_de vcc b_de 1meg
rbias_do vcc b_do 1meg
rbias_ck vcc b_ck 1meg

* both DACs at code 64
vone one 0 dc {vdd_chip}
rce0 0 ce0 1k
rce1 0 ce1 1k
rce2 0 ce2 1k
rce3 0 ce3 1k
rce4 0 ce4 1k
rce5 0 ce5 1k
rce6 one ce6 1k
rco0 0 co0 1k
rco1 0 co1 1k
rco2 0 co2 1k
rco3 0 co3 1k
rco4 0 co4 1k
rco5 0 co5 1k
rco6 one co6 1k

* 8 GHz clock from 50 ohm with 20 ps edges, held with clk8p high until t_clock
vclkp clksp 0 pulse({vcc_chip} {vcc_chip - 0.5} {t_clock} 20p 20p 42.5p 125p)
vclkn clksn 0 pulse({vcc_chip - 0.5} {vcc_chip} {t_clock} 20p 20p 42.5p 125p)
rclkp clksp clk8p 50
rclkn clksn clk8n 50
xtermp clk8p vcc 0 rppd w=10u l=1.66u    $ 50 ohm on-chip termination as the lane has it
xtermn clk8n vcc 0 rppd w=10u l=1.66u
xw_k8p clk8p 0 cparasitic c=8f    $ pins to one clock buffer, 80 um
xw_k8n clk8n 0 cparasitic c=8f    $ pins to one clock buffer, 80 um

* sampler outputs, each loaded by a voter input pair with a resistor tail of
* about 1 mA, which keeps a DC path in the tail through every solver step
xlep lep evp le 0 npn13G2 Nx=1
xlen len evn le 0 npn13G2 Nx=1
rlep vcc lep 260
rlen vcc len 260
rle le 0 {(vcc_chip - 1.0) * 1k}
xlop lop odp lo 0 npn13G2 Nx=1
xlon lon odn lo 0 npn13G2 Nx=1
rlop vcc lop 260
rlon vcc lon 260
rlo lo 0 {(vcc_chip - 1.0) * 1k}
