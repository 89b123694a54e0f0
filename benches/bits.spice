* BIT PATTERN
* A 1 for one bit period from t_bit, then a 0. RF runs only while the 1 lasts.
.param t_period=5u
.csparam t_bit={t_bit}
.csparam t_period={t_period}
.csparam vhalf={vdd / 2}
.csparam vdd_v={vdd}
Venv rf_env 0 pwl(0 0 {t_bit} 0 {t_bit + 10n} 1 {t_bit + t_period} 1 {t_bit + t_period + 10n} 0)

.save v(data) v(rf_p) v(rf_n) v(xdut.clk_cmp)

.control
run
* d_cosim ends ngspice before the accounting of .options acct is printed, so it is printed here.
rusage time
let failed = 0

* BEFORE RF
* The sampler's input common mode, and data and clk_cmp in the last 0.3 us before the burst.
let t_before = t_bit - 0.3u
let input_cm = (v(rf_p) + v(rf_n)) / 2
let vin_cm_v = -1
meas tran vin_cm_v avg input_cm from=$&t_before to=$&t_bit
let data_before_v = -1
meas tran data_before_v max v(data) from=$&t_before to=$&t_bit
let clk_third = -1
meas tran clk_third when v(xdut.clk_cmp)=vhalf rise=3 from=$&t_before to=$&t_bit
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

* BIT CENTRES
let t_first = t_bit + t_period / 2
let t_second = t_first + t_period
let first_v = -1
let second_v = -1
meas tran first_v find v(data) at=$&t_first
meas tran second_v find v(data) at=$&t_second
if first_v lt -0.5 or second_v lt -0.5
  echo "error: data not read at the bit centres"
  let failed = 1
end
if (first_v gt 0.1 * vdd_v and first_v lt 0.9 * vdd_v) or (second_v gt 0.1 * vdd_v and second_v lt 0.9 * vdd_v)
  echo "error: data sits between the rails at a bit centre ($&first_v V, $&second_v V)"
  let failed = 1
end
let bit_count = (1 - (first_v gt vhalf)) + (second_v gt vhalf)

let time_points = length(time)

echo "vin_cm_v = $&vin_cm_v"
echo "data_before_v = $&data_before_v"
echo "first_bit_v = $&first_v"
echo "second_bit_v = $&second_v"
echo "time_points = $&time_points"
.endc
