* threshold: IF4 amplitude at which bbamp's outputs cross, envdet biased from the bandgap as in the macro
.include cells/bandgap.spice
.include cells/envdet.spice
.include cells/bbamp.spice
.include cells/comparator.spice

.param fif=60e6
.param amp_low=60m
.param amp_high=200m
.param thold=0.6u
.param tramp=3u
.csparam fif={fif}
.csparam amp_low={amp_low}
.csparam thold={thold}
.csparam tramp={tramp}

* SUPPLIES
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vclk clk 0 0

* IF4 TONE
* The differential amplitude holds at amp_low for thold, then ramps up to amp_high and back down, tramp each way.
* Each side sits behind a load resistor as drawn in if_stage, at IF4's output bias, with the pin's probe load.
Vamp amp 0 pwl(0 {amp_low} {thold} {amp_low} {thold + tramp} {amp_high} {thold + 2 * tramp} {amp_low})
Bsrc_p src_p 0 V = v(vdd) - 0.45 + 0.5 * v(amp) * sin(2 * 3.14159265358979 * fif * time)
Bsrc_n src_n 0 V = v(vdd) - 0.45 - 0.5 * v(amp) * sin(2 * 3.14159265358979 * fif * time)
Xload_p src_p if_p 0 rppd w=1u l=38u
Xload_n src_n if_n 0 rppd w=1u l=38u
Cif_p if_p 0 50f
Cif_n if_n 0 50f
Xw_if_p if_p 0 cparasitic c=16f $ IF4 drains and route
Xw_if_n if_n 0 cparasitic c=16f

* BIAS
xbg vdd 0 en vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb iref bandgap
xd1 ib_if1 ib_if1 0 0 sg13_lv_nmos w=10u l=1u
xd2 ib_if2 ib_if2 0 0 sg13_lv_nmos w=10u l=1u
xd3 ib_if3 ib_if3 0 0 sg13_lv_nmos w=10u l=1u
xd4 ib_if4 ib_if4 0 0 sg13_lv_nmos w=10u l=1u
Rvref vref 0 10meg
Cvref vref 0 1p
Rcm vcm 0 100meg
Cready ready 0 10f
Xw_iref iref 0 cparasitic c=10f

* DETECTOR, BASEBAND AMPLIFIER AND COMPARATOR
* The comparator is held in precharge, the state in which it loads bbamp for most of a clk_cmp period.
xenv vdd 0 if_p if_n ib_env iref sig ref envdet
xbb vdd 0 sig ref ib_bb bb_p bb_n bbamp
xcmp vdd 0 bb_p bb_n clk q comparator
Xw_sig sig 0 cparasitic c=5f
Xw_ref ref 0 cparasitic c=5f
Xw_bb_p bb_p 0 cparasitic c=5f
Xw_bb_n bb_n 0 cparasitic c=5f
Cq q 0 5f

.tran 0.5n 6.6u 0 1.4n
* Trap stopped on a too small timestep at if_p in one ff_hot sample. Gear read the same crossing within 0.1 mV.
* A 1.4 ns maximum step (12 points per period of the tone) reads the crossing 0.2 to 0.3 mV above a 0.7 ns step at
* tt, ss_cold and ff_hot, at about 60% of the CPU (design notes).
.options method=gear reltol=1e-3
.save v(amp) v(if_p) v(if_n) v(bb_p) v(bb_n) v(vref) v(sig) v(ref) v(xenv.vb) v(xenv.bottom)

.control
* OPERATING POINT
* In some mismatch samples at ss_cold Newton's method lands in the bandgap's second DC state (vref near 0.33 V).
* The operating point is then taken from a 10 us transient with every source on, as at power-up with en high.
op
if v(vref) lt 0.5
  echo "note: the operating point gave vref = $&v(vref) V, so it is taken from a transient"
  optran 0 0 0 5n 10u 0
  op
end
let iref_ua = abs(@n.xbg.xcore.xmth.nsg13_lv_pmos[ids]) * 1e6
let vref_op = v(vref)
let split_mv = (v(xenv.vb) - v(xenv.bottom)) * 1e3
let rest_mv = (v(sig) - v(ref)) * 1e3

