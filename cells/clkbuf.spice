.subckt clkbuf vdd vss en clk_s trk trk_b clk_g
* Junction areas and perimeters are left at 0 so that the kit model computes them from w and ng.

* POWER-DOWN HEADER
* Short thin-oxide devices leak a few nA per micron at ff_hot, so the delay line and window logic run from a rail that a thick-oxide header opens while en is low.
XPE en_b en vdd vdd sg13_hv_pmos w=0.5u l=0.4u
XNE en_b en vss vss sg13_hv_nmos w=1u l=0.45u
XPH rail en_b vdd vdd sg13_hv_pmos w=60u l=0.4u ng=12 ; about 10 mV at ss_cold
XNH rail en_b vss vss sg13_hv_nmos w=0.3u l=0.45u
XCR rail vss cap_cmim w=36u l=36u ; 2 pF, supplies the edges
Xw4 rail vss cparasitic c=10f
Xw5 en_b vss cparasitic c=3f

* CLOCK GATE
* The clock device sits above the enable device. Below it, clk_s pumps channel charge through the stack node and draws about 35 nA from vdd at ff_hot while en is low.
XPG1 gate_b en vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XPG2 gate_b clk_s vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNG2 gate_b clk_s stack vss sg13_lv_nmos w=0.74u l=0.13u
XNG1 stack en vss vss sg13_lv_nmos w=0.74u l=0.13u
Xw1 gate_b vss cparasitic c=3f

* DELAY LINE
* Long channels set about 1.2 ns with little gate charge. Cold mobility offsets the slow process, so the delay moves only a few percent over the corners.
XND1 delay1 gate_b vss vss sg13_lv_nmos w=0.15u l=0.9u
XPD1 delay1 gate_b rail vdd sg13_lv_pmos w=0.3u l=0.9u
XND2 delay2 delay1 vss vss sg13_lv_nmos w=0.15u l=0.9u
XPD2 delay2 delay1 rail vdd sg13_lv_pmos w=0.3u l=0.9u
XND3 delay3 delay2 vss vss sg13_lv_nmos w=0.15u l=0.9u
XPD3 delay3 delay2 rail vdd sg13_lv_pmos w=0.3u l=0.9u
XND4 delay4 delay3 vss vss sg13_lv_nmos w=0.15u l=0.9u
XPD4 delay4 delay3 rail vdd sg13_lv_pmos w=0.3u l=0.9u

* TRACK WINDOW
* gate_b and its delayed copy overlap for half a period less the delay, about 25%.
XPW1 window_b gate_b rail vdd sg13_lv_pmos w=0.6u l=0.13u
XPW2 window_b delay4 rail vdd sg13_lv_pmos w=0.6u l=0.13u
XNW1 window_b gate_b window_stack vss sg13_lv_nmos w=0.6u l=0.13u
XNW2 window_stack delay4 vss vss sg13_lv_nmos w=0.6u l=0.13u
XNW3 window window_b vss vss sg13_lv_nmos w=0.6u l=0.13u
XPW3 window window_b rail vdd sg13_lv_pmos w=1.2u l=0.13u

* COMPLEMENTARY DRIVE
* The pass gate stands in for the inverter on the other branch to keep trk and trk_b aligned.
XNT1 window_delayed vdd window vss sg13_lv_nmos w=0.45u l=0.13u
XPT1 window_delayed vss window vdd sg13_lv_pmos w=1.05u l=0.13u
XNI1 window_inverted window vss vss sg13_lv_nmos w=0.6u l=0.13u
XPI1 window_inverted window rail vdd sg13_lv_pmos w=1.2u l=0.13u
XNK1 window_inverted window_delayed vss vss sg13_lv_nmos w=0.15u l=0.13u ; alignment latch
XPK1 window_inverted window_delayed rail vdd sg13_lv_pmos w=0.3u l=0.13u
XNK2 window_delayed window_inverted vss vss sg13_lv_nmos w=0.15u l=0.13u
XPK2 window_delayed window_inverted rail vdd sg13_lv_pmos w=0.3u l=0.13u
XNDB trk_b window_delayed vss vss sg13_lv_nmos w=1.5u l=0.13u
XPDB trk_b window_delayed rail vdd sg13_lv_pmos w=2u l=0.13u
XNDT trk window_inverted vss vss sg13_lv_nmos w=1.5u l=0.13u ; heavier load
XPDT trk window_inverted vdd vdd sg13_lv_pmos w=3u l=0.13u ; holds trk high in power-down
XNP trk_b en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; holds trk_b low in power-down
Xw2 trk vss cparasitic c=8f
Xw3 trk_b vss cparasitic c=8f

* LOGIC CLOCK
XNL1 clk_g gate_b vss vss sg13_lv_nmos w=1u l=0.13u
XPL1 clk_g gate_b rail vdd sg13_lv_pmos w=2u l=0.13u
.ends clkbuf
