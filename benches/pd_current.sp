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

* SUPPLY CHARGE
* Fq copies the supply current into Cq, so the simulator integrates the charge with its own method, in step with
* the circuit's charges. The clock's charging currents reach microamperes and cancel over each period, and an
* average of the saved current read 82 to 98 nA at ff_hot for maximum steps of 2.5 to 20 ps. The integrated charge
* read 91.419 to 91.420 nA from 10 to 100 ps (design notes).
Fq 0 qdd Vdd 1
Cq qdd 0 1p
Rq qdd 0 1e15
.ic v(qdd)=0

.tran 1n {t_end} 0 100p
.save i(Vdd) i(Vstim) v(data) v(vref) v(qdd)

* READOUT
* The window is a whole number of clock periods.
.meas tran charge_start find v(qdd) at={t_start}
.meas tran charge_end find v(qdd) at={t_end}
.meas tran idd_na param='-(charge_end - charge_start) * 1e-12 / (t_end - t_start) * 1e9'
.meas tran istim_avg avg i(Vstim) from={t_start} to={t_end}
.meas tran stimulus_ua param='-istim_avg * 1e6'
.meas tran data_max_v max v(data) from={t_start} to={t_end}
.meas tran vref_max_v max v(vref) from={t_start} to={t_end}
* KLU solves the whole macro about 1.7 times faster than the default solver; no .noise runs here.
.options acct klu
.end
