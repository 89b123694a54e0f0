.subckt petwake_ctrl clk en ready cmp clk_cmp data vdd vss

* INPUT BRIDGES
* One threshold at half the supply, because a band on the clock gives Icarus two edges.
abridge_in [clk en ready cmp] [clk_d en_d ready_pin_d cmp_d] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p

* RESET HOLD
* ready is held low for the first 20 ns. ngspice starts the Icarus inputs at 0 and applies en and
* ready together at time zero, so a bench that starts from its operating point with en high would
* give the flip-flops no reset edge. The hold stands for the power-down before every enable.
Vhold hold 0 pwl(0 0 20n 0 20.03n {vdd})
abridge_hold [hold] [hold_d] ctrl_adc
aready [ready_pin_d hold_d] ready_d ctrl_and
.model ctrl_and d_and rise_delay=1p fall_delay=1p

* GATE NETLIST
actrl [clk_d en_d ready_d cmp_d] [clk_cmp_d data_d] null ctrl_icarus
.model ctrl_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/petwake_ctrl.vvp"]

* OUTPUT BRIDGES
* Outputs drive the always-on gates at the corner's supply, and an unknown shows as half of it.
abridge_out [clk_cmp_d data_d] [clk_cmp data] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=30p t_fall=30p

.ends petwake_ctrl
