* petwake detect: one 5 us bit at -60 dBm from settled bias, read at its centre and one bit later

.param fclk=195e6 frf=915e6 prf_dbm=-60
.param rf_peak={2 * sqrt(2 * 50 * pow(10, (prf_dbm - 30) / 10))}
* RF starts once the co-simulated logic has left its 13-cycle hold-off, about 1.1 us from the start.
.param t_bit=1.2u

.include benches/macro.spice
.include benches/ctrl_cosim.spice
.include benches/match.spice
.include benches/stimulus.spice
.include sg13g2_stdcell.spice

* Stimulus buffers have their own source, so Vdd carries the macro's current alone.
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}
Ven en_src 0 {vdd}

.include benches/bits.spice
.tran 1n {t_bit + 7.55u} 0 136p
.options method=trap reltol=1e-2 klu acct

.control
if failed eq 0
  echo "errors = $&bit_count"
end
.endc
.end
