* bandgap drift: vref over temperature, box method
.include cells/bandgap.spice
.include sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}

* ENABLE
* en rises at 0.1 us in the transient that finds the settled state, and stays high in the sweep.
Ven en_stim 0 dc {vdd} pwl(0 0 0.1u 0 0.1001u {vdd})
xenbuf en en_stim vdd_stim 0 sg13g2_buf_1

* DEVICE UNDER TEST
xbg vdd 0 en vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb iref bandgap

.include benches/bandgap_loads.spice

.save v(vref) i(Viref)

.control
* SETTLED STATE
* The state at the corner temperature comes from an enable transient. A DC operating point can rest on an
* unstable half-started state of the core (seen at ss_cold), which a transient leaves within a microsecond.
tran 2n 5u
let vref_v = v(vref)[length(v(vref)) - 1]
let iref_ua = i(Viref)[length(i(Viref)) - 1] * 1e6

* SWEEP
* Reset first. A sweep that follows another analysis in the same session can land on points that no
* fresh solution gives (seen after the operating point fell back to ngspice's transient method at -40 C).
reset
dc temp 85 -40 -5
let n = 0
let n = length(v(vref))
let vmax = vecmax(v(vref))
let vmin = vecmin(v(vref))
let vmean = mean(v(vref))
let vref_v = tran1.vref_v
let iref_ua = tran1.iref_ua
if n ne 26
  echo "error: temperature sweep incomplete, $&n points"
else
  if vmin lt 0.4
    echo "error: vref left its band in the sweep, minimum $&vmin V"
  else
    * The settled state must lie on the swept curve, else the sweep followed another state.
    if vref_v gt vmax + 1e-3
      echo "error: settled vref $&vref_v V lies above the sweep"
    else
      if vref_v lt vmin - 1e-3
        echo "error: settled vref $&vref_v V lies below the sweep"
      else
        let tc_ppm = (vmax - vmin) / (vmean * 125) * 1e6
        echo "tc_ppm = $&tc_ppm"
        echo "vref_v = $&vref_v"
        echo "iref_ua = $&iref_ua"
      end
    end
  end
end
rusage time
.endc
.end
