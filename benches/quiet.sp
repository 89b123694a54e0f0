* quiet: no-signal margin below the comparator threshold, sampler to comparator, clock running, no RF
.include sg13g2_stdcell.spice
.include cells/bandgap.spice
.include cells/clkbuf.spice
.include cells/sampler.spice
.include cells/if_stage.spice
.include cells/if_stage_hp.spice
.include cells/ifcore.spice
.include cells/envdet.spice
.include cells/bbamp.spice
.include cells/comparator.spice
.include benches/match.spice

.param fclk=195e6
* The chain settles from its operating point in the first 0.1 us, and the window is the 0.2 us after it: 39 clock
* periods and three chain decisions. A 0.4 us run with the window from 0.2 us read the margin 1 to 2 mV higher in
* two ss_cold samples, the twin's trip point within 1.1 mV and the fs component within 0.04 mV (design notes).
.param tstop=0.3u
.param swing=25m
* clock_on=0 stops the sampling clock low, which leaves envdet's offset without the detected feedthrough.
.param clock_on=1

* SUPPLIES
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}

* CLOCK AND ENABLE
* No logic is in this bench, so it starts from the operating point with en high and the bias settled.
Vclk clk_stim 0 pulse(0 {vdd * clock_on} 0 100p 100p {0.5/fclk-100p} {1/fclk})
Ven en_stim 0 {vdd}
xclkbuf clk_s clk_stim vdd_stim 0 sg13g2_buf_4
xenbuf en en_stim vdd_stim 0 sg13g2_buf_4

* COMPARATOR CLOCK
* The divider's flip-flop is stood in for by a kit buffer on vdd_stim, 0.2 ns after the clk_s edge, and
* the always-on gate of the macro follows it. clk_cmp rises on every 16th clock edge and stays high for 8.
Vcmp cmp_stim 0 pulse(0 {vdd} {8/fclk+0.2n} 100p 100p {8/fclk-100p} {16/fclk})
xcmpflop clk_cmp_logic cmp_stim vdd_stim 0 sg13g2_buf_1
xcmpgate clk_cmp clk_cmp_logic en vdd 0 sg13g2_and2_1

* TWIN COMPARATOR
* The chain's comparator cannot be swept without a source between bbamp and its inputs, so its offset is read
* on a second instance with its own mismatch draw. Its inputs ramp through bbamp's output impedance around
* the chain's common mode, and it decides on every second clock edge.
Vtwin_clk twin_clk_stim 0 pulse(0 {vdd} 0.2n 100p 100p {1/fclk-100p} {2/fclk})
xtwinbuf twin_clk twin_clk_stim vdd_stim 0 sg13g2_buf_1
Btwin_cm twin_cm 0 V = (v(bb_p) + v(bb_n)) / 2
Vtwin_p twin_src_p twin_cm pwl(0 {-swing/2} {tstop-50n} {swing/2})
Vtwin_n twin_src_n twin_cm pwl(0 {swing/2} {tstop-50n} {-swing/2})
Xtwin_rp twin_src_p twin_p 0 rppd w=1u l=385u
Xtwin_rn twin_src_n twin_n 0 rppd w=1u l=385u
Xtwin_cp twin_p 0 cap_cmim w=20u l=20u
Xtwin_cn twin_n 0 cap_cmim w=20u l=20u
xtwin vdd 0 twin_p twin_n twin_clk twin_q comparator
Xw_twin_p twin_p 0 cparasitic c=5f
Xw_twin_n twin_n 0 cparasitic c=5f
Xw_twin_clk twin_clk 0 cparasitic c=15f
Xw_twin_q twin_q 0 cparasitic c=5f

* SOURCE AND MATCH
* The 50 ohm source is at rest, so the pins see the match and no RF.
Rsource in 0 50
xmatch in rf_p rf_n rfmatch

