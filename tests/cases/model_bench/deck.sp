* title of a small deck
.include cells/bbamp.spice
.include sg13g2_stdcell.spice
.include benches/match.spice
Vdd vdd 0 {vdd}
.end
