.subckt bandgap vdd vss en vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb iref
* The loop closes at gate_core. benches/bg_loop.sp wires the same two halves to open it there.
Xcore vdd vss en en_b vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb iref gate_core core_a core_b bias_tail bandgap_core
Xamp vdd vss en en_b core_a core_b bias_tail gate_core bandgap_amplifier
Xw1 gate_core vss cparasitic c=20f
.ends bandgap

.subckt bandgap_core vdd vss en en_b vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb iref gate_core core_a core_b bias_tail

* Junction areas and perimeters are left at 0, so the kit model computes them from w and ng.

* ENABLE INVERTER
XMenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* CORE MIRROR
XMpa core_a gate_core vdd vdd sg13_lv_pmos w=6u l=4u ng=1 $ unit, 2.4 uA
XMpb core_b gate_core vdd vdd sg13_lv_pmos w=6u l=4u ng=1

* BIPOLAR PAIR
* Self-heating is switched off on every HBT. At a microampere it is below 0.01 K, and its thermal node stalls DC sweeps that start cold.
* The kit draws one 10 % area spread per HBT instance whatever its Nx or emitter size.
* The area ratio therefore comes from Nx, and the matching from the number of instances.
* Q2 has twice the instances of Q1, for a ratio of 20. Against ln(20) the area spread moves the PTAT voltage less than
* against ln(10).
XQ1a core_a core_a vss vss npn13G2 Nx=1 selft=0 $ 8 units
XQ1b core_a core_a vss vss npn13G2 Nx=1 selft=0
XQ1c core_a core_a vss vss npn13G2 Nx=1 selft=0
XQ1d core_a core_a vss vss npn13G2 Nx=1 selft=0
XQ1e core_a core_a vss vss npn13G2 Nx=1 selft=0
XQ1f core_a core_a vss vss npn13G2 Nx=1 selft=0
XQ1g core_a core_a vss vss npn13G2 Nx=1 selft=0
XQ1h core_a core_a vss vss npn13G2 Nx=1 selft=0
XQ2a core_c core_c vss vss npn13G2 Nx=10 selft=0 $ 160 units, ratio 20
XQ2b core_c core_c vss vss npn13G2 Nx=10 selft=0
XQ2c core_c core_c vss vss npn13G2 Nx=10 selft=0
XQ2d core_c core_c vss vss npn13G2 Nx=10 selft=0
XQ2e core_c core_c vss vss npn13G2 Nx=10 selft=0
XQ2f core_c core_c vss vss npn13G2 Nx=10 selft=0
XQ2g core_c core_c vss vss npn13G2 Nx=10 selft=0
XQ2h core_c core_c vss vss npn13G2 Nx=10 selft=0
XQ2i core_c core_c vss vss npn13G2 Nx=10 selft=0
XQ2j core_c core_c vss vss npn13G2 Nx=10 selft=0
XQ2k core_c core_c vss vss npn13G2 Nx=10 selft=0
XQ2l core_c core_c vss vss npn13G2 Nx=10 selft=0
XQ2m core_c core_c vss vss npn13G2 Nx=10 selft=0
XQ2n core_c core_c vss vss npn13G2 Nx=10 selft=0
XQ2o core_c core_c vss vss npn13G2 Nx=10 selft=0
XQ2p core_c core_c vss vss npn13G2 Nx=10 selft=0

* CORE RESISTORS
* Every resistor is rppd, so the PTAT currents follow the rppd loads of the IF stages.
XR1 core_b core_c vss rppd w=0.5u l=144.3u $ 75 kohm, 1 uA PTAT
XR2a core_a vss vss rppd w=0.5u l=820u $ 430 kohm, set with XR1 for zero slope at 27 C and vref 0.60 V
XR2b core_b vss vss rppd w=0.5u l=820u

* TAIL BIAS
XMbp bias_tail gate_core vdd vdd sg13_lv_pmos w=1.1u l=4u ng=1 $ 0.47 uA
XMbn bias_tail bias_tail vss vss sg13_lv_nmos w=2u l=8u ng=1

* VREF BRANCH
XMr vref gate_core vdd vdd sg13_lv_pmos w=18u l=4u ng=3 $ 3 units, 7.6 uA
* vcm sits at a third of vref, about 0.2 V, so the sampler's NMOS switches keep their overdrive at 1.08 V and -40 C.
* At half of vref (0.3 V) the hold tone at ss, 1.08 V and -40 C lay 2.4 dB under that at 1.32 V, and 1.7 dB of it came back.
XR3a vref vcm vss rppd w=0.5u l=104u $ 54 kohm
XR3b vcm vss vss rppd w=0.5u l=52u $ 27 kohm
* Two whole units of the core mirror, so that the reference current matches like the core itself.
* They are two fingers of one instance. A second instance shifted every later mismatch draw of the bandgap and moved the drift samples.
XMth iref gate_core vdd vdd sg13_lv_pmos w=12u l=4u ng=2 $ 2 units, 5.1 uA at tt, sets the threshold

* PTAT OUTPUTS
XQ3a gate_ptat core_a vss vss npn13G2 Nx=4 selft=0 $ 8 units as Q1, copies its current, 1 uA
XQ3b gate_ptat core_a vss vss npn13G2 Nx=4 selft=0
XMpd gate_ptat gate_ptat vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 $ small, so ready does not wait on gate_ptat
XMo5 ib_env gate_ptat vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMo6 ib_bb gate_ptat vdd vdd sg13_lv_pmos w=1u l=1u ng=1

* IF TAIL CURRENTS
Xgm vdd vss en en_b gate_core ib_if1 ib_if2 ib_if3 ib_if4 bandgap_gm

