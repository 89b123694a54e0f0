* bandgap drift: vref over temperature, box method
.include cells/bandgap.spice
.include sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}

* ENABLE
Ven en_stim 0 {vdd}
xenbuf en en_stim vdd_stim 0 sg13g2_buf_1

* DEVICE UNDER TEST
xbg vdd 0 en vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb ithr bandgap

* CONSUMER DIODES
xd1 ib_if1 ib_if1 0 0 sg13_lv_nmos w=10u l=1u
xd2 ib_if2 ib_if2 0 0 sg13_lv_nmos w=10u l=1u
xd3 ib_if3 ib_if3 0 0 sg13_lv_nmos w=10u l=1u
xd4 ib_if4 ib_if4 0 0 sg13_lv_nmos w=10u l=1u
xd5 ib_env ib_env 0 0 sg13_lv_nmos w=2u l=1u
xd6 ib_bb ib_bb 0 0 sg13_lv_nmos w=2u l=1u
xd7 ithr ithr 0 0 sg13_lv_nmos w=2u l=1u

* PIN AND TAP LOADS
Rvref vref 0 10meg
Rcmp vcm rf_p 100k
Rcmn vcm rf_n 100k
Crfp rf_p 0 0.5p
Crfn rf_n 0 0.5p

.save v(vref)

.control
op
let vref_v = v(vref)
dc temp 85 -40 -5
let n = 0
let n = length(v(vref))
let vmax = vecmax(v(vref))
let vmin = vecmin(v(vref))
let vmean = mean(v(vref))
if n ne 26
  echo "error: temperature sweep incomplete, $&n points"
else
  if vmin lt 0.4
    echo "error: vref left its band in the sweep, minimum $&vmin V"
  else
    let tc_ppm = (vmax - vmin) / (vmean * 125) * 1e6
    echo "tc_ppm = $&tc_ppm"
    let vref_v = op1.vref_v
    echo "vref_v = $&vref_v"
  end
end
.endc
.end
