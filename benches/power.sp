* petwake power: enabled, clock at 195 MHz, no RF

* The run starts from the operating point with en high, so the bias is settled from the start. The
* flip-flops may start in any state (this operating point puts them at 0, with the logic in reset). The
* window opens 0.1 us later, after clk_cmp has toggled, and the hold-off count does not move the mean.
.param fclk=195e6 frf=915e6 rf_peak=0 t_start=0.1u t_end={t_start + 96 / fclk}

.include benches/macro.spice
.include build/petwake_ctrl.spice
.include benches/match.spice
.include benches/stimulus.spice
.include sg13g2_stdcell.spice

* Stimulus buffers have their own source, so Vdd carries the macro's current alone.
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}

Ven en_src 0 {vdd}
Venv rf_env 0 0

.tran 1n {t_end} 0 0.2n
.save i(Vdd) i(Vstim)

* READOUT
* The window is six periods of clk_cmp, so the logic's activity averages out.
.meas tran idd_avg avg i(Vdd) from={t_start} to={t_end}
.meas tran active_uw param='-idd_avg * vdd * 1e6'
.meas tran istim_avg avg i(Vstim) from={t_start} to={t_end}
.meas tran stimulus_uw param='-istim_avg * vdd * 1e6'
* Gear at reltol 1e-3 reads the power of 1e-4 within 0.1%. Trap at 1e-3 stops at 24 ns and gear at 1e-2
* at 11 ns with "timestep too small" (design notes).
* KLU solves the whole macro about 1.7 times faster than the default solver; no .noise runs here.
.options method=gear reltol=1e-3 acct klu
.end
