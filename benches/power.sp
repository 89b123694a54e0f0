* petwake power: enabled, clock at 195 MHz, no RF

.param fclk=195e6 frf=915e6 rf_peak=0

.include benches/macro.spice
.include build/petwake_ctrl.spice
.include benches/match.spice
.include benches/stimulus.spice
.include sg13g2_stdcell.spice

* Stimulus buffers have their own source, so Vdd carries the macro's current alone.
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}

Ven en_src 0 pwl(0 0 0.1u 0 0.1001u {vdd})
Venv rf_env 0 0

.tran 1n 2.7u 0 0.2n
.save i(Vdd) i(Vstim)

* READOUT
* The window is six periods of clk_cmp, so the logic's activity averages out.
.meas tran idd_avg avg i(Vdd) from=2.2u to={2.2u + 96 / fclk}
.meas tran active_uw param='-idd_avg * vdd * 1e6'
.meas tran istim_avg avg i(Vstim) from=2.2u to={2.2u + 96 / fclk}
.meas tran stimulus_uw param='-istim_avg * vdd * 1e6'
* KLU solves the whole macro about 1.7 times faster than the default solver; no .noise runs here.
.options acct klu
.end
