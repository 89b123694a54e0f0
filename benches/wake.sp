* petwake wake: enable, 5 us wake-up, bits 1 and 0 at -60 dBm

.param fclk=195e6 frf=915e6 prf_dbm=-60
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
Venv rf_env 0 pwl(0 0 5.1u 0 5.11u 1 10.1u 1 10.11u 0)

* RF runs only while bit 1 lasts, and the maximum step is 1/16 of its period.
.tran 1n 12.65u 0 68p
.save v(data) v(rf_p) v(rf_n)

* READOUT
.meas tran vin_cm_v avg par('(v(rf_p) + v(rf_n)) / 2') from=4.9u to=5.1u
.meas tran data_before_v max v(data) from=4.6u to=5.1u
.meas tran bit1_v find v(data) at=7.6u
.meas tran bit2_v find v(data) at=12.6u
.meas tran received_bit1 param='bit1_v > vhalf'
.meas tran received_bit2 param='bit2_v > vhalf'
.meas tran bit_errors param='(1 - received_bit1) + received_bit2'
* KLU solves the whole macro about 1.7 times faster than the default solver; no .noise runs here.
.options acct klu
.end
