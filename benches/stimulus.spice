* CLOCK AND ENABLE
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
Xclk_drive clk_s clk_src vdd_stim 0 sg13g2_buf_4
Xen_drive en en_src vdd_stim 0 sg13g2_buf_1

* RF SOURCE
Brf rf_emf 0 V = {rf_peak} * v(rf_env) * sin(2 * pi * {frf} * time)
Rsource rf_emf rf_in 50
Xmatch rf_in rf_p rf_n rfmatch

* MACRO
Xdut vdd 0 rf_p rf_n clk_s en data if_p if_n vref petwake

* LOADS
Cdata data 0 20f
Cif_p if_p 0 50f
Cif_n if_n 0 50f
Cvref vref 0 1p
Rvref vref 0 10Meg