* RECEIVE PATH
xbias vdd 0 en vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb iref bandgap
xclock vdd 0 en clk_s trk trk_b clk_g clkbuf
xcore vdd 0 rf_p rf_n trk trk_b vcm ib_if1 ib_if2 if2_p if2_n ifcore
xif3 vdd 0 if2_p if2_n if3_p if3_n ib_if3 if_stage
xif4 vdd 0 if3_p if3_n if_p if_n ib_if4 if_stage_hp
xdetector vdd 0 if_p if_n ib_env iref det_sig det_ref envdet
xbaseband vdd 0 det_sig det_ref ib_bb bb_p bb_n bbamp
xdecide vdd 0 bb_p bb_n clk_cmp cmp comparator

* WIRE LOADS
Xw_trk trk 0 cparasitic c=15f
Xw_trk_b trk_b 0 cparasitic c=15f
Xw_clk_g clk_g 0 cparasitic c=20f
Xw_if2_p if2_p 0 cparasitic c=8f
Xw_if2_n if2_n 0 cparasitic c=8f
Xw_if3_p if3_p 0 cparasitic c=8f
Xw_if3_n if3_n 0 cparasitic c=8f
Xw_if_p if_p 0 cparasitic c=10f
Xw_if_n if_n 0 cparasitic c=10f
Xw_det_sig det_sig 0 cparasitic c=5f
Xw_det_ref det_ref 0 cparasitic c=5f
Xw_bb_p bb_p 0 cparasitic c=5f
Xw_bb_n bb_n 0 cparasitic c=5f
Xw_clk_cmp clk_cmp 0 cparasitic c=15f
Xw_cmp cmp 0 cparasitic c=5f
Xw_vcm vcm 0 cparasitic c=10f
Xw_ready ready 0 cparasitic c=10f
Xw_iref iref 0 cparasitic c=10f
Xw_vref vref 0 cparasitic c=10f

* IF3 AND IF4 WIRE LOADS
.include benches/if_stage_loads.spice

* PIN AND LOGIC LOADS
Cif_p if_p 0 50f
Cif_n if_n 0 50f
Rvref vref 0 10meg
Cvref vref 0 1p
Cclk_g clk_g 0 20f $ clock pins of eleven flip-flops
Cready ready 0 3f
Ccmp cmp 0 3f

.tran 66p {tstop} 0 66p
.options klu method=trap reltol=1e-3
.save v(vdd) v(vref) v(if_p) v(if_n) v(bb_p) v(bb_n) v(cmp) v(det_sig) v(det_ref) v(twin_p) v(twin_n) v(twin_q)

.control
* OPERATING POINT
* Newton's method from a zero guess can land in a second DC state of the bandgap (vref near 0.33 V, ready high)
* in some mismatch samples at ss_cold, while an enable transient of such a sample settled at the normal vref.
* There the operating point is taken again from a 10 us transient with every source on, as at power-up with en high.
op
if v(vref) lt 0.5
  echo "note: the operating point gave vref = $&v(vref) V, so it is taken from a transient"
  optran 0 0 0 5n 10u 0
end
run
rusage time
let period = 1 / 195e6
let t0 = 0.1u
let t1 = 0.3u
let vhalf = v(vdd)[0] / 2
let diff = v(bb_p) - v(bb_n)
let detected = v(det_sig) - v(det_ref)
let twin_diff = v(twin_p) - v(twin_n)

* BIAS
let vref_mean = -1
meas tran vref_mean avg v(vref) from=$&t0 to=$&t1
let biased = vref_mean gt 0.5 and vref_mean lt 0.7

* CLOCK AT IF4
* The window holds 39 whole clock periods, so the fs component comes from one fourier coefficient over it.
let if4 = v(if_p) - v(if_n)
let phase = 2 * 3.14159265358979 * time / period
let if4_sine = if4 * sin(phase)
let if4_cosine = if4 * cos(phase)
let fs_sine = 1e9
let fs_cosine = 1e9
meas tran fs_sine integ if4_sine from=$&t0 to=$&t1
meas tran fs_cosine integ if4_cosine from=$&t0 to=$&t1

