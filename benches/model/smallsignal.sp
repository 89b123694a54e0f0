* model smallsignal: bbamp gain, bandwidth and bbamp's own threshold referred to the detector output
* Run by scripts/model_bench.py after the corner's header, the cells and the kit's standard cells.
* envdet at rest sets the common mode of sig and ref. Two behavioural sources drive bbamp with that common mode
* and a differential input d, so the d at which bbamp's outputs cross is the threshold of bbamp alone, without
* envdet's own sig - ref, which detector.sp reads. The gain is the slope there, and the bandwidth comes from .ac
* at d = 0. The comparator loads bbamp as in the chain, in precharge.
* The operating point also gives gm/Id of the devices whose mismatch the offset estimate weighs.

* SUPPLIES
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vclk clk 0 0

* DETECTOR AT REST
Vif if_x 0 {vdd - 0.4}
xbg vdd 0 en vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb iref bandgap
xenv vdd 0 if_x if_x ib_env iref sig ref envdet

* DIFFERENTIAL INPUT
Vd d 0 dc 0 ac 1 pwl(0 -40m 40u 80m 80u -40m)
Bsig bsig 0 V = 0.5 * (v(sig) + v(ref)) + 0.5 * v(d)
Bref bref 0 V = 0.5 * (v(sig) + v(ref)) - 0.5 * v(d)

* BASEBAND AMPLIFIER AND COMPARATOR
xbb vdd 0 bsig bref ib_bb bb_p bb_n bbamp
xcmp vdd 0 bb_p bb_n clk q comparator
Cq q 0 5f
Rvref vref 0 10meg
Cvref vref 0 1p
Cready ready 0 5f
xd1 ib_if1 ib_if1 0 0 sg13_lv_nmos w=10u l=1u
xd2 ib_if2 ib_if2 0 0 sg13_lv_nmos w=10u l=1u
xd3 ib_if3 ib_if3 0 0 sg13_lv_nmos w=10u l=1u
xd4 ib_if4 ib_if4 0 0 sg13_lv_nmos w=10u l=1u
Rcm vcm 0 100meg

.control
op
let detector_gm_id = @n.xenv.xmdet1.nsg13_lv_nmos[gm] / @n.xenv.xmdet1.nsg13_lv_nmos[ids]
echo "detector_gm_id = $&detector_gm_id"
let sink_gm_id = @n.xenv.xmsink1.nsg13_lv_nmos[gm] / @n.xenv.xmsink1.nsg13_lv_nmos[ids]
let first_gm = @n.xbb.xm1a.nsg13_lv_nmos[gm]
let first_gm_id = first_gm / @n.xbb.xm1a.nsg13_lv_nmos[ids]
let tail_gm_id = @n.xbb.xmtail1a.nsg13_lv_nmos[gm] / @n.xbb.xmtail1a.nsg13_lv_nmos[ids]
echo "sink_gm_id = $&sink_gm_id"
* the reference mirrors behind the replica's split: the bandgap's PMOS copy and envdet's string sink
let reference_gm_id = @n.xbg.xcore.xmth.nsg13_lv_pmos[gm] / abs(@n.xbg.xcore.xmth.nsg13_lv_pmos[ids])
let string_gm_id = @n.xenv.xmrs.nsg13_lv_nmos[gm] / @n.xenv.xmrs.nsg13_lv_nmos[ids]
echo "reference_mirror_gm_id = $&reference_gm_id"
echo "string_sink_gm_id = $&string_gm_id"
echo "first_stage_gm_s = $&first_gm"
echo "first_stage_gm_id = $&first_gm_id"
echo "first_tail_gm_id = $&tail_gm_id"
* THRESHOLD AND GAIN
* A slow ramp up and down in one transient, not a .dc sweep: at ss_cold the sweep's second point fell into the
* bandgap's zero-current state. The threshold is the mean of the inputs at the up and down crossings, where
* bbamp's lag cancels, and the gain is the output's slope over the input's at the up crossing.
tran 20n 80u
let out = v(bb_p) - v(bb_n)
meas tran t_up when out=0 rise=1
meas tran t_down when out=0 fall=1 from=40u
meas tran vd_up find v(d) at=t_up
meas tran vd_down find v(d) at=t_down
let bbamp_threshold_v = (vd_up + vd_down) / 2
let lag_v = (vd_up - vd_down) / 2
let slope = deriv(out)
meas tran slope_up find slope at=t_up
let bbamp_gain = slope_up / 3e3
meas tran vref_low min v(vref)
if vref_low lt 0.4
  echo "error: the bandgap was off during the ramp"
end
echo "bbamp_threshold_v = $&bbamp_threshold_v"
echo "threshold_lag_v = $&lag_v"
echo "bbamp_gain = $&bbamp_gain"
ac dec 40 1e3 1e9
let gain_db = db(v(bb_p, bb_n))
let low_db = gain_db[0]
let edge_db = low_db - 3
meas ac bbamp_total_hz when gain_db=edge_db cross=1
let first_stage = db(v(xbb.mid1p, xbb.mid1n))
let first_low = first_stage[0]
let first_db = first_low
echo "first_stage_gain_db = $&first_db"
.endc
.end
