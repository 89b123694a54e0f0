* bandgap loop: phase margin at the amplifier output
.include cells/bandgap.spice
.include sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}

* ENABLE
Ven en_stim 0 {vdd}
xenbuf en en_stim vdd_stim 0 sg13g2_buf_1

* DEVICE UNDER TEST
* The bandgap is built here from its two halves, wired exactly as in its top level, so that the loop can be opened between amp_out and gate_core.
* Tian's method: a series voltage and a shunt current injection at that point give the return ratio with both sides loaded.
xcore vdd 0 en en_b vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb iref gate_core core_a core_b bias_tail bandgap_core
xamp vdd 0 en en_b core_a core_b bias_tail amp_out bandgap_amplifier
xwire gate_core 0 cparasitic c=20f
Vbreak gate_core amp_out dc 0 ac 1
Iinj 0 gate_core dc 0 ac 0

.include benches/bandgap_loads.spice

.save v(gate_core) v(amp_out) i(Vbreak) v(vref)

.control
op
let vref_op = v(vref)
if vref_op lt 0.4
  echo "error: operating point is not the settled state, vref $&vref_op V"
  quit
end

ac dec 40 100 1g
let tv = -v(amp_out) / v(gate_core)

alter @Vbreak[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 40 100 1g
let loop_current = -i(Vbreak)
let ti = -loop_current / (loop_current + 1)

let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let dc_gain_db = loop_db[0]

let fc = -1
meas ac fc when loop_db=0 fall=1
if fc le 0
  echo "error: loop gain never crosses 0 dB"
else
  meas ac phase_at_fc find loop_phase at=fc
  let phase_margin_deg = 180 + phase_at_fc
  let fc_mhz = fc / 1e6
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "loop_dc_gain_db = $&dc_gain_db"
  echo "crossover_mhz = $&fc_mhz"
end
rusage time
.endc
.end
