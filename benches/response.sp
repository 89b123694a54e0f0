* petwake response: -50 dBm burst of 1 us at 915 MHz from settled bias

.param fclk=195e6 frf=915e6 prf_dbm=-50
.param rf_peak={2 * sqrt(2 * 50 * pow(10, (prf_dbm - 30) / 10))}
* The burst starts once the co-simulated logic has left its 13-cycle hold-off, about 1.1 us from the start.
.param t_burst=1.2u t_length=1u
.csparam t_burst={t_burst}
.csparam t_end={t_burst + t_length}
.csparam vhalf={vdd / 2}
.csparam vdd_v={vdd}

.include benches/macro.spice
.include benches/ctrl_cosim.spice
.include benches/match.spice
.include benches/stimulus.spice
.include sg13g2_stdcell.spice

* Stimulus buffers have their own source, so Vdd carries the macro's current alone.
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}
Ven en_src 0 {vdd}
Venv rf_env 0 pwl(0 0 {t_burst} 0 {t_burst + 10n} 1 {t_burst + t_length} 1 {t_burst + t_length + 10n} 0)

* The run ends 0.9 us after the burst, so a fall slower than the 0.8 us row leaves no crossing.
.tran 1n {t_burst + t_length + 0.9u} 0 136p
.options method=trap reltol=1e-2 klu acct
.save v(data) v(rf_p) v(rf_n) v(xdut.clk_cmp)

.control
run
* d_cosim ends ngspice before the accounting of .options acct is printed, so it is printed here.
rusage time
let failed = 0

* BEFORE THE BURST
let t_before = t_burst - 0.3u
let input_cm = (v(rf_p) + v(rf_n)) / 2
let vin_cm_v = -1
meas tran vin_cm_v avg input_cm from=$&t_before to=$&t_burst
let data_before_v = -1
meas tran data_before_v max v(data) from=$&t_before to=$&t_burst
let clk_third = -1
meas tran clk_third when v(xdut.clk_cmp)=vhalf rise=3 from=$&t_before to=$&t_burst
if vin_cm_v lt -0.5
  echo "error: input common mode not measured"
  let failed = 1
end
if data_before_v lt -0.5 or data_before_v gt 0.1 * vdd_v
  echo "error: data is not low before the burst (max $&data_before_v V); an unknown logic state reads as half the supply"
  let failed = 1
end
if clk_third lt t_before
  echo "error: clk_cmp does not toggle before the burst"
  let failed = 1
end

* EDGES
let t_high = -1
let t_low = -1
meas tran t_high when v(data)=vhalf rise=1 from=$&t_burst
meas tran t_low when v(data)=vhalf fall=1 from=$&t_end
if t_high lt t_burst
  echo "error: data did not rise after the burst started"
  let failed = 1
end
if t_low lt t_end
  echo "error: data did not fall after the burst ended"
  let failed = 1
end

let time_points = length(time)

echo "vin_cm_v = $&vin_cm_v"
echo "data_before_v = $&data_before_v"
echo "time_points = $&time_points"
if failed eq 0
  let rise_us = (t_high - t_burst) * 1e6
  let fall_us = (t_low - t_end) * 1e6
  echo "rise_us = $&rise_us"
  echo "fall_us = $&fall_us"
end
.endc
.end
