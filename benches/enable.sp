* bandgap enable: settling of vref and ready after en rises
.include cells/bandgap.spice
.include sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}

* ENABLE
Ven en_stim 0 pwl(0 0 1u 0 1.0001u {vdd})
xenbuf en en_stim vdd_stim 0 sg13g2_buf_1

* DEVICE UNDER TEST
xbg vdd 0 en vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb iref bandgap

.include benches/bandgap_loads.spice

.tran 2n 6u
.save v(vref) v(ready) i(Vdd) i(Viref)

.control
run
let tedge = 1u
let vfinal = v(vref)[length(v(vref)) - 1]
let err = abs(v(vref) - vfinal)
let bad = err gt 0.01 * abs(vfinal)
let tsettle = -1
let n = length(time)
let i = n - 1
while i ge 0
  if bad[i] gt 0
    let tsettle = time[i]
    break
  end
  let i = i - 1
end
if vfinal lt 0.3
  echo "error: vref did not reach its band, final value $&vfinal V"
else
  if tsettle lt tedge
    echo "error: no vref excursion found after the en edge"
  else
    let settle_us = (tsettle - tedge) * 1e6
    echo "settle_us = $&settle_us"
  end
  echo "vref_v = $&vfinal"
end

let tready = -1
meas tran tready when v(ready)=0.6 rise=1 from=1u
if tready gt tedge
  let ready_us = (tready - tedge) * 1e6
  echo "ready_us = $&ready_us"
else
  echo "error: ready never rose"
end

let iavg = 1
meas tran iavg avg i(Vdd) from=5u to=6u
if iavg lt 0
  let idd_ua = -iavg * 1e6
  echo "idd_ua = $&idd_ua"
else
  echo "error: supply current not measured"
end

let iref_avg = -1
meas tran iref_avg avg i(Viref) from=5u to=6u
if iref_avg gt 0
  let iref_ua = iref_avg * 1e6
  echo "iref_ua = $&iref_ua"
else
  echo "error: reference current not measured"
end
rusage time
.endc
.end