* NO-SIGNAL LEVEL
* The worst instant comes just after each decision, when the latched comparator loads its inputs unequally.
let worst = 1e9
let detected_mean = 1e9
meas tran worst max diff from=$&t0 to=$&t1
meas tran detected_mean avg detected from=$&t0 to=$&t1

* CHAIN DECISIONS
* clk_cmp rises 0.2 ns after every 16th clock edge. q holds from the decision until the next one, so it is read 10 ns after.
let decisions = 0
let highs = 0
let at_decision = -1e9
let edge = 8 * period + 0.2n
while edge lt t1
  if edge gt t0
    let before = 1e9
    let q_late = -1
    let t_before = edge - 0.1n
    let t_late = edge + 10n
    meas tran before find diff at=$&t_before
    meas tran q_late find v(cmp) at=$&t_late
    if before gt 1e8 or q_late lt -0.5
      let decisions = -1e9
    end
    if before gt at_decision
      let at_decision = before
    end
    let decisions = decisions + 1
    if q_late gt vhalf
      let highs = highs + 1
    end
  end
  let edge = edge + 16 * period
end

* TWIN OFFSET
* The trip point lies between the last low and the first high decision of the rising ramp.
let twin_decisions = 0
let flips = 0
let first_q = -1
let last_q = -1
let previous_q = -1
let previous_input = 0
let trip = 1e9
let edge = 0.2n + 4 * period
while edge + 2 * period lt t1
  let input = 1e9
  let q = -1
  let t_before = edge - 0.1n
  let t_late = edge + 2 * period - 0.3n
  meas tran input find twin_diff at=$&t_before
  meas tran q find v(twin_q) at=$&t_late
  if input gt 1e8 or q lt -0.5
    let twin_decisions = -1e9
  end
  let high = q gt vhalf
  if twin_decisions eq 0
    let first_q = high
  end
  if twin_decisions gt 0 and high ne previous_q
    let flips = flips + 1
    let trip = (input + previous_input) / 2
  end
  let previous_q = high
  let previous_input = input
  let last_q = high
  let twin_decisions = twin_decisions + 1
  let edge = edge + 2 * period
end

* FIGURES
if biased eq 0
  echo "error: vref reads $&vref_mean V, so the chain is not biased as in operation"
end
if biased and worst lt 1e8 and detected_mean lt 1e8 and decisions ge 3 and at_decision gt -1e8
  let no_signal_mv = worst * 1e3
  let decision_mv = at_decision * 1e3
  let detected_mv = detected_mean * 1e3
  echo "no_signal_mv = $&no_signal_mv"
  echo "decision_mv = $&decision_mv"
  echo "detected_mv = $&detected_mv"
  echo "decisions = $&decisions"
  echo "high_decisions = $&highs"
  if fs_sine lt 1e8 and fs_cosine lt 1e8
    let fs_if4_mv = 2 * sqrt(fs_sine^2 + fs_cosine^2) / (t1 - t0) * 1e3
    echo "fs_if4_mv = $&fs_if4_mv"
  else
    echo "error: the fs component at IF4 was not read"
  end
else
  echo "error: the no-signal window was not read"
end
if biased and twin_decisions ge 20 and first_q eq 0 and last_q eq 1 and flips eq 1
  let offset_mv = trip * 1e3
  echo "comparator_offset_mv = $&offset_mv"
  if worst lt 1e8
    let margin_mv = (trip - worst) * 1e3
    let decision_margin_mv = (trip - at_decision) * 1e3
    echo "margin_mv = $&margin_mv"
    echo "decision_margin_mv = $&decision_margin_mv"
  end
else
  echo "error: the twin comparator did not trip once within the ramp ($&flips changes)"
end
.endc
.end