* HEADROOMS
* Each is |vds| less |vdss| of a device that must stay saturated, at the operating point.
let headroom_vb_feed = abs(@n.xenv.xmfo.nsg13_lv_pmos[vds]) - abs(@n.xenv.xmfo.nsg13_lv_pmos[vdss])
let headroom_vb_bias = abs(@n.xenv.xmpout.nsg13_lv_pmos[vds]) - abs(@n.xenv.xmpout.nsg13_lv_pmos[vdss])
let headroom_string_sink = @n.xenv.xmrs.nsg13_lv_nmos[vds] - @n.xenv.xmrs.nsg13_lv_nmos[vdss]
let headroom_sig_sink = @n.xenv.xmsink1.nsg13_lv_nmos[vds] - @n.xenv.xmsink1.nsg13_lv_nmos[vdss]
let headroom_ref_sink = @n.xenv.xmrsink1.nsg13_lv_nmos[vds] - @n.xenv.xmrsink1.nsg13_lv_nmos[vdss]
let headroom_detector = @n.xenv.xmdet1.nsg13_lv_nmos[vds] - @n.xenv.xmdet1.nsg13_lv_nmos[vdss]
let headroom_replica = @n.xenv.xmrep2.nsg13_lv_nmos[vds] - @n.xenv.xmrep2.nsg13_lv_nmos[vdss]
let headroom_iref_source = abs(@n.xbg.xcore.xmth.nsg13_lv_pmos[vds]) - abs(@n.xbg.xcore.xmth.nsg13_lv_pmos[vdss])
let headroom_bbamp_tail = @n.xbb.xmtail1a.nsg13_lv_nmos[vds] - @n.xbb.xmtail1a.nsg13_lv_nmos[vdss]
let headroom_min = 1e9
foreach name headroom_vb_feed headroom_vb_bias headroom_string_sink headroom_sig_sink headroom_ref_sink headroom_detector headroom_replica headroom_iref_source headroom_bbamp_tail
  if $name lt headroom_min
    let headroom_min = $name
  end
end

* OPERATING POINT FIGURES
echo "iref_ua = $&iref_ua"
echo "vref_v = $&vref_op"
echo "split_mv = $&split_mv"
echo "rest_mv = $&rest_mv"
let value = headroom_vb_feed * 1e3
echo "headroom_vb_feed_mv = $&value"
let value = headroom_vb_bias * 1e3
echo "headroom_vb_bias_mv = $&value"
let value = headroom_string_sink * 1e3
echo "headroom_string_sink_mv = $&value"
let value = headroom_sig_sink * 1e3
echo "headroom_sig_sink_mv = $&value"
let value = headroom_ref_sink * 1e3
echo "headroom_ref_sink_mv = $&value"
let value = headroom_detector * 1e3
echo "headroom_detector_mv = $&value"
let value = headroom_replica * 1e3
echo "headroom_replica_mv = $&value"
let value = headroom_iref_source * 1e3
echo "headroom_iref_source_mv = $&value"
let value = headroom_bbamp_tail * 1e3
echo "headroom_bbamp_tail_mv = $&value"
let value = headroom_min * 1e3
echo "headroom_min_mv = $&value"

* RAMP
tran 0.5n 6.6u 0 1.4n
rusage time
let out = v(bb_p) - v(bb_n)
let diff = v(if_p) - v(if_n)
let tup = 1e9
let tdown = 1e9
meas tran tup when out=0 rise=1 from=$&thold
meas tran tdown when out=0 fall=1 from=$&thold
let amp_up = -1
let amp_down = -1
meas tran amp_up find v(amp) at=$&tup
meas tran amp_down find v(amp) at=$&tdown
let out_start = 1
let out_top = -1
let t_start = thold - 20n
let t_top = thold + tramp
meas tran out_start find out at=$&t_start
meas tran out_top find out at=$&t_top

* LOADED AMPLITUDE
* The tone at the nodes is read over the last 30 periods of the hold, against the source's amplitude there.
let t0 = thold - 30 / fif
let w = 2 * 3.14159265358979 * fif
let in_phase = diff * sin(w * time)
let quadrature = diff * cos(w * time)
let sine_part = 0
let cosine_part = 0
meas tran sine_part integ in_phase from=$&t0 to=$&thold
meas tran cosine_part integ quadrature from=$&t0 to=$&thold
let loaded_v = 2 * sqrt(sine_part^2 + cosine_part^2) / (thold - t0)
let loading = loaded_v / amp_low

* FIGURES
echo "loading = $&loading"
if out_start ge 0 or out_top le 0
  echo "error: bbamp's output did not cross within the ramp ($&out_start V at the start, $&out_top V at the top)"
else
  if amp_up lt 0 or amp_down lt 0 or tup gt 1 or tdown gt 1 or loading lt 0.5 or loading gt 1.01
    echo "error: the crossings were not read (up $&amp_up V, down $&amp_down V, loading $&loading)"
  else
    let threshold_mv = loading * (amp_up + amp_down) / 2 * 1e3
    let lag_mv = loading * (amp_up - amp_down) / 2 * 1e3
    echo "threshold_mv = $&threshold_mv"
    echo "threshold_lag_mv = $&lag_mv"
  end
end
.endc
.end
