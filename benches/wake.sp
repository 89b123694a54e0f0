* petwake wake: enable, 5 us wake-up, bits 1 and 0 at -60 dBm

.param fclk=195e6 frf=915e6 prf_dbm=-60
.param rf_peak={2 * sqrt(2 * 50 * pow(10, (prf_dbm - 30) / 10))}
.param t_bit=5.1u

.include benches/macro.spice
.include benches/ctrl_cosim.spice
.include benches/match.spice
.include benches/stimulus.spice
.include sg13g2_stdcell.spice

* Stimulus buffers have their own source, so Vdd carries the macro's current alone.
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}
Ven en_src 0 pwl(0 0 0.1u 0 0.1001u {vdd})

.include benches/bits.spice
.tran 1n {t_bit + 7.55u} 0 136p
.options method=trap reltol=1e-2 klu acct

.control
if failed eq 0
  echo "bit_errors = $&bit_count"
end
.endc
.end
