* petwake response: -50 dBm burst of 1 us at 915 MHz from settled bias

.param fclk=195e6 frf=915e6 prf_dbm=-50
.param rf_peak={2 * sqrt(2 * 50 * pow(10, (prf_dbm - 30) / 10))}
.param vhalf={vdd / 2}

.include benches/macro.spice
.include benches/match.spice
.include benches/stimulus.spice
.include sg13g2_stdcell.spice

* Stimulus buffers have their own source, so Vdd carries the macro's current alone.
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}

Ven en_src 0 pwl(0 0 0.1u 0 0.1001u {vdd})
Venv rf_env 0 pwl(0 0 5.1u 0 5.11u 1 6.1u 1 6.11u 0)

.tran 1n 7.2u 0 68p
.save v(data) v(rf_p) v(rf_n)

* READOUT
.meas tran vin_cm_v avg par('(v(rf_p) + v(rf_n)) / 2') from=4.9u to=5.1u
.meas tran data_before_v max v(data) from=4.6u to=5.1u
.meas tran t_high when v(data)=vhalf rise=1 td=5.1u
.meas tran t_low when v(data)=vhalf fall=1 td=6.1u
.meas tran rise_us param='(t_high - 5.1u) * 1e6'
.meas tran fall_us param='(t_low - 6.1u) * 1e6'
* KLU solves the whole macro about 1.7 times faster than the default solver; no .noise runs here.
.options acct klu
.end
