* model match: sampler input level through the match at 902, 915 and 928 MHz
* Run by scripts/model_bench.py after the corner's header, the cells and the kit's standard cells, with
* .param r_side and c_side: each pin's load to ground, from the voltage and current at the pins at 915 MHz in
* chain.sp (the running sampler's admittance at the tone's own frequency). The load changes little across the
* 26 MHz band while the Q = 150 match does, so the band edges are read here from the same 50 ohm source as
* chain.sp, and scripts/model_bench.py takes their levels relative to 915 MHz.
* This deck has no transistor, so it prints a dummy operating point for the log only.

Vs s 0 dc 0 ac 1
Rsource s in 50
xmatch in rf_p rf_n rfmatch
Rside_p rf_p 0 {r_side}
Cside_p rf_p 0 {c_side}
Rside_n rf_n 0 {r_side}
Cside_n rf_n 0 {c_side}
.include benches/match.spice

.control
ac lin 261 902e6 928e6
let pins = mag(v(rf_p, rf_n))
meas ac level_902 find pins at=902e6
meas ac level_915 find pins at=915e6
meas ac level_928 find pins at=928e6
.endc
.end
