.subckt ifcore vdd vss rf_p rf_n trk trk_b vcm ib_if1 ib_if2 outp outn

* SAMPLER
xsampler vdd vss rf_p rf_n trk trk_b vcm hold_p hold_n sampler
Xw1 hold_p vss cparasitic c=3f
Xw2 hold_n vss cparasitic c=3f

* FIRST IF STAGE
xif1 vdd vss hold_p hold_n if1_p if1_n ib_if1 if_stage
Xw3 if1_p vss cparasitic c=3f
Xw4 if1_n vss cparasitic c=3f

* SECOND IF STAGE
xif2 vdd vss if1_p if1_n outp outn ib_if2 if_stage
.ends ifcore
