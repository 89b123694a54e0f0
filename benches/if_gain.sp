* if_gain: sampler input to IF4 at 30, 60 and 90 MHz IF
.include sg13g2_stdcell.spice
.include cells/bandgap.spice
.include cells/clkbuf.spice
.include cells/sampler.spice
.include cells/if_stage.spice
.include cells/if_stage_hp.spice
.include cells/ifcore.spice
.include cells/envdet.spice
.include benches/match.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}

* CLOCK AND ENABLE
Vclk clk_stim 0 pulse(0 {vdd} 0 100p 100p {0.5/195e6-100p} {1/195e6})
* No logic is in this bench, so it starts from the operating point with en high and the bias settled.
Ven en_stim 0 {vdd}
xclkbuf clk_s clk_stim vdd_stim 0 sg13g2_buf_4
xenbuf en en_stim vdd_stim 0 sg13g2_buf_4

* RF TONES
* 945, 915 and 885 MHz at -60 dBm each fall on 30, 60 and 90 MHz IF at 195 MHz.
* They start at t_rf, once the chain has settled from its operating point with the clock running; the gains are
* read over the last 15 MHz period, 0.23 us after they start. Starting them at 0.5 us instead of 1 us moved the
* gains by under 0.05 dB and the feedthrough figure by under 0.1 dB at every corner (design notes).
.param t_rf=0.5u
.csparam t_rf={t_rf}
Vtone1 tone1 0 sin(0 0.632m 945e6 {t_rf})
Vtone2 tone2 tone1 sin(0 0.632m 915e6 {t_rf})
Vtone3 tone3 tone2 sin(0 0.632m 885e6 {t_rf})
Rsource tone3 in 50
xmatch in rf_p rf_n rfmatch

* RECEIVE CHAIN
xbg vdd 0 en vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb iref bandgap
xclk vdd 0 en clk_s trk trk_b clk_g clkbuf
xcore vdd 0 rf_p rf_n trk trk_b vcm ib_if1 ib_if2 if2_p if2_n ifcore
xif3 vdd 0 if2_p if2_n if3_p if3_n ib_if3 if_stage
xif4 vdd 0 if3_p if3_n if_p if_n ib_if4 if_stage_hp
xenv vdd 0 if_p if_n ib_env iref sig ref envdet

* LOADS
Cclk_g clk_g 0 40f
Cif_p if_p 0 50f
Cif_n if_n 0 50f
Rvref vref 0 10meg
Cvref vref 0 1p
Cready ready 0 5f
xdbb ib_bb ib_bb 0 0 sg13_lv_nmos w=2u l=1u
Csig sig 0 100f
Cref ref 0 100f

* IF3 AND IF4 WIRE LOADS
.include benches/if_stage_loads.spice

* LOAD RESISTOR REPLICA
* A copy of the IF load at 0.4 V gives its value at the corner, so the tail current can be read from the load drop.
Vreplica replica 0 0.4
xreplica replica 0 0 rppd w=1u l=38u

.tran 66p {t_rf + 0.3u} 0 66p
.options klu method=trap reltol=1e-4
.save v(vdd) v(vref) v(rf_p) v(rf_n) v(if_p) v(if_n) v(xcore.if1_p) v(xcore.if1_n) i(Vreplica)

.control
run
rusage time

* BIAS
let input_cm = (v(rf_p) + v(rf_n)) / 2
let load_drop = 2 * v(vdd) - v(xcore.if1_p) - v(xcore.if1_n)
let t_bias = t_rf - 0.1u
meas tran vin_cm avg input_cm from=$&t_bias to=$&t_rf
meas tran drop avg load_drop from=$&t_bias to=$&t_rf
meas tran ireplica avg i(Vreplica) from=$&t_bias to=$&t_rf
meas tran vref_v avg v(vref) from=$&t_bias to=$&t_rf

* SPECTRA
set nfreqs=64
set fourgridsize=4096
let vin = v(rf_p) - v(rf_n)
let vout = v(if_p) - v(if_n)
fourier 15e6 vin vout
let in_mag = fourier11[1]
let out_mag = fourier12[1]

* CLOCK FEEDTHROUGH
* The fs bin of the RF window also holds the products of each IF tone with its image (IF + (fs - IF) = fs),
* which add to or cancel the feedthrough with the tones' phases. The clock's own component is therefore
* read before the tones start, over 13 periods of fs.
let fs = 195e6
let t_quiet0 = t_rf - 13 / fs
let t_quiet1 = t_rf
let feed_cos = vout * cos(2 * pi * fs * time)
let feed_sin = vout * sin(2 * pi * fs * time)
let feed_re = 0
let feed_im = 0
meas tran feed_re integ feed_cos from=$&t_quiet0 to=$&t_quiet1
meas tran feed_im integ feed_sin from=$&t_quiet0 to=$&t_quiet1
let feed_mag = 2 * sqrt(feed_re * feed_re + feed_im * feed_im) * fs / 13

* FIGURES
if length(in_mag) = 64 and length(out_mag) = 64 and in_mag[61] > 0 and feed_mag > 0
  let gain_30 = db(out_mag[2] / in_mag[63])
  let gain_60 = db(out_mag[4] / in_mag[61])
  let gain_90 = db(out_mag[6] / in_mag[59])
  let gain_least = min(gain_30, min(gain_60, gain_90))
  let if_least = min(out_mag[2], min(out_mag[4], out_mag[6]))
  let fs_below = db(if_least / feed_mag)
  let feed_mv = feed_mag * 1e3
  let fs_rf_mv = out_mag[13] * 1e3
  let vin_mv = in_mag[61] * 1e3
  echo "gain_min_db = $&gain_least"
  echo "gain_30_db = $&gain_30"
  echo "gain_60_db = $&gain_60"
  echo "gain_90_db = $&gain_90"
  echo "fs_below_if_db = $&fs_below"
  echo "fs_at_if4_mv = $&feed_mv"
  echo "fs_bin_with_rf_mv = $&fs_rf_mv"
  echo "vin_915_mv = $&vin_mv"
end
if vin_cm > 0 and ireplica < 0
  let tail = -drop * ireplica / 0.4 * 1e6
  echo "vin_cm_v = $&vin_cm"
  echo "tail_ua = $&tail"
end
.endc
.end
