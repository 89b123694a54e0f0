* model band: IF gain and band edges from the hold nodes to IF3 and IF4 (.ac), and the IF chain's output noise (.noise)
* Run by scripts/model_bench.py after the corner's header, the cells and the kit's standard cells.
* The sampler holds (trk low), and two ideal sources drive the hold nodes differentially about vcm, so the
* response and the noise are those of IF1 to IF4 loaded as in the chain, without the sampler, whose noise the
* model takes as kT/Cs and the folded source noise. No KLU here: .noise reads wrong with it.

* SUPPLIES
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtrk trk 0 0
Vtrk_b trk_b 0 {vdd}

* DRIVE AT THE HOLD NODES
Vs s 0 dc 0 ac 1
Ecm_p cm_p 0 vcm 0 1
Ecm_n cm_n 0 vcm 0 1
Ehold_p xcore.hold_p cm_p s 0 0.5
Ehold_n xcore.hold_n cm_n s 0 -0.5

* PINS AT REST
Rpin_p rf_p 0 10meg
Rpin_n rf_n 0 10meg

* RECEIVE CHAIN
xbg vdd 0 en vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb iref bandgap
xcore vdd 0 rf_p rf_n trk trk_b vcm ib_if1 ib_if2 if2_p if2_n ifcore
xif3 vdd 0 if2_p if2_n if3_p if3_n ib_if3 if_stage
xif4 vdd 0 if3_p if3_n if_p if_n ib_if4 if_stage_hp
xenv vdd 0 if_p if_n ib_env iref sig ref envdet

* LOADS
Cif_p if_p 0 50f
Cif_n if_n 0 50f
Rvref vref 0 10meg
Cvref vref 0 1p
Cready ready 0 5f
xdbb ib_bb ib_bb 0 0 sg13_lv_nmos w=2u l=1u
Csig sig 0 100f
Cref ref 0 100f
.include benches/if_stage_loads.spice

.control
ac dec 40 1e5 1e10
let gain = db(v(if_p, if_n))
meas ac peak_db max gain
let edge_db = peak_db - 3
meas ac highpass_total_hz when gain=edge_db cross=1
meas ac lowpass_total_hz when gain=edge_db cross=2
meas ac gain_30_db find gain at=30e6
meas ac gain_60_db find gain at=60e6
meas ac gain_90_db find gain at=90e6
* IF1 to IF3 alone, and IF4 against IF3, which holds IF4's own low-band cut
let gain3 = db(v(if3_p, if3_n))
meas ac peak3_db max gain3
let edge3_db = peak3_db - 3
meas ac highpass3_total_hz when gain3=edge3_db cross=1
meas ac lowpass3_total_hz when gain3=edge3_db cross=2
let stage4 = db(v(if_p, if_n) / v(if3_p, if3_n))
meas ac stage4_peak_db max stage4
let edge4_db = stage4_peak_db - 3
meas ac if4_low_edge_hz when stage4=edge4_db cross=1
* envdet's gates sit behind its AC coupling (about 2 MHz), so the noise that the detector squares is read there,
* and scripts/model_bench.py refers it to IF4 with the gates' share of the IF4 tone at 60 MHz.
let gate_share = mag(v(xenv.g1, xenv.g2) / v(if_p, if_n))
meas ac gate_share_60 find gate_share at=60e6
* The spectra of the output noise are written for scripts/model_bench.py, which integrates them.
noise v(if_p, if_n) Vs dec 40 1e5 1e10
setplot noise1
wrdata band_noise.txt onoise_spectrum inoise_spectrum
noise v(xenv.g1, xenv.g2) Vs dec 40 1e5 1e10
setplot noise3
wrdata band_gate_noise.txt onoise_spectrum
.endc
.end