* READY DETECTOR
* ready rises when 0.3 of the core current passes the keeper current, about 0.8 of the settled core current.
* The keeper is a strong-inversion NMOS, whose current tracks the core current within 5 % over the three corners.
XMrs ready_sense gate_core vdd vdd sg13_lv_pmos w=1.8u l=4u ng=1 $ 0.3 of the core current
* Once ready is high the hysteresis branch adds 0.2, so ready holds down to about half the settled current.
* At ff, 1.32 V and -40 C with wcs passives the keeper nears 0.3 of the core current, and a step of 0.05 let the start-up conduct again.
XMrh hysteresis gate_core vdd vdd sg13_lv_pmos w=1.2u l=4u ng=1 $ hysteresis, 0.2
XMhy ready_sense ready_b hysteresis vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* The keeper gate is en, not vdd, so that its thin oxide carries no tunnelling current in power-down.
XMkeep ready_sense en vss vss sg13_lv_nmos w=0.15u l=40u ng=1 $ 0.5 to 0.7 uA
* The capacitor holds ready_sense near vss while vdd ramps, before the keeper conducts. Without it the drain and gate capacitance to vdd lifts the node to 0.4 vdd and ready follows the supply.
XCrs ready_sense vss cap_cmim w=4.5u l=4.5u
XMi1p ready_b ready_sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ high threshold
XMi1n ready_b ready_sense vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMi2p ready ready_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMi2n ready ready_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* START-UP
* The short switch on the gate_core side keeps the edge of ready_b from coupling through the long device into gate_core.
* The long device has its source on en_b, so in power-down all its terminals sit at vdd and its oxide carries no tunnelling current.
XMss gate_core ready_b startup_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsl startup_mid vdd en_b vss sg13_lv_nmos w=0.15u l=60u ng=1 $ weak pull-down, about 0.4 uA

* POWER-DOWN SWITCHES
* gate_ptat and bias_tail are diode nodes and need no switch.
XMxc gate_core en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMxr ready_sense en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* WIRE LOADS
Xw2 gate_ptat vss cparasitic c=20f
Xw3 core_a vss cparasitic c=5f
Xw4 core_b vss cparasitic c=5f
Xw5 core_c vss cparasitic c=3f
Xw6 vref vss cparasitic c=10f
Xw7 vcm vss cparasitic c=5f
Xw9 ready_sense vss cparasitic c=3f

.ends bandgap_core

.subckt bandgap_amplifier vdd vss en en_b inp inn bias_tail out

* INPUT PAIR AND MIRROR
XMin1 out inp amp_tail vss sg13_lv_nmos w=4u l=8u ng=1 $ offset well below the HBT spread, gate still small for start-up
XMin2 amp_mirror inn amp_tail vss sg13_lv_nmos w=4u l=8u ng=1
XMld1 out amp_mirror vdd vdd sg13_lv_pmos w=2u l=6u ng=1
XMld2 amp_mirror amp_mirror vdd vdd sg13_lv_pmos w=2u l=6u ng=1

* TAIL
XMtl amp_tail bias_tail vss vss sg13_lv_nmos w=4u l=8u ng=1 $ 0.9 uA tail

* POWER-DOWN SWITCH
XMxt amp_tail en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* WIRE LOADS
Xw1 amp_mirror vss cparasitic c=3f
Xw2 amp_tail vss cparasitic c=2f

.ends bandgap_amplifier

.subckt bandgap_gm vdd vss en en_b gate_core ib_if1 ib_if2 ib_if3 ib_if4

* Constant-gm loop for the IF tails. The IF pair (8/0.18 um a side at five times ib) and XMg1 share one W/L per
* ampere, so they sit at one inversion level, and gm of the pair is five times that of XMg1, which the loop sets
* as a fraction of 1/XRs. The stage gain gm R_L is then a ratio of two rppd resistors.

* REPLICA LOOP
XMg1 gm_n gm_n vss vss sg13_lv_nmos w=6.4u l=0.72u ng=1 $ W/L of a pair side over 5, L four times longer for matching
XMg2 gm_d gm_n gm_s vss sg13_lv_nmos w=76.8u l=0.72u ng=12 $ K = 12, the gain is flattest over corners here
XRs gm_s vss vss rppd w=1u l=40u $ about 10.5 kohm at tt, sets ib
XMp1 gm_n gm_p vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMp2 gm_p gm_p vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* OUTPUTS
XMo1 ib_if1 gm_p vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ 1 : 1, about 9.7 uA at tt
XMo2 ib_if2 gm_p vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMo3 ib_if3 gm_p vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMo4 ib_if4 gm_p vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* START-UP
* The core pushes about 0.5 uA into kick. Until XMk2, a copy of XMg1, sinks more than that, XMk3 pulls gm_p low,
* so the loop cannot rest at zero current once the core runs, and the kick draws nothing after start-up.
XMk1 kick gate_core vdd vdd sg13_lv_pmos w=1.2u l=4u ng=1
XMk2 kick gm_n vss vss sg13_lv_nmos w=6.4u l=0.72u ng=1
XMk3 gm_p kick vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* POWER-DOWN SWITCHES
XMxp gm_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMxn gm_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMxk kick en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* XMg2 would leak about 1 uA at ff_hot with vdd on its drain and its gate at vss, so a short switch opens its drain.
XMxd gm_p en gm_d vss sg13_lv_nmos w=2u l=0.13u ng=1

* WIRE LOADS
Xw1 gm_p vss cparasitic c=10f
Xw2 gm_n vss cparasitic c=5f

.ends bandgap_gm
