* model track: tracking bandwidth of the sampler and the noise at its pins from the source and match
* Run by scripts/model_bench.py after the corner's header, the cells and the kit's standard cells.
* The sampler tracks (trk high) and stays closed, so the hold nodes follow the pins through the switches. An ideal
* differential source at the pins gives the transfer from pins to hold nodes (.ac). A second circuit, the 50 ohm
* source through the match onto a second tracking sampler, gives the noise density at its pins (.noise), which
* scripts/model_bench.py weighs with the first circuit's transfer. No KLU here: .noise reads wrong with it.

* SUPPLIES
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtrk trk 0 {vdd}
Vtrk_b trk_b 0 0

* BIAS
xbg vdd 0 en vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb iref bandgap
Rvref vref 0 10meg
Cvref vref 0 1p
Cready ready 0 5f
xdif3 ib_if3 ib_if3 0 0 sg13_lv_nmos w=10u l=1u
xdif4 ib_if4 ib_if4 0 0 sg13_lv_nmos w=10u l=1u
xdenv ib_env ib_env 0 0 sg13_lv_nmos w=2u l=1u
xdbb ib_bb ib_bb 0 0 sg13_lv_nmos w=2u l=1u
xdref iref iref 0 0 sg13_lv_nmos w=4u l=8u

* TRANSFER: ideal drive at the pins
Vs s 0 dc 0 ac 1
Ecm_p cm_p 0 vcm 0 1
Ecm_n cm_n 0 vcm 0 1
Epin_p rf_p cm_p s 0 0.5
Epin_n rf_n cm_n s 0 -0.5
xcore vdd 0 rf_p rf_n trk trk_b vcm ib_if1 ib_if2 if2_p if2_n ifcore
xload if2_p if2_n ifl_p ifl_n 0 cload

* NOISE: 50 ohm source through the match
Vsrc src 0 dc 0 ac 1
Rsource src in 50
xmatch in nrf_p nrf_n rfmatch
xcore2 vdd 0 nrf_p nrf_n trk trk_b vcm ib_if1 ib_if2 if2b_p if2b_n ifcore
xload2 if2b_p if2b_n iflb_p iflb_n 0 cload

* ONE UNIT OF THE HOLD CAPACITOR, sized by scripts/model_bench.py from cells/sampler.spice
Vcs cs_node 0 dc 0 ac 1
Xcs cs_node 0 cap_cmim w={cs_w} l={cs_l}

* IF3's input as the load of IF2
.subckt cload a b c d vss
C1 a vss 20f
C2 b vss 20f
.ends cload
.include benches/match.spice

.control
ac dec 40 1e7 1e10
let track = v(xcore.hold_p, xcore.hold_n) / v(rf_p, rf_n)
let track_db = db(track)
let low_db = track_db[0]
let edge_db = low_db - 3
meas ac track_bandwidth_hz when track_db=edge_db cross=1
let cs_admittance = mag(i(Vcs))
meas ac cs_y find cs_admittance at=1e7
let cs_unit_f = cs_y / (2 * 3.14159265358979 * 1e7)
echo "cs_unit_f = $&cs_unit_f"
let pins = db(v(nrf_p, nrf_n))
meas ac pins_915_db find pins at=915e6
noise v(nrf_p, nrf_n) Vsrc lin 2001 0.4e9 1.6e9
setplot noise1
wrdata track_noise.txt onoise_spectrum
setplot ac1
wrdata track_transfer.txt track
.endc
.end
