* petwake pd_current: en low, clock toggling at 198 MHz

.param fclk=198e6 frf=915e6 rf_peak=0 t_start=0.05u t_end={t_start + 40 / fclk}

.include benches/macro.spice
.include build/petwake_ctrl.spice
.include benches/match.spice
.include benches/stimulus.spice
.include sg13g2_stdcell.spice

* Stimulus buffers have their own source, so Vdd carries the macro's current alone.
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}

Ven en_src 0 0
Venv rf_env 0 0

.tran 1n {t_end} 0 10p
.save i(Vdd) i(Vstim) v(data) v(vref)

* READOUT
* The clock's charging currents reach microamperes, so the window is a whole number of periods at a fine step.
* The figure is not converged in the step (20 / 10 / 5 / 2.5 ps read 92 / 84 / 89 / 98 nA, design notes).
.meas tran idd_avg avg i(Vdd) from={t_start} to={t_end}
.meas tran idd_na param='-idd_avg * 1e9'
.meas tran istim_avg avg i(Vstim) from={t_start} to={t_end}
.meas tran stimulus_ua param='-istim_avg * 1e6'
.meas tran data_max_v max v(data) from={t_start} to={t_end}
.meas tran vref_max_v max v(vref) from={t_start} to={t_end}
* KLU solves the whole macro about 1.7 times faster than the default solver; no .noise runs here.
.options acct klu
.end
