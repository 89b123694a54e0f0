.include cells/ifcore.spice

.subckt petwake vdd vss rf_p rf_n clk_s en data if_p if_n vref

* BIAS
Xbias vdd vss en vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb iref bandgap

* CLOCK
Xclock vdd vss en clk_s trk trk_b clk_g clkbuf

* RECEIVE PATH
Xcore vdd vss rf_p rf_n trk trk_b vcm ib_if1 ib_if2 if2_p if2_n ifcore
Xif3 vdd vss if2_p if2_n if3_p if3_n ib_if3 if_stage
Xif4 vdd vss if3_p if3_n if_p if_n ib_if4 if_stage_hp
Xdetector vdd vss if_p if_n ib_env iref det_sig det_ref envdet
Xbaseband vdd vss det_sig det_ref ib_bb bb_p bb_n bbamp
Xdecide vdd vss bb_p bb_n clk_cmp cmp comparator

* LOGIC RAIL
* The header is thick oxide so the logic leaks nothing in power-down, and the clamp keeps its rail from floating.
Xen_b en_b en vdd vss sg13g2_inv_1
Xheader vdd_logic en_b vdd vdd sg13_hv_pmos w=8u l=0.45u ng=4
Xclamp vdd_logic en_b vss vss sg13_lv_nmos w=1u l=0.13u
Xdecap vdd_logic vss cap_cmim w=30u l=30u
Xcontrol clk_g en ready cmp clk_cmp_logic data_logic vdd_logic vss petwake_ctrl

* ALWAYS-ON OUTPUTS
Xgate_clk clk_cmp clk_cmp_logic en vdd vss sg13g2_and2_1
Xgate_data data data_logic en vdd vss sg13g2_and2_1

* WIRE LOADS
Xw_trk trk vss cparasitic c=15f
Xw_trk_b trk_b vss cparasitic c=15f
Xw_clk_g clk_g vss cparasitic c=20f
Xw_if2_p if2_p vss cparasitic c=8f
Xw_if2_n if2_n vss cparasitic c=8f
Xw_if3_p if3_p vss cparasitic c=8f
Xw_if3_n if3_n vss cparasitic c=8f
Xw_if_p if_p vss cparasitic c=10f
Xw_if_n if_n vss cparasitic c=10f
Xw_det_sig det_sig vss cparasitic c=5f
Xw_det_ref det_ref vss cparasitic c=5f
Xw_bb_p bb_p vss cparasitic c=5f
Xw_bb_n bb_n vss cparasitic c=5f
Xw_clk_cmp clk_cmp vss cparasitic c=15f
Xw_cmp cmp vss cparasitic c=5f
Xw_vcm vcm vss cparasitic c=10f
Xw_ready ready vss cparasitic c=10f
Xw_iref iref vss cparasitic c=10f
Xw_vref vref vss cparasitic c=10f

* IF3 AND IF4 WIRE LOADS
* The stages' own estimated loads sit here, on their inner nets, because the drawn ifcore uses the same cell without them.
Xw_if3_tail xif3.tail vss cparasitic c=4f
Xw_if3_sense xif3.sense vss cparasitic c=2f
Xw_if3_idle xif3.idle vss cparasitic c=8f
Xw_if3_top xif3.top vss cparasitic c=8f
Xw_if3_gp xif3.gp vss cparasitic c=5f
Xw_if3_gn xif3.gn vss cparasitic c=5f
Xw_if3_outp if3_p vss cparasitic c=6f
Xw_if3_outn if3_n vss cparasitic c=6f
Xw_if4_tail_p xif4.tail_p vss cparasitic c=4f
Xw_if4_tail_n xif4.tail_n vss cparasitic c=4f
Xw_if4_sense xif4.sense vss cparasitic c=2f
Xw_if4_idle xif4.idle vss cparasitic c=8f
Xw_if4_top xif4.top vss cparasitic c=8f
Xw_if4_gp xif4.gp vss cparasitic c=5f
Xw_if4_gn xif4.gn vss cparasitic c=5f
Xw_if4_outp if_p vss cparasitic c=6f
Xw_if4_outn if_n vss cparasitic c=6f

.ends petwake
