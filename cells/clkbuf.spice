.subckt clkbuf vdd vss en clk_s trk trk_b clk_g
* Junction areas and perimeters are left at 0 so that the kit model computes them from w and ng.

* CLOCK GATE
* clk_s drives the devices at the rails, so the stack node never charges while en is low.
XPG1 gate_b en vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XPG2 gate_b clk_s vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNG1 gate_b en stack vss sg13_lv_nmos w=0.74u l=0.13u
XNG2 stack clk_s vss vss sg13_lv_nmos w=0.74u l=0.13u
Xw1 gate_b vss cparasitic c=3f

* DELAY LINE
* Long channels set about 1.2 ns with little gate charge. Cold mobility offsets the slow process, so the delay moves only a few percent over the corners.
XND1 delay1 gate_b vss vss sg13_lv_nmos w=0.15u l=0.9u
XPD1 delay1 gate_b vdd vdd sg13_lv_pmos w=0.3u l=0.9u
XND2 delay2 delay1 vss vss sg13_lv_nmos w=0.15u l=0.9u
XPD2 delay2 delay1 vdd vdd sg13_lv_pmos w=0.3u l=0.9u
XND3 delay3 delay2 vss vss sg13_lv_nmos w=0.15u l=0.9u
XPD3 delay3 delay2 vdd vdd sg13_lv_pmos w=0.3u l=0.9u
XND4 delay4 delay3 vss vss sg13_lv_nmos w=0.15u l=0.9u
XPD4 delay4 delay3 vdd vdd sg13_lv_pmos w=0.3u l=0.9u

* TRACK WINDOW
* gate_b and its delayed copy overlap for half a period less the delay, about 25%.
XPW1 window_b gate_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XPW2 window_b delay4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNW1 window_b gate_b window_stack vss sg13_lv_nmos w=0.6u l=0.13u
XNW2 window_stack delay4 vss vss sg13_lv_nmos w=0.6u l=0.13u
XNW3 window window_b vss vss sg13_lv_nmos w=0.6u l=0.13u
XPW3 window window_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* COMPLEMENTARY DRIVE
* The pass gate stands in for the inverter on the other branch to keep trk and trk_b aligned.
XNT1 window_delayed vdd window vss sg13_lv_nmos w=0.45u l=0.13u
XPT1 window_delayed vss window vdd sg13_lv_pmos w=1.05u l=0.13u
XNI1 window_inverted window vss vss sg13_lv_nmos w=0.6u l=0.13u
XPI1 window_inverted window vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNK1 window_inverted window_delayed vss vss sg13_lv_nmos w=0.15u l=0.13u ; alignment latch
XPK1 window_inverted window_delayed vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNK2 window_delayed window_inverted vss vss sg13_lv_nmos w=0.15u l=0.13u
XPK2 window_delayed window_inverted vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNDB trk_b window_delayed vss vss sg13_lv_nmos w=1.5u l=0.13u
XPDB trk_b window_delayed vdd vdd sg13_lv_pmos w=2u l=0.13u
XNDT trk window_inverted vss vss sg13_lv_nmos w=1.5u l=0.13u ; heavier load
XPDT trk window_inverted vdd vdd sg13_lv_pmos w=3u l=0.13u
Xw2 trk vss cparasitic c=8f
Xw3 trk_b vss cparasitic c=8f

* LOGIC CLOCK
XNL1 clk_g gate_b vss vss sg13_lv_nmos w=1u l=0.13u
XPL1 clk_g gate_b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends clkbuf
