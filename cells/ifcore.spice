.subckt ifcore vdd vss rf_p rf_n trk trk_b vcm ib_if1 ib_if2 outp outn

* SAMPLER
xsampler vdd vss rf_p rf_n trk trk_b vcm hold_p hold_n sampler

* FIRST IF STAGE
xif1 vdd vss hold_p hold_n if1_p if1_n ib_if1 if_stage

* SECOND IF STAGE
xif2 vdd vss if1_p if1_n outp outn ib_if2 if_stage
.ends ifcore
