Design notes
============

These notes keep each design failure met while building petwake, with its cause and fix, and the facts about simulation cost that shaped the testbenches. Figures come from schematic simulations unless stated otherwise. "scratch" marks a run of a development deck that is not in the repository.

Simulation cost
---------------

The first whole-macro benches ran at about 700 s of CPU per simulated microsecond (gear at reltol 1e-4, the logic as transistors), so wake, detect, response and ramp ran outside CI. Three changes brought them back.

- Logic view. The receive benches (response, detect, wake) include ``benches/ctrl_cosim.spice``, which runs the Yosys gate netlist of ``petwake_ctrl`` on the kit's Verilog cell models in Icarus through ``d_cosim``. ``make`` compiles it into ``build/petwake_ctrl.vvp``. The logic's rail header and clamp and the always-on output gates stay transistors. power, pd_current and ramp include the transistor netlist ``build/petwake_ctrl.spice``, because they measure the logic's supply current or its behaviour on a ramping supply. ``cells/petwake.spice`` includes neither view.
- Starting state. response and detect start from the operating point with en high. The co-simulated view holds its ready input low for the first 20 ns, because ngspice applies en and ready to Icarus together at time zero and the flip-flops would otherwise never see a reset edge. RF starts at 1.2 us, after the 13-cycle hold-off. Both benches fail when data is not low before RF, when clk_cmp does not toggle before RF, or when data sits between the rails at a bit centre, which is where the bridges put an unknown.
- Integration options, chosen per bench by the convergence runs below.

The bridges between ngspice and Icarus cost time points. A 0.3 us probe of the response deck from its operating point (tt, no RF, trap at reltol 1e-3) took 74.9 s with the co-simulated logic (7,871 time points, 33,677 Newton iterations) and 52.9 s with the logic removed (5,561 points, 22,443 iterations). The extra points follow each clock edge, where the bridge events restart the integration. Zero bridge delays, a sine clock source or ``trtol = 20`` changed nothing measurable, and dropping the 68 ps maximum step saved about 8%.

Nearly all of the time goes into device evaluation (65.6 of the 74.9 s above), at about 2 ms per Newton iteration for the 215 MOS, 10 HBT and 38 resistor instances of the macro, and the Newton iterations rather than the time points set the cost. Looser tolerances mainly cut the points: reltol 1e-2 gave 2,924 points but still 15,044 iterations.


The same probe on the extracted 45-finger core (detect deck of the CI run of commit b3b2ccf cut to 0.3 us with no RF, tt, four runs sharing the machine, scratch) shows where the points of a clock period go. It solved 1,691 circuit equations and took 92.9 s (9,226 time points with 1,662 rejected, 31,855 Newton iterations, 81.1 s of device evaluation). Of about 129 points per 5.13 ns period, some 75 are the 68 ps maximum step between edges, and the rest cluster within 0.5 ns of the rising clk_s edge (gate_b, window, trk and clk_g switch there) and of the falling one (clk_g and the slow delay line). Other options cut nothing:

.. list-table::
   :header-rows: 1

   * - Options (trap unless stated, reltol 1e-3)
     - Time points (rejected)
     - Newton iterations
     - CPU
   * - 68 ps maximum step (as committed)
     - 9,226 (1,662)
     - 31,855
     - 92.9 s
   * - no maximum step
     - 9,839 (2,642)
     - 34,148
     - 93.8 s
   * - gear
     - 13,862 (3,628)
     - 45,688
     - 125.2 s
   * - abstol 1e-10, vntol 1e-5
     - 9,211 (1,640)
     - 30,510
     - 90.1 s

Without the maximum step the solver takes longer steps between edges and then rejects more of them, so the cost follows the device evaluations per Newton iteration. The ten-finger tail mirror, which halves the extracted core from 140 to 70 MOS, is the lever taken. The same 0.3 us probe on the cells of commit 4f9c022 took 79.8 s against 97.5 s for the 45-finger core, both run side by side under the same load (31,866 and 31,855 Newton iterations, 2.16 and 2.69 ms each), so every chain bench costs about 18% less. Twenty extra diode-connected npn13G2 or 1/1 um NMOS instances added 6.5 and 7.5 us per Newton iteration each, so an HBT costs about as much as a MOS device here.
The CI run of commit 8435278 ran the two configurations side by side, each on every core, so twice as many ngspice runs as cores shared the machine. Its wake run took 2,432 s and its if_gain runs 450 to 499 s. The same wake deck took 925 s and if_gain 147 to 154 s (with only the feedthrough readout added) in ``signoff sim`` runs of one bench each, with four to eight runs on the eight cores. The configurations now run one after the other (``make signoff``), each on every core.

In the CI run of commit 908cd99 (configurations one after the other, every bench at its new options, and two model harness processes of another run sharing the machine for its first minutes) the 295 ngspice runs took 10,632 s of CPU: detect 895 to 943 s a corner, wake 1,360 s, ramp 1,336 s, response 399 to 423 s, if_gain 253 to 303 s (petwake) and 165 to 180 s (ifcore), pd_current 292 s, power 272 s, quiet 472 / 660 / 615 s over ten samples at tt / ss_cold / ff_hot, and the bandgap benches 258 s together. With eight runs on the eight cores each run took 1.1 to 2 times the CPU that the same deck took with four to six runs on the machine. The model bench's harness and decks (about 480 s a corner, and again in the planted fault of row ber) and the flow are not in that sum. The whole run took 50 minutes.

Integration options
~~~~~~~~~~~~~~~~~~~

Each bench's options were compared with a run at a tenth of the tolerance. Gains and levels must agree within 0.25 dB, times within 20 ns and bit decisions exactly. The runs are ``signoff sim`` of the bench with only its ``.options`` line changed (schematic core, commits c0a16d8 to bd5eb36).

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Options
     - Figures
     - CPU
   * - if_gain, ss_cold
     - trap, reltol 1e-4 (chosen)
     - gain_min_db 35.73, vin_915_mv 3.051, fs_below_if_db 32.24
     - 282 s (wall)
   * - if_gain, ss_cold
     - trap, reltol 1e-5
     - gain_min_db 35.52, vin_915_mv 3.094, fs_below_if_db 27.19
     - 643 s (wall)
   * - response, tt
     - trap, reltol 1e-2, no maximum step
     - rise_us 0.13997, fall_us 0.37072, detector 228.5 mV
     - 374 s
   * - response, tt
     - trap, reltol 1e-3, no maximum step
     - rise_us 0.13991, fall_us 0.37066, detector 242.6 mV
     - 919 s
   * - response, tt
     - trap, reltol 1e-4, 68 ps maximum step
     - rise_us 0.13990, fall_us 0.37065, detector 240.7 mV
     - 2,248 s
   * - response, tt, extracted core
     - trap, reltol 1e-3, 68 ps maximum step (chosen)
     - rise_us 0.13990, fall_us 0.37065
     - 1,219 s
   * - detect, tt
     - trap, reltol 1e-2, no maximum step
     - bits 1 then 0, detector 92.5 mV
     - 1,207 s
   * - detect, tt
     - trap, reltol 1e-3, 68 ps maximum step
     - bits 1 then 0, detector 121.1 mV
     - 2,865 s
   * - wake, tt
     - trap, reltol 1e-3, 68 ps maximum step
     - bits 1 then 0, detector 121.2 mV
     - 3,937 s
   * - wake, tt, extracted core
     - trap, reltol 1e-2, 68 ps maximum step (chosen)
     - bits 1 then 0 (1.2 V, 80 nV)
     - 2,735 s
   * - detect, every corner, extracted core
     - trap, reltol 1e-3, 68 ps maximum step
     - bits 1 then 0 at tt, ss_cold and ff_hot
     - 4,333 / 4,304 / 3,945 s
   * - detect, tt / ss_cold / ff_hot, extracted core
     - trap, reltol 1e-2, 68 ps maximum step (chosen)
     - bits 1 then 0 at every corner (1.2 V and 58 nV, 1.08 V and 4 nV, 1.32 V and 4.6 uV)
     - 663 / 658 / 698 s
   * - response, tt / ss_cold / ff_hot, extracted core
     - trap, reltol 1e-2, 68 ps maximum step (chosen)
     - rise_us 0.13992 / 0.22222 / 0.13981, fall_us 0.37067 / 0.37091 / 0.28852
     - 264 / 233 / 277 s

- if_gain keeps trap at reltol 1e-4. Its gain and input level agree with reltol 1e-5 within 0.21 dB and 0.12 dB. Its feedthrough figure did not converge (5 dB apart) while it was read with the tones on, because the tones' own products fall on fs (see Clock feedthrough read without RF). Gear at reltol 1e-4 reads the gain about 0.3 dB high here, because it damps the Q = 150 match.
- response and detect run trap at reltol 1e-2 with a 68 ps maximum step, as wake does (136 ps since the runs of Cutting the CI run to its budget). Their figures are times and bit decisions. At every corner the response times agree with the reltol 1e-3 runs of the CI run of commit 8435278 (rise 0.140 / 0.222 / 0.140 us, fall 0.371 / 0.371 / 0.289 us) within 1 ns, and detect reads the same bits, at a quarter to a fifth of the CPU. At reltol 1e-3, response agrees with reltol 1e-4 within 0.1 ns and its detector level within 0.07 dB, so the chain itself is converged there. The detector level reads up to 2.3 dB low at reltol 1e-2 (below), which is why neither bench prints an analog level besides the DC input common mode, and why the level rows (if_gain, quiet) keep their tighter options.
- wake runs trap at reltol 1e-2 with the 68 ps maximum step, because at reltol 1e-3 it takes well over an hour of CPU on the extracted core and sets the length of the whole CI run. Its decisions agree with reltol 1e-3, and with the maximum step it ran through the bandgap's start-up on the extracted core, where reltol 1e-2 without it had stopped. It prints no analog level.
- At reltol 1e-2 the detector level reads 0.52 dB low at -50 dBm and 2.3 dB low at -60 dBm, outside the rule for levels, although the times and bit decisions are the same. Without a maximum step reltol 1e-2 also stopped with "timestep too small" on the extracted core (response at 0.20 us, wake at 1.9 us in the bandgap's Q1a, and response at 1.3 us with ``xmu = 0.45``), so every receive bench keeps the 68 ps maximum step.
- Trap also stopped with "timestep too small" in Q1a in the benches that keep the logic as transistors (power at 0.92 us, ramp at 2.2 us, both at reltol 1e-2 and 1e-3, and power from its operating point at 24 ns). pd_current therefore keeps gear at reltol 1e-4 from ``[spice]``, as in the first circuit, and power and ramp run gear at a looser tolerance (see Benches with transistor logic).
- ramp, which keeps the transistor logic on gear, had run 63 minutes of CPU of its 4 us in the CI run of commit b3b2ccf without finishing when its length was changed, so it now ends at 3 us, 1 us after the ramp, when ready has risen and the hold-off holds data low.
- wake at reltol 1e-3 in that CI run gave the same decisions as at 1e-2 on the extracted core (1.2 V and 48 nV, 4,839 s).
- The detector levels in this table come from copies of the benches that printed ``det_sig - det_ref``. The committed benches print no analog level besides the input common mode.

Benches with transistor logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

power, ramp and pd_current keep the logic as transistors and took 3,799, 2,645 and 826 s in the CI run of commit 8435278, about two of the 3.5 CPU-hours of the whole run. The runs below are ``signoff sim`` of each bench on the extracted core, or ngspice on a copy of such a run's folder with the ``.options`` or ``.tran`` line changed, all on commit 0148666 with the deck changes described here. Other jobs shared the machine and its load changed from run to run, so CPU per Newton iteration ranged from 3.4 to 5.0 ms in the same deck. The Newton iterations compare runs better than the CPU does, and CPU seconds from the CI run compare only with each other (the unchanged pd_current took 320 s here against 826 s there).

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Run
     - Figures
     - Newton iterations
     - CPU
   * - power, tt
     - en rises at 0.1 us, window from 2.2 us, gear 1e-4 (CI run)
     - 665.0 uW
     -
     - 3,799 s
   * - power, tt
     - operating point with en high, to 1.19 us, gear 1e-4
     - 666.2 / 666.2 / 666.4 / 666.4 / 666.3 / 665.8 uW from 0.05 / 0.1 / 0.2 / 0.3 / 0.5 / 0.7 us
     - 234,194
     - 857 s
   * - power, tt
     - operating point, window from 0.1 us, gear 1e-4
     - 666.18 uW, stimulus 6.90 uW
     - 116,266
     - 401 s
   * - power, tt
     - as above, gear 1e-3 (chosen)
     - 665.92 uW, stimulus 6.82 uW
     - 52,208
     - 180 s, 220 s
   * - power, tt
     - as above, gear 1e-2
     - stopped at 10.8 ns in the bandgap's Q3a
     -
     - 6 s
   * - power, tt
     - as above, trap 1e-3
     - stopped at 23.7 ns at node clk_s
     -
     - 12 s
   * - power, tt
     - as above, trap 1e-3, 50 ps maximum step
     - 666.03 uW, stimulus 7.17 uW
     - 51,370
     - 187 s
   * - pd_current, ff_hot
     - operating point with en low, window from 0.2 us, 10 ps maximum step (as before)
     - 83.88 nA, and 84.10 / 83.96 / 83.90 / 83.88 nA from 0.02 / 0.05 / 0.1 / 0.15 us
     - 92,900
     - 320 s
   * - pd_current, ff_hot
     - window from 0.05 us, 20 ps maximum step
     - 92.06 nA
     - 35,565
     - 147 s
   * - pd_current, ff_hot
     - window from 0.05 us, 10 ps maximum step (chosen)
     - 83.96 nA
     - 58,222
     - 288 s
   * - pd_current, ff_hot
     - window from 0.05 us, 5 ps maximum step
     - 89.24 nA
     - 108,116
     - 503 s
   * - pd_current, ff_hot
     - window from 0.05 us, 2.5 ps maximum step
     - 98.31 nA
     - 210,860
     - 1,018 s
   * - ramp, tt
     - gear 1e-4 (as before)
     - data_max_v 17.4648 mV, ready_us 2.19887
     - 365,124
     - 1,549 s
   * - ramp, tt
     - gear 1e-3
     - stopped at 2.213 us in Q1a
     -
     - 377 s
   * - ramp, tt
     - gear 3e-4
     - data_max_v 17.4649 mV, ready_us 2.19887
     - 255,720
     - 1,323 s
   * - ramp, tt
     - gear 5e-4 (chosen)
     - data_max_v 17.4649 mV, ready_us 2.19886
     - 217,095
     - 1,024 s, 1,030 s

- power now starts from the operating point with en high, as response and detect do, and its window of 96 clock periods (six periods of clk_cmp) opens 0.1 us later. The operating point puts every flip-flop of the transistor netlist at 0 with rst_n low, so the synchroniser releases on the second clk_g edge and the window falls inside the hold-off. The bench does not rely on that state, because the divider toggles in every state and the hold-off counter moves once per clk_cmp period. Windows opening from 0.05 to 0.7 us read within 0.1% of each other and within 0.25% of the CI run, whose window opened 2.1 us after enable.
- Gear at reltol 1e-3 reads the power of gear at 1e-4 within 0.04% at 45% of its Newton iterations. Trap at 1e-3 stopped at 24 ns as before and ran only with a 50 ps maximum step, at the same cost as gear, so power runs gear at 1e-3. Gear at 1e-2 stopped at 11 ns. The stimulus figure moves by 1.2% with gear at 1e-3 and by 3.9% with trap. It is printed for reference and judged by no row. Where a chosen run shows two CPU figures, the first is the copy with the changed line and the second the ``signoff sim`` of the committed deck, with the same iterations.
- ramp must start from a zero supply, so only its options could change. Gear at 1e-3 stopped with "timestep too small" in Q1a at 2.213 us, 14 ns after ready rose, as trap had at 2.2 us. Gear at 3e-4 and 5e-4 read data_max_v within 0.2 uV and ready_us within 0.01 ns of gear at 1e-4, so ramp runs gear at 5e-4 with 59% of the Newton iterations. The margin to the stop is only a factor of two in tolerance, so a circuit change in the bandgap may need the tolerance set again.
- Scaled by their Newton iterations from the CI run's CPU, ramp and pd_current should take about 1,570 and 520 s in CI. power cannot be scaled so, because its old run was not repeated here, but its new run took 180 to 220 s here against 3,799 s in CI. These are estimates until the next CI run.
- ramp's ``vref_v`` prints no value, because ngspice finds no point at exactly 3 us ("out of interval"), in every ramp run above. No row reads it.
- pd_current's window now opens 0.05 us after the operating point instead of 0.2 us, which saves 37% of the Newton iterations. Windows from 0.02 to 0.15 us read within 0.3% of the one from 0.2 us.
- pd_current is not converged in its maximum step. A 20 ps step reads 9.7% above 10 ps, but 5 ps and 2.5 ps read 6.3% and 17% above it, so no step within reach satisfies the 3% rule. The step stays at 10 ps, as in the CI run, and the row keeps a wide margin (98.3 nA at 2.5 ps against 200 nA), and the figure was left open. It is now read from the integrated supply charge (see Power-down leakage of the whole macro).

Bandgap
-------

- Overshoot to about 50 times the settled current, vref near 1.1 V. ready was first sensed on the PTAT gate line, about 0.8 pF charged by 1 uA, so the start-up kept pulling for 0.3 us. ready is now sensed from its own HBT and mirror branch.
- Drift up to 141 ppm/C over mismatch seeds. The kit's mismatch model gives every HBT instance one area factor of 10% sigma, whatever its Nx or emitter size, and a single Q1 unit dominated. The core now uses four instances a side with the ratio set by Nx (Q1 four of Nx=1, Q2 four of Nx=10); the worst drift over seeds 1 to 5 is 65 ppm/C. R2 is one long rppd a side, since rppd mismatch scales with area.
- Dead state on a supply ramp. gate_core followed vdd up, the ready sense floated low, ready read high and the start-up stayed off. ready is now a buffered current comparison: a mirror of 0.3 of the core current pulls the sense node up against a strong-inversion keeper that tracks the core current, so ready trips near 80% of the settled current on enable and on a ramp.
- ready glitched to 0.42 V at vdd = 0.42 V during the ramp, through drain and gate capacitance to vdd. A 30 fF cap_cmim on the sense node and a high-threshold first inverter hold it under 33 mV.
- Relaxation oscillation during the ss_cold ramp. Ringing after the start-up released dropped the current under the ready threshold and re-engaged the start-up. Switching off half of the sense pull-up once ready is high (hysteresis) stopped it.
- DC sweeps failed at -40 C with "timestep too small" in an HBT. Self-heating is off on every HBT (under 0.01 K at a microampere) and the drift sweep runs from 85 C down to -40 C.
- 87 nA in power-down at ff_hot. 64 nA was gate tunnelling in a 12 um2 start-up device with its gate at vdd over a grounded channel. Its gate now sits on vdd with its source on en_b, so it sees no bias in power-down; the bandgap draws 13 nA there.
- The first core had 155 device instances (82 HBT). It now has 49, which halved the cost of a transient with a 0.1 ns step.
- Start-up conducting again when cold at ff with wcs passives (crossing run at 1.32 V). The high-resistance passives lower the core current, and the keeper, a strong-inversion NMOS with its gate at 1.32 V, gains current in the cold. Below -10 C the keeper came close to 0.3 of the core current, ready_sense fell to 0.74 V at -40 C, and the start-up switch began to conduct (startup_mid rose from 16 mV to 83 mV). vref rose by about 55 mV and sample 19 read 889 ppm/C. The hysteresis step is now 0.2 of the core current instead of 0.05, so ready holds down to about half the settled current, and the same sample reads 118.8 ppm/C (scratch run of its deck).

Clock buffer, sampler and IF stages
-----------------------------------

- Low stage gain (7.6 dB). The 0.13 um pair's output resistance (about 14 kohm) shunted the 4.4 kohm load. The pair is now 12/0.25 um in 6 fingers with a 9.9 kohm rppd load and 0.7 pF coupling capacitors; each stage pole stays above 300 MHz (305 MHz at ss_cold).
- Wider pairs lowered the gain, because their Miller capacitance divided the signal against the coupling capacitor.
- The sampler lost 5.5 dB through the match. Closing the switch put 0.5 pF onto a pin of about 0.14 pF, and the tank could not recover within the 1.28 ns track window, so every sample kept part of the previous one. Each pin now carries 1 pF of cap_cmim and the match was redesigned for 1.14 pF a side. The transfer at 90 MHz IF only rose from 0.34 to 0.39, and this is the largest open loss (see the if_gain figures).
- fs feedthrough only 7 to 10 dB below the IF. The single-ended lattice balun loads the two pins unequally for common mode, so charge injection became differential. The pin capacitors make the common-mode load symmetric, and the fs component at IF4 now lies 23 to 45 dB below the -60 dBm IF level.
- trk / trk_b skew of 14 to 21 ps from unequal branch delays, now under 4 ps at every corner after resizing the pass gate and the trk_b driver.
- The pin bias time constant is about 0.4 us, not the 0.2 us that a 2 pF DC block alone gives, because the pin capacitors, Cs and IF1's coupling capacitors all charge through the 100 kohm resistors. The pins have settled long before RF arrives at 5 us (vin_cm_v 0.293 to 0.301 V).

Baseband
--------

- Power-down leakage of 157 nA in envdet, bbamp and the comparator at ff_hot. Long and wide thin-oxide NMOS with their gates at vss leak heavily at ff_hot (324 nA for W = 16 um, L = 1 um). envdet and bbamp now have a thick-oxide PMOS header that opens every path from vdd, switched by a local node that a small NMOS mirrored from ib holds low while biased. The three blocks draw 24 nA in power-down.
- The comparator's SR latch settled on its metastable point when the operating point was solved with the clock stopped, and drew 12 to 44 uA in power-down. bbamp clamps its outputs to vss in power-down, and those low inputs turn on a thick-oxide PMOS that forces q low; that device stays off in operation.
- Chain offset of several millivolts from the comparator's 0.13 um regeneration devices (about 11 mV sigma each). The latch is now 2/0.5 um and the input pair 8 um2, and the chain offset referred to the detector fell to 1.46 mV sigma over ten seeds at tt.
- Load resistors of 0.5 um width carry about 2% mismatch each from the kit's 0.01 um width sigma. The bbamp loads are now 2 um and 1 um wide.
- A 0.3 pF envdet coupling capacitor lost 14% of the signal to the gate capacitance. At 0.5 pF the transfer is 0.91, with under 60 fF of load a side on IF4.

Power-down leakage of the whole macro
-------------------------------------

The first whole-macro ``pd_current`` run at ff_hot read 4.4 uA against the 200 nA limit. Splitting vdd by block (scratch) gave 1.07 uA for each IF stage, 70 nA for the clock buffer and under 20 nA for every other block.

- In an IF stage with ib at zero, the outputs sat at vdd through the loads, the input gates followed through rhigh to the output common mode, and the pair was on above a 90/1 um tail mirror with its gate at vss. In this kit a thin-oxide NMOS at Vgs = 0 leaks 1.9 nA/um at L = 0.13 um but 12 nA/um at L = 1 um (ff_hot), so the wide, long tail leaked about a microampere. A thick-oxide header (120/0.4 um) now sits between vdd and the loads, switched by a sense node that a stack of three NMOS mirrored from ib (now 2.5/1 um each, see Tail mirror under Drawn core) pulls low against a weak thick-oxide pull-up. A stage draws 3.8 nA in power-down; the header drops about 15 mV at 90 uA and costs 0.03 dB.
- The stage now takes 0.3 us (tt) to 0.5 us (ss_cold) after ib appears to reach full gain, because the input gates start at vss and charge through the bias resistors. That is well inside the 5 us before data is valid.
- A first pull-up of three thin-oxide PMOS with gates at vss leaked 2.5 nA from channel to gate. One thick-oxide PMOS replaced them.
- In the clock gate, the clock NMOS at the bottom of the stack pumped the stack node to -0.23 V on each clk_s edge, which turned the enable device on and drew 35 nA with en low. The clock device is now on top. The delay line and window logic run from a supply gated by a thick-oxide header while en is low; the trk driver's PMOS stays on vdd so that trk holds the sampler in track. The clock buffer draws 9.8 nA in power-down with the clock toggling.
- Averaging the supply current over a window that is not a whole number of clock periods, or at a 0.1 ns step, misreads the power-down current by tens of nanoamperes, because the clock's charging currents reach microamperes. ``pd_current`` then averaged over exactly 40 periods at a 10 ps maximum step, but the average still moved with the step (92 / 84 / 89 / 98 nA at 20 / 10 / 5 / 2.5 ps at ff_hot), because ``meas avg`` integrates the saved points by the trapezoid rule while the circuit's charges follow gear.
- The figure is now the supply charge over the 40 periods, integrated by the simulator itself: a current-controlled current source copies i(Vdd) into 1 pF, held at zero for the operating point. In scratch copies of the ff_hot_low_supply crossing deck (commit 123160d cells) the charge read 91.4190 / 91.4197 / 91.4199 / 91.4186 nA at 10 / 20 / 50 / 100 ps, where the average of the same runs read 89.1 / 82.3 / 81.5 / 84.1 nA. The operating points with the clock held low and held high read 90.7 and 91.4 nA, so the clock's edges add almost nothing. The bench runs at a 100 ps step, which took 68 s of analysis against 219 s at 10 ps.

Open margins
------------

- IF gain. The architecture asks for 40 dB from the sampler input to IF4 at 30 and 90 MHz on the schematic, so that the extracted core keeps 3 dB above the 34 dB row. ``if_gain`` gives 36.98 / 36.06 / 36.06 dB at tt / ss_cold / ff_hot, all at 90 MHz (30 MHz gives 41.9 / 40.0 / 40.8 dB). The largest loss is the sampler's memory through the match at 90 MHz (transfer 0.39 where the hold alone gives about 0.6). The schematic meets the 34 dB row with 2 dB to spare, which may not survive extraction.
- Drift. The worst of 20 mismatch samples at each corner is 144.8 ppm/C (ff_hot, sample 19, ``signoff sim signoff/petwake.toml drift --corner tt,ss_cold,ff_hot`` after the hysteresis change) against 150 ppm/C. The architecture's budget was 55 ppm/C; the HBT area spread of 10% per instance with four instances a side leaves little room. More HBT instances would help at the cost of transient time in every whole-macro bench.
- Power-down current. 64.6 nA at ff_hot with the clock toggling, against 200 nA; the 50 nA stretch row is missed.

Receiving on transistors
------------------------

Runs of the receive benches on the extracted core:

- response (``make test`` on a clean clone of commit b3b2ccf): data rose 0.140 / 0.222 / 0.140 us after the -50 dBm burst started and fell 0.371 / 0.371 / 0.289 us after it ended, at tt / ss_cold / ff_hot (1,713 / 1,668 / 1,783 s of CPU with eight runs sharing the machine).
- detect (same run): data read the supply at the centre of the -60 dBm bit and under 5 uV one bit later at every corner (4,333 / 4,304 / 3,945 s).
- wake at tt (``signoff sim`` of the committed deck): the same two readings after the 5 us wake-up (2,735 s). The sampler's input common mode was 0.301 V before RF.

A deck with both ``.meas`` lines and a ``.control`` section that calls ``run`` is simulated twice by ngspice in batch mode, so no bench mixes the two. ``.options acct`` prints no accounting after a ``.control`` section, and ``d_cosim`` ends ngspice before the accounting of a plain deck, so every ``.control`` deck calls ``rusage time`` after its analyses and ``scripts/cpu_report.py`` reads that line.

The drift sweep and a second core state
---------------------------------------

When the drift deck was given the shared bandgap loads (1 pF on vref and 5 fF on ready), mismatch sample 19 at ss_cold read 4,714 ppm/C. We ran that sample's deck by hand (the run deck of ``signoff sim`` with seed 19, node voltages printed) and found no second state of the core. Two faults of the DC analysis met in it instead.

- The operating point at -40 C failed gmin and source stepping and was solved by ngspice's transient fallback. The temperature sweep that followed in the same session began at 85 C on a point with vref at 0.928 V and 46 uA from vdd, where each Q2 instance drew 0.5 uA of base current at Vbe = 0.357 V, and it joined the normal curve only at 70 C. A fresh operating point at 85 C gives the normal state (0.5768 V), also when started from node sets at that point, so the point is no solution of the circuit. The same sweep run after a ``reset`` is clean (0.5768 V at 85 C to 0.5866 V at -40 C, 134.7 ppm/C). The loads changed only the path of the fallback.
- Sample 6 at ss_cold showed the second fault once the bench compared the sweep with the settled state. Its DC operating point at -40 C rests on a half-started core: vref 0.328 V, 8.8 uA from vdd, almost no current in Q2, and ready_b at 0.47 V, so ready reads high while the start-up switch is nearly off. A transient started exactly on that point leaves it with no kick (vref 0.35 V at 0.2 us, 0.61 V at 0.9 us), so it is an unstable equilibrium, like the comparator's metastable operating point, and the part cannot rest there.

Enable and supply-ramp transients of both samples at -40 C, and of sample 19 at 85 C, settle in the normal state (sample 19 at 0.5866 V and 0.5768 V, sample 6 at 0.6155 V), with ready high 1.0 to 1.4 us after the enable edge and 2.4 to 2.7 us after the start of the ramp. The cell was therefore left as it was, and the testbench was changed:

- The drift deck includes ``benches/bandgap_loads.spice`` like the other bandgap testbenches.
- The settled vref at the corner temperature comes from an enable transient (en rises at 0.1 us, 5 us run), not from an operating point.
- The circuit is reset before the sweep, so the sweep starts from a fresh solution at 85 C.
- The settled vref must lie on the swept curve within 1 mV, or the run fails. A sweep that follows another state, or a core that settles elsewhere, fails the drift row.
- ``vref_settle_mismatch`` and ``startup_mismatch`` run the same 20 samples as the drift row at every corner, so a sample whose core could rest in a second state fails a start-up row, from an enable edge and from a supply ramp.

With these changes the worst drift over 20 samples is 130.4 / 134.7 / 144.6 ppm/C at tt / ss_cold / ff_hot (``signoff sim signoff/petwake.toml drift --corner tt,ss_cold,ff_hot --samples 20``, schematic). Over the same 20 samples the worst enable settling is 1.48 us and the worst start-up from a ramp 2.95 us, both at ss_cold, sample 19. After the change of the ready hysteresis (see Bandgap) the same runs give 144.8 ppm/C, 1.52 us and 2.99 us.

Crossings
---------

Before the corners count as closed, each block's shortest testbench runs once at the crossings that the specification's ranges allow. ``make crossings`` runs enable, startup, bg_loop, drift, if_gain and pd_current from ``sims/crossings.toml``, which adds four corners to ``signoff/petwake.toml``, and copies ``values.csv`` of that run to ``sims/crossings.csv``. The passive crossings take the supply and temperature of the corner whose transistors they keep. Rows with mismatch samples run their 20 samples there too, and the drift row sweeps -40 to 85 C at each crossing's process, supply and passives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - ss_cold_high_supply
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_low_supply
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_cold_bcs_passives
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_hot_wcs_passives
     - ff
     - 1.32 V
     - 85 C
     - wcs

Results of ``make crossings`` on commit 9e17baa, from the schematic. Mismatch rows give the worst of 20 samples.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_cold_bcs_passives
     - ff_hot_wcs_passives
   * - vref_settle (3 us)
     - 1.16 us
     - 1.75 us
     - 1.37 us
     - 1.40 us
   * - vref_settle_mismatch (3 us)
     - 1.22 us, sample 5 failed
     - 1.83 us
     - 1.45 us
     - 1.50 us
   * - bandgap_startup (5 us)
     - 2.58 us
     - 3.06 us
     - 2.87 us
     - 2.59 us
   * - startup_mismatch (5 us)
     - 2.64 us
     - 3.13 us
     - 2.95 us
     - 2.73 us, sample 18 failed
   * - bandgap_loop (45 deg)
     - 71.9 deg
     - 77.2 deg
     - 73.9 deg
     - 75.7 deg
   * - drift (150 ppm/C)
     - 102.4 ppm/C, sample 5 failed
     - 174.6 ppm/C, missed
     - 170.5 ppm/C, missed
     - 118.8 ppm/C
   * - if_gain (34 dB)
     - 38.89 dB
     - 34.91 dB
     - 34.77 dB
     - 37.60 dB
   * - pd_current (200 nA)
     - -0.45 nA
     - 62.5 nA
     - 0.69 nA
     - 64.6 nA

The first run, before the hysteresis change, read 889 ppm/C at ff_hot_wcs_passives with 11 samples over the limit (see Bandgap). What the crossings still show:

- Drift misses at ff_hot_low_supply and ss_cold_bcs_passives in samples 12 and 19 (167.3 and 174.6 ppm/C, 163.0 and 170.5 ppm/C). These samples also lead at the three corners, so the HBT area spread sets the miss, and the crossing shifts the zero-slope point.
- Three transients stopped with "timestep too small" in the HBT Q1a during start-up, between 0.8 and 1.9 us (ss_cold_high_supply sample 5 in enable and drift, ff_hot_wcs_passives sample 18 in startup). The three corners ran all 189 bandgap runs without it. ``values.csv`` leaves out a row with a run that gave no value, so ``sims/crossings.csv`` lacks the drift and mismatch rows of this run; the figures above come from the run's logs.
- if_gain keeps under 1 dB over the 34 dB row at ff_hot_low_supply and ss_cold_bcs_passives on the schematic, and gear at reltol 1e-4 reads it about 0.5 dB high. At ss_cold_bcs_passives the fs component at IF4 lies only 14.8 dB below the -60 dBm IF, against the 22 dB the architecture asks for.
- pd_current at -40 C reads -0.45 and 0.69 nA. That leakage is below what an average over 40 clock periods resolves, so the sign is noise.

Crossings on the replica threshold and the constant-gm tails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings CROSSING_JOBS=6`` on commit 123160d (the cells of commit daad5db, the benches of commit 2c34db9), with the extracted ifcore in if_gain and the model bench at each crossing. Mismatch rows give the worst of 20 samples. Every one of the 80 runs of each bandgap row gave its figure this time, so no transient stopped at a crossing.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_cold_bcs_passives
     - ff_hot_wcs_passives
   * - vref_settle (3 us)
     - 1.45 us
     - 2.39 us
     - 1.55 us
     - 1.54 us
   * - vref_settle_mismatch (3 us)
     - 1.51 us
     - 2.45 us
     - 1.64 us
     - 1.64 us
   * - bandgap_startup (5 us)
     - 2.87 us
     - 3.68 us
     - 2.95 us
     - 2.76 us
   * - startup_mismatch (5 us)
     - 2.91 us
     - 3.73 us
     - 3.03 us
     - 2.89 us
   * - bandgap_loop (45 deg)
     - 75.6 deg
     - 80.1 deg
     - 77.4 deg
     - 78.8 deg
   * - drift (150 ppm/C)
     - 85.8 ppm/C
     - 151.9 ppm/C, missed (sample 19)
     - 152.6 ppm/C, missed (sample 19)
     - 97.2 ppm/C
   * - if_gain (34 dB), extracted core
     - 38.98 dB
     - 35.72 dB
     - 34.18 dB
     - 39.57 dB
   * - fs_feedthrough (22 dB)
     - 30.66 dB
     - 36.78 dB
     - 37.13 dB
     - 30.74 dB
   * - pd_current (200 nA)
     - -0.35 nA
     - 88.6 nA
     - 0.80 nA
     - 92.8 nA
   * - ber (1e-3), model
     - 1.5e-4
     - 1.5e-4
     - 1.5e-3, missed
     - 2.4e-4
   * - ber_66 (stretch), model
     - 1.5e-4
     - 0.51
     - 0.51
     - 2.4e-4
   * - model_gain (1.5 dB)
     - 1.62 dB, missed
     - 0.20 dB
     - 0.32 dB
     - 1.22 dB

What the crossings show:

- The main figure misses at ss 1.08 V -40 C with bcs passives: ber 1.5e-3, the first bit at 902 MHz with a 192 MHz clock at -3 sigma of offset. The model bench there puts the weakest -60 dBm level at 27.5 mV against a threshold of 19.9 mV (an IF4 tone of 130.5 mV) with 2.3 mV of threshold spread, a signal factor of 1.24 against the 1.6 of the budget; the noise side holds 3.14.
- The IF gain follows the passives, not only the process. Between the two ss crossings, both at -40 C, it reads 37.25 / 36.45 / 34.18 dB at 30 / 60 / 90 MHz with bcs passives at 1.08 V against 43.23 / 41.62 / 38.98 dB with wcs passives at 1.32 V, 1.5 dB a stage. The model's stage gain is 11.91 dB at the first against 12.52 dB at ss_cold. The load replica reads 8.78 and 10.71 kohm there, 22% apart, while the constant-gm loop's output current moves only 12.5% (7.71 and 6.85 uA, operating point of scratch copies of the two if_gain runs), and the IF1 tail reads 72.8 uA at both, so the tail mirror loses about 6% at 1.08 V. A loop that held gm R constant would move the current at least as much as the resistor. The loop's replica device XMg1 has L = 0.72 um where the pair has 0.18 um, so the two need not follow one law, and that is the first suspect. It is not yet mended (``signoff/pending``, ``crossing_ber``).
- Attempt 1 on that miss (scratch worktree of commit 852b892, not kept): XMg1, XMg2 and XMk2 at the pair's length, 1.6 / 0.18 um a finger, so that replica and pair share one law. if_gain at 90 MHz rose to 38.43 / 36.09 / 37.82 dB at tt / ss_cold / ff_hot and 35.11 dB at ss_cold_bcs_passives, but the two ss crossings still read 38.37 and 44.41 dB at 30 MHz, 6.0 dB apart, with IF1 tails of 78.5 and 80.7 uA, and the fs component at ff_hot fell to 23.04 dB under the IF. So the replica's length is not the cause. Each crossing pairs bcs passives with 1.08 V and wcs with 1.32 V, and the tails stay equal across each pair: the current that the loop takes away for the larger resistor comes back with the higher supply. Runs at one supply with both passives separate the two (``signoff sim sims/crossings.toml if_gain --corner ss_cold_bcs_passives,ss_cold_high_supply --at vdd=1.08,1.32`` on commit ff028b7):

  ========================  ========  ===============  ===============  ==========
  ss, -40 C                 supply    gain at 30 MHz   gain at 90 MHz   IF1 tail
  ========================  ========  ===============  ===============  ==========
  bcs passives              1.08 V    37.25 dB         34.18 dB         72.8 uA
  wcs passives              1.08 V    37.98 dB         35.12 dB         58.6 uA
  bcs passives              1.32 V    42.42 dB         37.20 dB         90.1 uA
  wcs passives              1.32 V    43.23 dB         38.98 dB         72.7 uA
  ========================  ========  ===============  ===============  ==========

  At one supply the loop follows the resistors (the tail moves 24% where rppd moves 22%) and the passives move the gain by 0.7 to 1.8 dB. The supply moves it by 5.2 dB at 30 MHz over 0.24 V, with 24% more tail current, so the IF gain is flat over the three corners only because ss_cold sits at 1.08 V and ff_hot at 1.32 V. The ber miss itself comes mostly from the input: the model bench at ss_cold_bcs_passives reads 2.25 mV at the sampler at 902 MHz and -60 dBm against 3.01 mV at ss_cold, and 3.06 against 2.65 mV at 928 MHz, so the Q = 150 match, tuned with the pins' cap_cmim, moves up in frequency with bcs capacitors, and with the stage gain at 11.91 dB against 12.52 dB the weakest level falls from 60.2 to 27.5 mV. The remedies lie in the tails' supply dependence and in the share of the match's tuning that the on-chip capacitors carry; neither is made yet.
- model_gain reads 1.62 dB at ss 1.32 V -40 C, where the transistor gain is highest.
- Drift misses in sample 19 at ff 1.08 V 85 C and ss 1.08 V -40 C with bcs passives (151.9 and 152.6 ppm/C), the sample that leads at the three corners.
- if_gain keeps 0.18 dB over the 34 dB row at ss_cold_bcs_passives. The fs component at IF4 lies at least 30.7 dB below the least -60 dBm IF at every crossing, read before the tones start.

Sampler bias at a third of vref
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To find where the 5.2 dB between 1.08 and 1.32 V comes from, we split the chain gain by block in scratch copies of the if_gain deck (schematic ifcore, the three -60 dBm tones, Fourier of the hold nodes and of each stage output at 30 MHz):

==================  =========  =======  =======  =======  =======  ========
ss, wcs, -40 C      sampler    IF1      IF2      IF3      IF4      chain
==================  =========  =======  =======  =======  =======  ========
1.08 V, vcm 0.3 V   -7.16 dB   12.64    12.63    12.33    7.37     37.82 dB
1.32 V, vcm 0.3 V   -4.71 dB   13.60    13.59    13.15    6.46     42.09 dB
1.08 V, vcm 0.2 V   -5.50 dB   12.64    12.63    12.20    6.31     38.28 dB
1.32 V, vcm 0.2 V   -4.44 dB   13.60    13.58    13.10    6.22     42.07 dB
==================  =========  =======  =======  =======  =======  ========

Half of the supply dependence is in the sampler. Its NMOS switches take their gate from trk, which swings to vdd, and with the pins at 0.3 V they keep about 0.28 V of overdrive at ss, 1.08 V and -40 C, so the track resistance rises and the held tone falls 2.4 dB. The rest is about 1 dB in each of IF1 to IF3, from the tails. IF4 compresses with three tones at -60 dBm and gains less at 1.32 V than at 1.08 V.

Operating points of the same decks at nine combinations of process, passives, supply and temperature show the tails' part:

- The IF1 to IF3 gates sit at the outputs' common mode, so the tail node follows vdd. At ss, 1.08 V, -40 C it sits at 0.22 V. XMT (1 um) then carries 11% less than at the 0.36 V it sees at 1.32 V, by drain-induced barrier lowering, while the diode XMB sees 0.34 V at both. A DC sweep of one 100 / 1 um device at ss and -40 C read 68.4 uA at 0.22 V against 76.3 uA at 0.34 V.
- The constant-gm loop's own output rose 11.7% from 1.08 to 1.32 V (7.72 to 8.62 uA), because XMg2's drain moves with vdd (0.30 to 0.51 V) and the PMOS mirrors see unequal drains.

Attempt 2 on the ber miss (scratch copies, not kept): XMB's drain moved onto a replica of a pair side (1.6 / 0.18 um, gate on cm) so that reference and tail share one drain voltage, a resistor from top to cm to lift the gates and tail by a quarter (or a sixth) of the load drop, and the loop's devices four times longer (XMg1 25.6 / 2.88 um, PMOS mirrors 8 / 4 um) with XRs at 43 um to keep 94 uA at tt. The loop's supply dependence fell to 7%, and the chain gain at 90 MHz rose 0.6 dB at ss, 1.08 V with bcs passives, but fell 1.2 dB at tt and 2.1 to 3.2 dB at ff and 85 C, because the lifted tail takes the pair's drain headroom, which IF4's swing needs at ff. Without the lift, the matched reference drove the tail into triode at ff, 1.08 V and 85 C (0.02 V). So the IF stages' headroom does not allow the tail to be made supply-independent this way.

Attempt 3, kept: the bandgap's divider puts vcm at a third of vref (0.20 V) instead of half. The sampler's switches gain 0.1 V of overdrive, and the held tone rises 1.7 dB at ss, 1.08 V and 0.3 dB at 1.32 V. The model reads the IF gain from small tones and so sees the whole of it, while if_gain, with -60 dBm tones, sees less because IF4 compresses. vref and the branch current are unchanged.

Crossings on the new sampler bias and bandgap core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings CROSSING_JOBS=6`` on commit 45ef939 (vcm at a third of vref, the core at an area ratio of 20, pd_current from the integrated charge, chain.sp at -80 dBm, and quiet added to the crossing benches). Mismatch rows give the worst of their samples (20, quiet 10 at 3 sigma).

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_cold_bcs_passives
     - ff_hot_wcs_passives
   * - vref_settle (3 us)
     - 1.25 us
     - 1.45 us
     - 1.62 us
     - 1.36 us
   * - vref_settle_mismatch (3 us)
     - 1.32 us
     - 1.59 us
     - 1.74 us
     - 1.41 us
   * - bandgap_startup (5 us)
     - 2.65 us
     - 2.72 us
     - 3.08 us
     - 2.60 us
   * - startup_mismatch (5 us)
     - 2.72 us
     - 2.86 us
     - 3.20 us
     - 2.64 us
   * - bandgap_loop (45 deg)
     - 58.3 deg
     - 70.1 deg
     - 62.0 deg
     - 67.7 deg
   * - drift (150 ppm/C)
     - 72.5 ppm/C
     - 116.1 ppm/C
     - 111.9 ppm/C
     - 66.5 ppm/C
   * - if_gain (34 dB), extracted core
     - 39.30 dB
     - 35.66 dB
     - 34.59 dB
     - 39.49 dB
   * - fs_feedthrough (22 dB)
     - 31.99 dB
     - 35.82 dB
     - 37.42 dB
     - 31.52 dB
   * - pd_current (200 nA)
     - 3.8 nA
     - 113.0 nA
     - 1.0 nA
     - 131.3 nA
   * - quiet (0 mV at 3 sigma)
     - 85.2 mV
     - 54.2 mV
     - 68.9 mV
     - 69.7 mV
   * - ber (1e-3), model
     - 1.5e-4
     - 1.5e-4
     - 1.5e-4
     - 2.4e-4
   * - ber_66 (stretch), model
     - 1.5e-4
     - 0.51
     - 0.51
     - 2.4e-4
   * - model_gain (1.5 dB)
     - 1.11 dB
     - 0.14 dB
     - 0.09 dB
     - 1.06 dB

Every row is met at every crossing; only the stretch row ber_66 misses. pd_current reads higher than before (131.3 against 92.8 nA at ff_hot_wcs_passives) because the integrated charge replaces the step-dependent average, not because the cells leak more; a scratch copy of the old crossing deck read 91.4 nA by charge where its average read 88.6 nA, and the present figures carry the new core and divider as well. The bandgap's phase margin is lowest at ss_cold_high_supply (58.3 deg), from the larger amplifier pair.

Bandgap core at an area ratio of 20
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift row's worst sample was 122.4 ppm/C at ff_hot and 151.9 / 152.6 ppm/C at two crossings, always sample 19. We split the spread of the fitted vref slope by device group in scratch runs at tt over 60 seeds, with the mismatch of one group switched off at a time (``mm_ok=0``). With eight HBT instances a side the spread was about 50 ppm/C, of which 39 came from the HBTs (Q1 26, Q2 23), 14 from the amplifier's pair and load, 12 from the core mirror and 5.5 from the resistors. The amplifier's offset mostly moves vref, not its slope.

Worst drift over 20 samples (``signoff sim signoff/petwake.toml drift --samples 20``, schematic, in a scratch worktree of commit ef779c7; the crossings from ``sims/crossings.toml``):

.. list-table::
   :header-rows: 1

   * - Core
     - tt
     - ss_cold
     - ff_hot
     - worst crossing
   * - Q1 4 x Nx=1, Q2 4 x Nx=10 (before)
     - 112.0
     - 118.7
     - 122.4
     - 152.6
   * - 8 a side, XR1 110.8 um, XR2 821 um
     - 153.6
     - 157.1
     - 174.3
     - 202.3
   * - the same, amplifier pair 4 / 8 um
     - 143.5
     - 144.4
     - 156.0
     - not run
   * - Q1 8 x Nx=1, Q2 16 x Nx=10, XR1 144.3 um, XR2 820 um
     - 92.1
     - 96.2
     - 104.7
     - not run
   * - the same, amplifier pair 2 / 8 um
     - 85.8
     - 88.1
     - 93.8
     - 121.6
   * - the same, amplifier pair 4 / 8 um (kept)
     - 82.5
     - 85.2
     - 88.2
     - 116.1

More instances alone did not help, because every draw moves, and with four more Q1 units the resistors had to be set again (XR1 and XR2 together, for zero slope at 27 C and vref at 0.603 V at tt). The area ratio of 20 lowers the share of the HBT spread in the PTAT voltage, from 1/ln 10 to 1/ln 20 per unit of area error, and brought the spread to about 35 ppm/C; the larger amplifier pair to 33 ppm/C, and vref's spread from 9.6 to 6.4 mV. Q3 moves to Nx=4 a side so that it still copies Q1's current (ib_env rises 4% at tt, 1.97 to 2.05 uA).

The larger pair costs phase margin: bg_loop reads 65.6 / 58.8 / 69.6 deg at tt / ss_cold / ff_hot against 78.2 / 76.2 / 79.6 deg, with the crossover at 1.2 / 1.66 / 0.94 MHz; the limit is 45 deg. Over 20 samples the worst enable settling is 1.92 us and the worst start-up from a ramp 3.37 us (ss_cold, sample 4), against 1.84 and 3.30 us. An enable run takes 1.95 s of analysis against 1.57 s.

The planted circuit fault moved with the resistor: it now draws R1 114.3 um long instead of 144.3 um. A scratch run of that slip at tt without mismatch read 354 ppm/C.

Planted circuit fault
---------------------

``tests/faults/ptat_resistor_length.patch`` draws the PTAT resistor R1 of the bandgap core 114.3 um long instead of 144.3 um, one digit mistyped (until the core at an area ratio of 20 it drew 151.2 um instead of 115.2 um), and the ``[[fault]]`` entry ``ptat_resistor_length`` expects the drift row to catch it. The bandgap cell is read directly by the testbenches, so the fault needs no build. On a patched copy of the earlier core, ``signoff sim signoff/petwake.toml drift --corner tt,ss_cold,ff_hot`` read 325 to 539 ppm/C, with all 60 samples over the limit (210 s of CPU), where the clean cells gave at most 144.8 ppm/C. On the present core the CI run of commit 1ade81e read 262 to 394 ppm/C, all 60 samples over the limit. The enable, startup and bg_loop rows still pass with the fault, so only the drift row sees it.

No-signal margin over mismatch
------------------------------

The threshold must sit above the no-signal level at the comparator input, which is the bbamp output difference with detected clock feedthrough and the offsets of envdet, bbamp and the comparator. ``benches/quiet.sp`` checks that margin on transistors over mismatch. It holds the receive path from the sampler to the comparator: the bandgap loaded by every consumer, clkbuf, ifcore, IF3, IF4, envdet, bbamp and the comparator, with the wire loads of ``cells/petwake.spice`` and the bench match on a 50 ohm source at rest. The clock runs at 195 MHz through a kit buffer on ``vdd_stim``. There is no logic, so clk_cmp comes from a kit buffer on ``vdd_stim`` (standing in for the divider's flip-flop, 0.2 ns after the clock edge) through the same always-on AND gate as in the macro, at fs/16.

The run starts from the operating point with en high and lasts 0.4 us. The window is 0.2 to 0.4 us and holds three decisions. The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``no_signal_mv``
     - highest bb_p - bb_n over the window
   * - ``decision_mv``
     - highest bb_p - bb_n just before a rising edge of clk_cmp
   * - ``comparator_offset_mv``
     - input difference at which the comparator first decides high
   * - ``margin_mv``
     - ``comparator_offset_mv`` less ``no_signal_mv`` (row ``quiet``, at least 0 at mean less 3 sigma)
   * - ``decision_margin_mv``
     - the same at the decision instants only
   * - ``detected_mv``
     - mean det_sig - det_ref over the window
   * - ``high_decisions``
     - comparator decisions read high in the window

Notes on the method:

- The chain's comparator cannot be swept without a source between bbamp and its inputs. Its offset is therefore read on a twin instance in the same run, with its own mismatch draw, clocked at fs/2 and fed through bbamp's output impedance (100 kohm rppd and 0.6 pF cap_cmim) with a differential ramp of plus and minus 25 mV about the chain's common mode. The trip point lies midway between the last low and the first high decision, about 1.5 mV apart. The twin has the same offset distribution as the chain's comparator, so the spread of ``margin_mv`` over samples is right, but a sample's figure does not describe the comparator of that sample's chain.
- The worst instant of the window comes just after each decision. The latched comparator loads its two inputs unequally, and bb_p - bb_n steps up by 8 to 16 mV and recovers over the next 80 ns. ``margin_mv`` includes that step, so it lies 8 to 16 mV below ``decision_margin_mv``.
- In five of ten mismatch samples at ss_cold, Newton's method from a zero guess converged on a second DC state of the bandgap with vref at 0.33 to 0.35 V and ready high, and the chain sat unbiased. In samples 3 and 5, core_b equalled core_c (no current in R1) and gate_ptat sat near 0.76 V. Nodesets on vref and on the core nodes did not move it. An enable transient of sample 3 (scratch deck, clock stopped) settled at vref = 0.577 V instead. The bench now checks vref after ``op`` and, below 0.5 V, takes the operating point from a 10 us ngspice ``optran`` with every source on, like a power-up with en high. A 100 ns optran step stalled in an HBT at -40 C in sample 9, so the step is 5 ns. Any run whose vref is outside 0.5 to 0.7 V in the window prints no figure. The state belongs to the bandgap, and ready does not flag it. It may be the state behind the open drift case above.

Integration was chosen at tt without mismatch on the final deck:

.. list-table::
   :header-rows: 1

   * - Method
     - CPU
     - ``margin_mv``
     - ``decision_mv``
     - ``comparator_offset_mv``
     - ``detected_mv``
   * - trap, reltol 1e-3 (chosen)
     - 91 s
     - 96.37
     - -106.56
     - 3.19
     - 0.169
   * - trap, reltol 1e-4
     - 156 s
     - 95.49
     - -106.45
     - 3.18
     - 0.176
   * - gear, reltol 1e-4 (the ``[spice]`` default)
     - 230 s
     - 95.54
     - -106.56
     - 3.18
     - 0.175

Trap at reltol 1e-3 agrees with the run at a tenth of the tolerance within 0.9% on ``margin_mv`` and within 0.11 mV on every other figure (``detected_mv`` differs by 4% of a level of 0.17 mV), at 58% of its cost.

All runs keep the 66 ps maximum step of the RF benches. Without it, trap at reltol 1e-4 took 216 s instead of 192 s on an earlier 0.7 us version of the deck.

Results over ten mismatch samples (``signoff sim signoff/petwake.toml quiet --corner X``, schematic, commit 471e895 with the optran step at 5 ns):

.. list-table::
   :header-rows: 1

   * - Sample
     - tt
     - ss_cold
     - ff_hot
   * - 1
     - 100.44
     - 101.36
     - 101.77
   * - 2
     - 98.42
     - 98.71
     - 95.50
   * - 3
     - 107.64
     - 108.99
     - 103.53
   * - 4
     - 91.24
     - 89.77
     - 88.74
   * - 5
     - 95.99
     - 105.92
     - 90.15
   * - 6
     - 97.32
     - 99.14
     - 94.42
   * - 7
     - 64.40
     - 73.30
     - 58.29
   * - 8
     - 101.30
     - 101.87
     - 97.86
   * - 9
     - 91.54
     - 88.77
     - 89.33
   * - 10
     - 89.63
     - 95.92
     - 84.67
   * - mean
     - 93.79
     - 96.38
     - 90.43
   * - sigma
     - 11.66
     - 10.29
     - 12.77
   * - mean - 3 sigma
     - 58.81
     - 65.51
     - 52.11

The figures are ``margin_mv`` in mV, and sigma is the sample deviation over ten. The row is met at every corner. The comparator decided low in all 90 decisions. One run costs 86 to 89 s of CPU (tt 856 s, ss_cold 887 s, ff_hot 870 s for ten samples, including the optran of five ss_cold samples), so the row adds about 44 CPU-minutes to CI.

Sample 7 is the lowest at every corner, and the cause is clock feedthrough. At tt and ff_hot its detected level is 3.0 and 5.3 mV, where the other samples read -0.3 to 1.1 mV. With the clock stopped (scratch copy of ff_hot sample 7) the detected level is -0.07 mV and ``no_signal_mv`` is -89.9 mV instead of -50.5 mV. With the clock running, IF4 carries 72 mV peak at fs in that sample (fourier over the last clock period), against 166 to 225 mV for the -60 dBm IF at 90 and 60 MHz IF at ff_hot (if_gain), so mismatch brings the feedthrough to 7 to 10 dB below the IF where the nominal schematic gives 22.4 dB. The hold nodes already differ by 0.54 mV at fs there, so the sampler and its clock drive are the first suspects. At ss_cold sample 7 detects 0.99 mV with 22 mV peak at fs on IF4. With the clock stopped it detects -0.04 mV and ``no_signal_mv`` reads -91.3 mV instead of -67.6 mV, so there too the shortfall is feedthrough (scratch copy of ss_cold sample 7). The detected level mixes envdet offset and feedthrough, and only such a clock-stopped run separates them. The twin comparator spreads by 3.7 to 6.0 mV sigma, which is small against the 11.6 to 13.9 mV sigma of ``no_signal_mv``.

Clock feedthrough without mismatch is held by the project row ``fs_feedthrough`` (``if_gain.fs_below_if_db`` at least 22 dB). It read 29.97 / 36.19 / 22.38 dB at tt / ss_cold / ff_hot (``signoff sim signoff/petwake.toml if_gain --corner X``, gear at reltol 1e-4 from ``[spice]``), so ff_hot is met with 0.4 dB to spare.

Control logic bench
-------------------

``tb/petwake_ctrl_tb.sv`` checks the RTL of ``petwake_ctrl`` in Icarus against a reference inside the testbench. The reference counts the rising edges of clk since en and ready were last both high, and predicts clk_cmp and data from that count alone. The release takes two edges, clk_cmp rises at edge 10 and falls every 16 edges from edge 18, and data is 0 until it takes cmp at the 13th falling edge of clk_cmp (edge 210). Both outputs are compared with the prediction in the middle of every clk period, and the testbench also checks:

- clk_cmp is high for 8 and low for 8 clk edges, and first rises at edge 10 after release.
- clk_cmp and data are 0 within 10 ps of en or ready falling between clk edges while both were high.
- With cmp held high through the hold-off, data first rises at edge 210, two edges of release and then 13 periods of clk_cmp.
- At each probed falling edge of clk_cmp, cmp changes 0.3 ns before the edge and again 0.3 ns after it, and holds the opposite value at every other clk edge, so data shows which edge takes it.

cmp comes from ``tb/comparator_source.sv``, a behavioural comparator with a fixed-seed random decision 1.5 ns after each rising edge of clk_cmp. The comparator output of the receiver model can take its place. The sequence runs at 192, 195 and 198 MHz. At each clock ready drops while data is received, en drops with ready high, ready drops during a hold-off, and both drop together. Every release falls at a random point between 20% and 80% of a clk period, from a fixed seed.

The reset test ``tb/petwake_ctrl_reset_tb.sv`` starts with every flip-flop unknown, en high, ready low and the clock running at 195 MHz. ready rises after 40 clk periods, and the run goes on through the hold-off and six periods of clk_cmp. The RTL and the gate netlist ``build/petwake_ctrl.v`` on the kit's Verilog cell models run side by side, because make renames the netlist's module to ``petwake_ctrl_gates``. The gate view has zero delays, as the netlist has no SDF. Unknown values of clk_cmp and data are counted in the middle of every clk period, in reset too, and reset_unknowns is the sum over both views.

``make logic-bench`` builds and runs both, and the bench ``logic`` of ``signoff/petwake.toml`` calls it. ``tests/test_logic_bench.py`` runs both testbenches on the RTL and on edited copies of it.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``signoff sim signoff/petwake.toml logic``
     - failures = 0 (10,424 comparisons), reset_unknowns = 0 on both views, 1.4 s of CPU
   * - Hold-off, release to the first data taken
     - 1.090 to 1.092 us at 192 MHz, 1.073 to 1.075 us at 195 MHz, 1.057 to 1.059 us at 198 MHz
   * - Scratch copies of the RTL through the testbench
     - every one failed (30 to 7,412 failures): hold-off one edge long or short, data taken at the rising edge of clk_cmp or one clk edge early or late, one synchroniser stage, a synchronous reset, reset from en alone or ready alone, clk_cmp at clk / 8, no hold-off, inverted data
   * - Scratch copy without the reset of data through the reset test
     - 57 unknowns on the RTL view

The hold-off lasts 13 periods of clk_cmp (1.05 to 1.08 us) from the end of the release, and the release adds two clk periods and the fraction of a period before the first edge.

Planted logic fault
-------------------

``tests/faults/holdoff_count.patch`` compares the hold-off count with ``HOLDOFF_CYCLES`` instead of ``HOLDOFF_CYCLES - 1``, so data is first taken at the 14th falling edge of clk_cmp. The ``[[fault]]`` entry ``holdoff_count`` expects the logic_bench row to catch it. The bench's make target rebuilds whatever the patch touches. In ``signoff run signoff/petwake.toml --only faults`` the patched copy read failures = 185 (data 0 where 1 was expected from clk edge 210 on), with reset_unknowns still 0. That run was stopped after 8 minutes, before its clean baseline finished, because the baseline runs every row of the specification on a copy. The faults check has therefore not given its own verdict, and ``signoff/pending`` says so.

Drawn core (ifcore)
-------------------

The sampler and the first two IF stages are drawn by ``layout/ifcore.py`` (``make layout``), which places the kit's PCells and draws its own wires into ``build/gds/ifcore.gds``. ``doc/ifcore_layout.png`` is generated from that GDS by ``layout/render.py`` (``make layout-image``). ``signoff/ifcore.toml`` checks DRC and LVS and runs ``if_gain`` on the extracted core at every corner, and ``signoff/petwake.toml`` lists ifcore with its layout, so every chain bench of that configuration simulates the extracted netlist.

.. image:: ifcore_layout.png

Floorplan
~~~~~~~~~

The core is mirror-symmetric about a horizontal axis. rf_p and rf_n enter at the left, the signal runs to the right through the sampler, IF1 and IF2, and outp and outn leave at the right edge. vdd and vss run as rails along the top and the bottom edge.

- Devices of one half (pin capacitor, switches and dummies, the rhigh bias resistors) sit in an outer row, drawn once and placed again mirrored for the negative half.
- Shared and matched devices sit on the axis: the hold capacitors and the coupling capacitors as common-centroid squares of two units a side, each input pair as ABBA fingers with a tied dummy finger at each end, the tail mirror beside the pair as one row of 10 um fingers with the reference finger between five tail fingers on each side, the rppd loads, each in two halves in series, interleaved ABBA, then the header and its sense chain.
- Every pin is brought to a horizontal Metal3 track in the channel between its row and the next (Metal2 stubs from the axis row, Metal4 from the outer rows). A net on both sides of the axis is joined by a vertical Metal4 riser, so trk and trk_b each cross the axis at right angles and map onto themselves in the mirror. The common-centroid squares need one matched pair of such crossings for each differential net.
- In each channel the nets of its own half take the tracks nearest the axis and those of the other half lie beyond the shared ones, so the two halves of a differential net never run side by side.

Finger counts
~~~~~~~~~~~~~

Magic keeps one device per finger, and every PSP instance costs about 4 us per Newton iteration, so the counts below were chosen for matching first and for cost second. Total W and L are unchanged except in the tail mirror, whose bias was changed for the purpose (see Tail mirror).

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
     - Reason
   * - sampler switch XMN
     - 4 x 2 um
     - 2 x 4 um
     - The half-size dummy XDN is then exactly one switch finger.
   * - sampler dummy XDN
     - 2 x 2 um
     - 1 x 4 um
     - as above
   * - input pair XM1, XM2
     - 6 x 2 um
     - 2 x 6 um
     - ABBA needs two fingers a side; two dummy fingers are added in the layout.
   * - tail reference XMB
     - 1 x 2 um
     - 1 x 10 um
     - carries 8.8 uA instead of 2 uA (tt)
   * - tail XMT
     - 45 x 2 um
     - 10 x 10 um
     - The ratio holds only with fingers as wide as XMB (see Tail mirror).
   * - sense stack XMS1 to XMS3
     - 1 x 1 um each
     - 1 x 2.5 um each
     - keeps three times the pull-up current beside the wider reference
   * - header XMH
     - 24 x 5 um
     - 4 x 30 um
     - a switch, only its total width matters
   * - loads XRL1, XRL2
     - 1 x 38 um
     - 2 x 19 um in series
     - interleaved ABBA
   * - Cs, coupling capacitors
     - one unit
     - two units a side
     - common centroid

The extracted ifcore (``build/extracted/ifcore.spice``) holds 70 MOS devices (46 thin NMOS including the four pair dummies, 4 thin PMOS, 6 thick NMOS, 14 thick PMOS) against 36 MOS instances in its schematic. With 45 tail fingers of 2 um it held 140, of which the two tail mirrors took 92.

Tail mirror
~~~~~~~~~~~

The tail current comes from the bandgap's gate_ptat line in two mirror steps. A PMOS output of the bandgap (XMo1 to XMo4, from the 0.5 um diode XMpd) feeds ib into the stage's diode XMB, and XMT copies it. In the kit's PSP model the current per width of both device types changes with finger width, so a ratio is only what the drawing says when the fingers are as wide as those of the diode. With 2 uA into a 2 um reference that meant 45 tail fingers. To draw the tail with about ten fingers, we raised ib to about 10 uA and made XMB one 10 um finger.

A scratch deck (bandgap loaded by four IF stages, with copies of each bias arrangement fed from gate_ptat and their tail drains held at IF1's tail node, schematic) gave:

.. list-table::
   :header-rows: 1

   * - Bias output
     - Reference and tail
     - ib at tt
     - Tail at ss_cold / tt / ff_hot
   * - 1 x 1 um (previous)
     - 1 x 2 um, 45 x 2 um
     - 1.97 uA
     - 59.7 / 92.1 / 128.0 uA
   * - 1 x 5 um
     - 1 x 10 um, 9 x 10 um
     - 8.78 uA
     - 55.9 / 84.5 / 114.9 uA
   * - 1 x 5 um (chosen)
     - 1 x 10 um, 10 x 10 um
     - 8.78 uA
     - 62.1 / 93.8 / 127.6 uA
   * - 9 x 0.5 um
     - 1 x 10 um, 9 x 10 um
     - 9.47 uA
     - 57.6 / 90.7 / 128.6 uA
   * - 10 x 0.5 um
     - 1 x 10 um, 8 x 10 um
     - 10.53 uA
     - 56.7 / 89.1 / 126.0 uA

A single 5 um PMOS finger gives 8.4 times the current of the 0.5 um diode instead of 10, so the planned 1 : 9 tail came out 9% to 10% low at every corner. Making both ratios exact with equal fingers (the last two rows) still left the tail 4% to 5% low at ss_cold, where the tail node sits lowest. We drew the 1 : 8 arrangement first. Its extracted if_gain at ss_cold read 34.48 dB with a tail of 58.9 uA (``signoff run signoff/ifcore.toml`` on commit 1ff77c5, stopped after that corner), against 35.41 dB with 61.3 uA before, because all four stages lose gain together. The tail is now ten 10 um fingers fed from the single 5 um output. It follows the previous PTAT currents within 2% at every corner, and the reference finger sits in the middle of the row with five tail fingers on each side, so the two share a centroid. No dummy fingers were added to the mirror. An error of a few percent there only moves the bias, while two dummies a stage would add four PSP devices to the core.

The other parts that hang on ib were checked in the same scratch deck:

- The power-down sense stack. Narrow devices see a higher threshold than the 10 um reference. With the single 5 um output, the three 1/1 um devices carried 56 nA at ss_cold, no more than the pull-up, and the sense node of IF1 sat at 0.50 V. At 2.5/1 um they carry 202 / 412 / 665 nA at ss_cold / tt / ff_hot (drain at vdd/2), three to five times the pull-up (56 / 99 / 143 nA), as the 1 um stack did with the 2 um reference (167 / 294 / 440 nA).
- The gate_ptat line now drives 22 um2 of PMOS gate instead of 6 um2. With en rising from power-down, the current of a probe mirror on gate_ptat came within 1% of its final value 3.25 / 2.37 / 1.43 us after en at ss_cold / tt / ff_hot, against 3.31 / 2.42 / 1.67 us with the previous outputs (the same probe on the cells of commit b205ee0). The IF tail itself settles within 1% 3.31 / 2.43 / 1.59 us after en. Both times include the start-up of the bandgap core.
- The bandgap testbenches load ib_if1 to ib_if4 with a 10/1 um diode, the new XMB.
- In power-down at ff_hot (scratch), the 2.5/1 um sense stack leaks 5.7 nA against 2.2 nA for the 1/1 um stack, and each 5 um IF output leaks 1.5 nA into its diode against 0.26 nA for the 1 um output. The four stages should therefore add about 19 nA to the 64.6 nA recorded under Open margins. ``pd_current`` was not rerun.

The bandgap benches at tt on the cells of commit acc7c5d (``signoff sim signoff/petwake.toml BENCH --corner tt``, schematic) are unchanged from the cells of commit b205ee0 (run from an exported copy with ``--schematic``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - b205ee0
     - acc7c5d
     - Limit
     - CPU
   * - enable
     - settle_us, nominal / worst of 10 samples
     - 1.322 / 1.353
     - 1.322 / 1.353
     - 3
     - 46 s
   * - startup
     - settle_us, nominal / worst of 10 samples
     - 2.713 / 2.751
     - 2.712 / 2.750
     - 5
     - 51 s
   * - bg_loop
     - phase_margin_deg
     - 74.49
     - 74.48
     - at least 45
     - 3 s
   * - drift
     - tc_ppm, worst of 20 samples
     - 130.37
     - 130.37
     - 150
     - 19 s

The enable bench draws 56.2 uA at tt with its loads, against 28.9 uA before, because the four IF outputs now carry 8.8 uA each.

Extracted figures
~~~~~~~~~~~~~~~~~

All runs below use ``benches/if_gain.sp`` with ``method=gear reltol=1e-4`` on one thread. The CPU column is the time from the writing of the deck to the last write of its log, with ngspice near 100% of one core. For the extracted run of commit fd1bd8a the process time read by ps was 730 s.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - Corner
     - gain_min_db (90 MHz)
     - tail_ua
     - CPU
   * - ``signoff sim signoff/petwake.toml if_gain --corner tt --schematic`` (commit fd1bd8a)
     - schematic
     - tt
     - 37.03
     - 93.1
     - 467 s
   * - ``signoff sim signoff/petwake.toml if_gain --corner tt`` (commit fd1bd8a)
     - extracted ifcore
     - tt
     - 36.08
     - 93.1
     - 730 s
   * - ``signoff sim signoff/petwake.toml if_gain --corner ff_hot --schematic`` (cells of commit fd1bd8a)
     - schematic
     - ff_hot
     - 36.17
     - 128.3
     - 376 s
   * - ``signoff sim signoff/petwake.toml if_gain --corner tt`` (commit 222cc28)
     - extracted ifcore
     - tt
     - 36.42
     - 93.1
     - 711 s
   * - ``signoff run signoff/ifcore.toml -j 2`` (commit 222cc28)
     - extracted ifcore
     - tt / ss_cold / ff_hot
     - 36.44 / 35.41 / 34.96
     - 93.1 / 61.3 / 128.3
     - 749 / 729 / 783 s
   * - ``signoff run signoff/ifcore.toml -j 1`` (commit acc7c5d, tail gates all upwards)
     - extracted ifcore
     - tt / ss_cold / ff_hot
     - 36.26 / 35.47 / 34.83
     - 94.4 / 63.2 / 128.1
     - 384 / 315 / 436 s
   * - ``signoff run signoff/ifcore.toml -j 1``, tt from ``signoff sim signoff/ifcore.toml if_gain --corner tt -j 1`` (commit f62b404)
     - extracted ifcore
     - tt / ss_cold / ff_hot
     - 36.26 / 35.47 / 34.85
     - 94.4 / 63.2 / 128.1
     - 403 / 359 / 443 s

The signoff run of commit 222cc28 ended SIGNOFF PASS (drc, lvs, pex, spec and the layout fault), with its runs two at a time. The runs of commits acc7c5d and f62b404 have ten 10 um tail fingers, and their CPU column is ngspice's total analysis time. The run of acc7c5d ended SIGNOFF PASS with the same checks. The signoff run of f62b404 passed drc, lvs, pex and the layout fault and met the row at ss_cold and ff_hot, but its ngspice at tt was stopped from outside (exit code -15) while other jobs started on the machine, so it ended SIGNOFF FAIL on the missing figure. The tt figures come from the ``signoff sim`` run of the same commit, which met the row. The cells.spice of the petwake.toml run starts with the extracted ifcore, so the chain benches of that configuration simulate the drawn core. The 30 and 60 MHz tones gain 4 to 5 dB more than the 90 MHz tone at every corner.

- Extraction costs about 0.6 dB at tt (37.03 dB on the schematic, 36.42 dB extracted) and 1.2 dB at ff_hot (36.17 against 34.96 dB). ff_hot keeps 0.96 dB over the 34 dB row. The schematic of the old finger counts gave 36.06 dB at ss_cold and ff_hot, so the 37 dB aim for the extracted chain cannot be reached by finger and wiring changes alone.
- With the 45-finger tails the extracted if_gain cost about 1.5 times the CPU of the schematic at tt (711 s against 467 s), with 140 extracted MOS devices in ifcore against 36 in the schematic. With ten tail fingers the core holds 70. The runs of commit acc7c5d took 315 to 436 s of analysis time, but other jobs shared the machine differently, so the gain in CPU was not measured against the old layout under the same load.
- The 10 um tail brought the extracted gain within 0.2 dB of the 45-finger layout at every corner (36.26 / 35.47 / 34.83 dB against 36.44 / 35.41 / 34.96 dB at tt / ss_cold / ff_hot, commit acc7c5d against 222cc28).
- Clock coupling from the extraction: 3.286 fF from trk to each of hold_p and hold_n, and 4.392 and 4.408 fF from trk_b, an imbalance under 0.02 fF. The vss shields beside the clock risers were not drawn.
- (Read with the tones on, see Clock feedthrough read without RF.) The fs tone at IF4 lies 30.0 / 27.7 / 22.4 dB below the IF on the extracted chain at tt / ss_cold / ff_hot, just over the architecture's 22 dB at ff_hot. The schematic gives 20.1 dB there, so the margin comes from the circuit, not from the drawing. Sending one tail strip of each pair upwards and one downwards raised the extracted figure at ff_hot from 21.5 dB (commit 53240f9) to 22.4 dB, because outp and outn then see the same coupling to the tail. With the 10 um tail (commit acc7c5d) the figure fell at every corner, to 28.27 / 26.44 / 21.54 dB. Every tail gate contact then sat above the axis, so ib ran only in the channel beside outp. Bringing the gates of one tail half out downwards, as the two rows of the 45-finger tail did (commit f62b404), gave 28.26 / 26.46 / 21.56 dB, so ib is not the cause. The project row ``fs_feedthrough`` (at least 22 dB) is therefore missed at ff_hot by 0.44 dB and is listed in ``signoff/pending``. The schematic with the new bias was not run, so we do not know yet whether the loss comes from the bias or from the drawing.
- Wiring loads of the two halves still differ by 2 to 4 fF at IF1's outputs, at each gate pair and at outp and outn. Each ABBA pair has four outn strips (with the dummy ties) against one outp strip.

Clock feedthrough read without RF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fs figures above were read from the fs bin of the Fourier window with the three tones on. That bin also holds the second-order product of each IF tone with its image (30 + 165, 60 + 135 and 90 + 105 MHz all fall on 195 MHz), which adds to or cancels the feedthrough with the tones' phases. This is why the figure did not converge. In a scratch copy of the extracted if_gain deck at ff_hot (tones from 1 us, 2 us run) IF4 carried 20.9 mV at fs before the tones and 8.6 mV in the fs bin with them, and starting the tones at 0.5 us instead of 1 us moved the committed figure from 21.7 to 10.8 dB with the gains unchanged within 0.03 dB. ``benches/if_gain.sp`` now reads the feedthrough over 13 clock periods just before the tones start and still reads the IF tones in the last window. On the cells of commit 0148666 this gave 21.31 / 30.47 / 14.10 dB at tt / ss_cold / ff_hot (extracted core, ``signoff sim`` of if_gain), and 12.09 dB at ff_hot on the schematic, so the row was missed by up to 8 dB, not 0.3 dB.

The feedthrough comes from the sampler and the bench match together. In scratch copies of the schematic if_gain deck at ff_hot, 1 us without RF:

.. list-table::
   :header-rows: 1

   * - Source and sampler
     - fs at IF4
     - fs at IF1
     - fs at the pins, difference / sum
   * - lattice balun match (as in every bench)
     - 28.6 mV
     - 0.72 mV
     - 0.058 / 2.04 mV
   * - 84 ohm to ground through 1.57 pF at each pin
     - 0.000 mV
     - 0.000 mV
     - 0.000 / 2.06 mV
   * - lattice balun, with pin-side dummies
     - 6.87 mV
     - 0.17 mV
     - 0.012 / 0.44 mV

The switches release half their channel charge towards the pins, and only the hold side had dummies. The balun loads its two ends unequally for common mode, so the 2 mV common-mode kick at fs became a differential step at every clock edge. Making every capacitor of the extracted core symmetric (mean of each mirrored pair) lowered the fs at IF4 at ff_hot only from 20.9 to 18.4 mV, so the drawing was not the cause, and the earlier layout changes above could not mend it.

The sampler now has half-size dummies on the pin side too (XENp, XEPp and their mirror, drawn beside the pin capacitor). ``signoff run signoff/ifcore.toml`` on the cells with them ended SIGNOFF PASS (drc, lvs, pex, if_gain at every corner, the layout fault) with the extracted chain at:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_min_db
     - fs at IF4
     - fs_below_if_db
   * - tt
     - 36.46
     - 3.71 mV
     - 32.66
   * - ss_cold
     - 35.48
     - 1.94 mV
     - 38.74
   * - ff_hot
     - 34.84
     - 5.57 mV
     - 25.96

The least gain moved by +0.21 / +0.05 / -0.05 dB against the CI run of commit 8435278.

In the CI run of commit 908cd99 the quiet row's mean margin rose and its spread grew: 99.0 / 98.8 / 99.1 mV mean with 16.8 / 16.0 / 16.4 mV sigma at tt / ss_cold / ff_hot, so 48.6 / 50.7 / 50.0 mV at 3 sigma, where the CI run of commit 8435278 had its worst at 74.4 mV. The pin-side dummies are small devices with their own mismatch, and a mismatched pair kicks the pins differentially at every edge, which the nominal runs above cannot show. The row keeps about 49 mV of margin, so the dummies stay at half the switch size.

Failures met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~

- Tail current of 145 uA instead of 90 uA. The first cut drew XMT as 4 fingers of 22.5 um. In the kit's PSP model the current per width depends strongly on finger width, so the mirror ratio moved with it. A scratch deck with 2 uA into XMB and 0.35 V on the tail (tt) gave 93 uA with 45 fingers, 126 uA with 15, 153 uA with 9 and 209 uA with 4. XMT then kept 45 fingers of 2 um, the width of XMB, in two rows, which left 92 of the 140 extracted MOS devices in the two tail mirrors. The bias was later raised to 8.8 uA (tt) so that the tail could be drawn as ten 10 um fingers (see Tail mirror).
- hold_p shorted to hold_n, and the same for each gate pair and IF1's outputs (LVS counted fewer devices than the schematic). Both halves of a pair were given one track position, and the common-centroid squares put both halves into the same channel. Every net now has its own track, and the two channels are ordered as mirror images.
- 25 fF between hold_p and hold_n and 12 to 19 fF between the halves of each gate and output pair in the extraction, from tracks and risers running side by side. The track order and a 2 um space between risers and between capacitor units bring these to 3 to 6 fF.
- DRC: shapes off the 5 nm grid from capacitor tabs at fractions of the unit size. Every coordinate is snapped.
- DRC LU.b: thin NMOS more than 20 um from a substrate tie. A ptap1 now sits between every group of devices on the axis.
- DRC NW.e1 and TGO.a: the NWell tie of a thick-oxide PMOS needs 0.62 um of NWell and 0.27 um of ThickGateOx around it. The well and oxide boxes now cover the tie.
- DRC Gat.b: a poly notch at the 0.15 um dogbone pull-up, whose channel the PCell insets from its contact heads. The gate extension now starts from the middle of the finger.
- DRC M2.b: a gate via beside a strip pad on devices narrower than 0.9 um, where strip pads sit mid-finger. The gate via now keeps clear of every strip on such devices.

Control logic through the stock flow
------------------------------------

``flow/run.sh`` takes ``rtl/petwake_ctrl.sv`` through the kit's stock OpenROAD-flow-scripts (``$FLOW_HOME``, platform ihp-sg13g2) up to the end of detailed routing. It calls the flow's own Makefile with ``flow/config.mk`` and works in ``build/flow``, or in the bench's run folder when signoff starts it. The flow synthesises with its own Yosys through read_slang. On the routed database ``flow/figures.tcl`` extracts the wires with the platform's OpenRCX rules and reports the worst setup and hold end points at each corner, then runs the antenna check. ``flow/figures.py`` reads that log, the router's DRC report and the router's log, and prints ``setup_slack_ns``, ``hold_slack_ns`` and ``violations``. ``make flow`` and the command bench ``flow`` both run the script.

The settings follow the macro rather than a chip boundary.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - clock clk
     - 5.05 ns
     - clk_g at 198 MHz, the top of its range
   * - input delay (cmp), output delay (clk_cmp, data)
     - 30% of the period (1.515 ns)
     - cmp comes from the comparator and the outputs go to the always-on gates, all in the macro over short wires
   * - en, ready
     - false path
     - both are asynchronous to clk and reach only the clear of the reset synchroniser
   * - drive and load
     - sg13g2_buf_1 on every input, 5 fF on each output
     - close to the kit gates that drive and load these nets in the macro
   * - derate
     - ``set_timing_derate -early 0.95 -late 1.05`` in the SDC
     - every repair step and the final figures see it
   * - ``CORNERS``
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the kit
     - the stock flow repairs only one corner otherwise
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - margin for the difference between the flow's estimate and the extracted wires
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 holds in the clock tree too
   * - ``FILL_CELLS``
     - sg13g2_fill_1 and sg13g2_fill_2, placed before detailed routing by ``flow/fill.tcl``
     - the router then checks the fill, and the kit's decap cells are left out
   * - floorplan
     - ``CORE_UTILIZATION`` 20%, platform core margin 17.5 um
     - the platform's power ring needs the margin, so the die is 97.9 um square

The setup figure covers recovery checks and the hold figure covers removal checks. The violation count is the number of entries in the router's DRC report plus the nets that fail the antenna check. The report must hold as many entries as the router's last count in its log, or the script fails, because an empty report also results when the router stops early.

Results
~~~~~~~

From ``signoff sim signoff/petwake.toml flow`` on commit fdf7498, with ``NUM_CORES`` = 2:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst setup slack
     - Worst hold slack
   * - slow
     - 2.650 ns (clk_cmp output)
     - 0.308 ns (sync_q[0] to sync_q[1])
   * - fast
     - 3.180 ns (clk_cmp output)
     - 0.128 ns (sync_q[0] to sync_q[1])

- Synthesis gives 35 cells, 11 of them flip-flops (791 um2). After placement and the clock tree the design holds 867 um2, 23% of the core.
- The router needed four iterations (21, 18, 20 and 0 violations) and left none. The antenna check found no net in violation, and no repair was needed, so the flow inserted no diodes and no hold buffers.
- The run took 106 s of wall time and 146 s of CPU (130 s user, 15 s system), measured with ``/usr/bin/time`` while another signoff run shared the machine. The bench's limit is 10 minutes.
- The flow's last stage (GDS merge and KLayout DRC) and LVS were not run. The figures above come from OpenROAD's router, its antenna check and OpenSTA only.

Real-number model
-----------------

``model/petwake_model.sv`` is the receive chain as real-number SystemVerilog, evaluated on every rising edge of the sampling clock, with the control block ``rtl/petwake_ctrl.sv`` instantiated as it is and clocked at fs. ``make model`` builds it with its C++ harness (``model/harness.cpp``) under Verilator into ``build/model/petwake_model``. Every figure of the chain comes in as a plusarg, and the model stops when one is missing, so no block figure is written into the code.

Equations
~~~~~~~~~

Sample k is taken at t_k = k / fs. The tone at the sampler input is A cos(2 pi f_RF t) while the OOK envelope is on. Sampling at fs aliases it to 5 fs - f_RF, which the model gets by taking the phase f_RF t_k modulo one cycle.

- Track-and-hold. The switch and Cs form a first-order RC of bandwidth f_T, closed for a window w of each period. With a = exp(-2 pi f_T w / fs) and x(t) the tone through that RC (gain 1 / sqrt(1 + (f_RF / f_T)^2) and its phase), the held value is y_k = a y_(k-1) + x(t_k) - a x(t_k - w / fs). This is exact for a first-order switch, and it gives the alias gain and the window's effect without a separate figure.
- IF stages. Each of the four stages has a first-order high-pass (the AC coupling, corner f_HP), a gain G and a first-order low-pass (f_LP). Both are discretised step-invariant, which is exact for the held staircase the stages see. The coupling is read half a period after each step, because read at the end of the period it loses about 0.3 dB a stage at 2 MHz that the continuous stage does not lose.
- Detector. The detected level is k_d p / (1 + sqrt(p) / V_knee), with p = v_IF4^2 + V_ft^2 / 2, followed by one pole at f_D. V_ft is the fs tone at IF4, which is constant in the sample sequence, so it enters as its mean square.
- Baseband amplifier. Two poles at f_BB and a gain A_BB.
- Decision. The comparator input is A_BB (detected level filtered) - A_BB (b V_th - V_os), decided on each rising edge of clk_cmp from the control block. V_th and V_os are referred to the detector output. The caller enters V_os as plus and minus 3 sigma, which is an estimate from device areas and not a mismatch run.
- Start-up. While en is low every state is cleared and the comparator output is low. After en rises the bias factor b = 1 - exp(-t / tau_start) scales the signal into the IF stages and the threshold, and ready rises after t_ready.

Noise is an estimate, since ngspice has no periodic noise analysis and its devices are silent in transient. Each held sample gets a normal deviate of variance 2 kT / Cs + e_s^2 (pi / 2) f_T, which is the kT/Cs of both hold capacitors spread over 0 to fs/2 and the source noise density at the sampler input folded from the tracking noise bandwidth. The IF input gets e_IF^2 fs / 2 from an IF input noise density. The generator is xorshift64* with a fixed seed and Box-Muller.

Error count
~~~~~~~~~~~

The harness runs one pair of f_RF and fs at a time. It sends a fixed-seed random 200 kbps pattern from an enable edge and compares data at the first sample at or after each bit centre, counting the bits centred after 5 us. It then runs the wake-ups. Each starts from power-down, sends a random bit over the first 2.5 us and a random first bit centred on 5 us after enable, and compares data at 5 us. It prints both error counts, their false ones and the bit totals.

``scripts/ber.py run`` drives the harness for the nine pairs (902, 915 and 928 MHz by 192, 195 and 198 MHz) and both signs of the offset, two at a time, and ``scripts/ber.py read`` takes a folder of its outputs again. For every steady and first-bit count it gives the one-sided 95% Clopper-Pearson upper bound, and ``ber`` is the largest of them, named with its pair. No error in 20,000 bits gives 1.50e-4.

What was run
~~~~~~~~~~~~

Only a test parameter set has been run, ``tests/cases/model/chain.toml``, whose figures are plausible levels from the architecture's budget and come from no transistor run. The figures below are from that case, not from the design.

.. list-table:: ``scripts/ber.py run`` on the test case, model only, commit 1f730aa
   :header-rows: 1

   * - Level at the sampler input
     - Errors, offset +3 sigma
     - Errors, offset -3 sigma
     - ber
   * - 2.0 mV (the case as written)
     - none in any of the 18 counts
     - none in any of the 18 counts
     - 1.50e-4
   * - 1.0 mV (``--set rf_amplitude_v=1.0e-3``)
     - none in any of the 18 counts
     - every 1 bit missed, 10,006 to 10,034 of 20,000 in each count
     - 0.51 (first bit, 915 MHz at 195 MHz)

With ``--if-hz`` the harness gives the IF gain instead. It holds a tone on from 10 us after enable and takes the IF4 component over the next 40 us against the tone at the sampler input. The tones are those of the if_gain bench (945, 915 and 885 MHz at 195 MHz for 30, 60 and 90 MHz IF). On the test case it reads 41.44 / 41.61 / 41.81 dB, and the equations above give 41.42 / 41.62 / 41.78 dB. The model takes one value a sample, so its gain is that of the sample sequence, while if_gain reads the continuous IF4 output. How far the two differ is what the row ``model_gain`` will show.

One pair of 20,000 steady bits and 20,000 wake-ups takes 38.6 to 39.8 million samples and 11.7 to 14.5 s of CPU, and the 18 runs of one sweep took 232 s of CPU (117 s on two cores). The pytest tests (``tests/test_model.py``) run the same case for shorter counts. They check that -50 dBm gives no error, that no RF gives no false one and no threshold gives false ones, the sign of the offset, that a ready at 4.5 us loses the first bit, that the case detects between 0.7 and 1.6 mV, and that the IF gain follows the equations within 0.1 dB.

The parameters from block runs at each corner now come from the command bench ``model`` (next section), which also gives the IF gain against the transistors (``gain_error_db``) and the count at -66 dBm (``ber_66``). Since then the model takes two more plusargs, ``aperture_gain`` and ``hold_noise_gain`` (see the next section); the test case sets both to 1, which keeps the equations above.

Model bench
-----------

The command bench ``model`` (``signoff/petwake.toml``) runs ``scripts/model_bench.py`` once a corner. It puts the corner's ``$SIGNOFF_HEADER``, the cells of ``$SIGNOFF_NETLIST`` (the drawn ifcore as extracted) and the kit's standard cells ahead of each deck of ``benches/model/``, runs the decks with ``ngspice -b`` on one thread each (the long chain deck beside the short ones, so two processes at most), reads their printed values and stops with the deck's name on any error line, failed measure, missing, repeated, garbled or non-finite value. It then writes ``parameters.toml`` in its run folder, builds the model (``make model``) and counts errors over the nine pairs of RF (902, 915, 928 MHz) and clock (192, 195, 198 MHz) at +3 and -3 sigma of offset, 20,000 steady bits and 20,000 wake-ups each, every count with its own fixed noise seed, two harness runs at a time. It prints ``ber`` (the largest of the 36 one-sided 95% Clopper-Pearson bounds at -60 dBm), ``ber_66`` (the same at -66 dBm), ``gain_error_db``, every model parameter, the noise terms, ``cpu_s`` (its own CPU and that of every child) and its tables on stderr, where no line reads as a figure.

Block runs
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit and analysis
     - Gives
   * - ``chain.sp``
     - bandgap, clkbuf, ifcore, IF3, IF4, envdet as load, through the match; 885, 915 and 945 MHz at -70 dBm each (-60 dBm tones compress IF3 and IF4), clock 195 MHz, trap at reltol 1e-4, 0.4 us; fourier over the last 66.7 ns
     - sampler input at 885, 915, 945 MHz, hold-node and IF4 tones at 30, 60, 90 MHz (the transistor IF gain as if_gain defines it), fs at IF4 (feedthrough), voltage and current at the pins at 915 MHz
   * - ``match.sp``
     - the match from 50 ohm onto each pin's load (R parallel C) taken from chain's pin admittance at 915 MHz, .ac 902 to 928 MHz
     - levels at 902 and 928 MHz relative to 915 MHz, which scale chain's 915 MHz level (``match_check_db`` compares the deck's 915 MHz level with chain's)
   * - ``band.sp``
     - hold nodes driven by ideal sources about vcm, sampler holding, IF1 to IF4 with envdet; .ac and .noise (no KLU)
     - hold-to-IF4 gain at 30, 60, 90 MHz and the -3 dB edges; the output noise at IF4 and at envdet's gates, behind its AC coupling
   * - ``track.sp``
     - sampler held in track, ideal drive at the pins; a second copy behind the match on 50 ohm; .ac and .noise; one unit of Cs
     - the small-signal tracking bandwidth, the noise density at the pins, Cs at the corner
   * - ``detector.sp``
     - bandgap, envdet with bbamp as load, an ideal 60 MHz IF tone stepping 0 to 400 mV peak, then a step for speed
     - detector law (sig - ref against amplitude), time to 63% of a step
   * - ``smallsignal.sp``
     - envdet at rest, a behavioural differential input between envdet and bbamp, comparator as load; operating point, a slow ramp up and down (80 us), .ac
     - threshold referred to sig - ref (mean of the up and down crossings, where bbamp's lag cancels), bbamp gain at the crossing, bandwidth, gm/Id for the offset estimate
   * - ``benches/enable.sp``
     - the bandgap bench as it is
     - vref settling and ready delay

A .dc sweep first gave the threshold. At ss_cold its second point fell into the bandgap's zero-current state after gmin stepping (every later point read 0.9 nV at bbamp's output), so the deck now ramps in a transient that starts from the working operating point, and fails if vref drops under 0.4 V. At tt the ramp reads 13.176 mV and a gain of 7.3025 where the sweep read 13.176 mV and 7.3046.

The chain deck was checked at tt against a run of 1.3 us with the tones from 1 us, as in if_gain: levels and gains agree within 0.01 dB (54 s against 154 s of CPU).

Parameters
~~~~~~~~~~

- Level at the sampler input: chain's 915 MHz level times sqrt(10) for -60 dBm; 902 and 928 MHz from match.sp's ratios.
- IF stages: per-stage corners from the cascade's -3 dB edges, four identical first-order stages, each corner corrected for the other's loss at the peak; the stage gain fits band.sp's gains at 30, 60 and 90 MHz in dB.
- Tracking bandwidth: the model's first-order track-and-hold is fitted (bisection) so that its held tone, seen through the hold's aperture, gives chain's hold-node tone at 60 MHz IF. The small-signal bandwidth of the closed switch (track.sp) is two to three times higher, because the real switch is driven by a 25% pulse with finite edges; it is printed beside the fit.
- Aperture: the model reads IF4 once a sample, at the end of each hold, where it shows neither the (1 - w) T hold's sin(x)/x nor the stages' continuous roll-off. ``aperture_gain`` = (1 - w) sinc(pi f_IF (1 - w) / fs) times (continuous / sampled low-pass)^4, given per pair for its IF, scales the held sample, so IF4's samples carry the continuous IF4 tone that the detector sees, and the harness's ``--if-hz`` gain is the model's continuous-time equivalent. This is what ``gain_error_db`` compares with chain's gain. (The earlier attempt compared the sampled IF4 and read 5.86 dB.) The images of the held staircase (at fs - f_IF, about 0.4 of the tone after the stages at 60 MHz) also reach the detector and are not counted, which leaves the model slightly pessimistic on signal.
- Detector: gain and knee of the model's law fitted to detected levels at 25 to 400 mV peak in log terms (``detector_fit_rms`` about 3.5%); the pole from the time to 63%.
- bbamp: gain at the threshold crossing; the model's two equal poles from the .ac -3 dB frequency over sqrt(sqrt(2) - 1).
- Start-up: tau = vref settling to 1% / ln 100, ready from enable.sp.
- Feedthrough: the fs tone at IF4 in chain.

Noise estimate
~~~~~~~~~~~~~~

ngspice's devices are silent in transient and it has no periodic noise analysis, so noise is an estimate, made as follows.

- Held noise: 2 kT / Cs of both hold capacitors (Cs from track.sp at the corner) plus the pins' noise from the source and match, which is the .noise density at the pins weighed by the fitted tracking response and integrated over 0.4 to 1.6 GHz. ``source_noise_vhz`` is then the density that the model's formula (folding over pi/2 of the tracking bandwidth) turns into that power. Folding the density at 915 MHz over the whole tracking band instead would take no account of the match, whose loaded Q of about 6 limits the source noise to a band of some 150 MHz.
- The held noise is white in the sample sequence, so it does not see the aperture of one IF. ``hold_noise_gain`` scales it to the power that the continuous staircase of held noise (held for 3/4 of the period) has at IF4 through the stages' continuous response, against the same samples through the model's sampled chain: 0.63 to 0.70.
- IF chain noise: the .noise output at envdet's gates, integrated over 0.1 MHz to 10 GHz and referred to IF4 by the gates' share of the IF tone (0.90 to 0.92), which is the noise that the detector squares. ``if_noise_vhz`` is set so that the model's white input noise, through the model's sampled chain (its RMS gain computed from the model's own recursion), gives that power at IF4. At IF4 itself the integral is 4% higher, with the part below 2 MHz that never reaches the detector.

.. list-table:: Noise terms (model bench, commit e759b07; commit 39e1ccf within 1%)
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - 2 kT / Cs, both capacitors
     - 128 uV
     - 108 uV
     - 147 uV
   * - pins, source and match
     - 32 uV
     - 23 uV
     - 37 uV
   * - held noise at IF4
     - 29.0 mV
     - 30.3 mV
     - 24.7 mV
   * - IF chain at the detector, referred to IF4
     - 33.1 mV
     - 36.5 mV
     - 27.4 mV
   * - total at IF4, rms
     - 44.0 mV
     - 47.5 mV
     - 36.9 mV
   * - detected (k_d sigma^2)
     - 5.36 mV
     - 8.70 mV
     - 2.91 mV

The earlier attempt estimated about 56 mV at IF4 at tt, detected to about 8 mV. This one gives 44 mV and 5.4 mV. The IF chain's own noise is the larger share, and it is a plain .noise integral of the continuous chain, which the detector sees as it is. Its input-referred density at 60 MHz is 7.6 nV/rtHz at tt (band.sp), of the order that IF1's pair at 45 uA a side and its rppd loads give by hand. The 56 mV of the earlier attempt cannot be traced, as its scripts are lost. We found nothing in this estimate that is far too pessimistic and could be taken out with reason.

The transistor quiet bench cannot show noise, because its transient is noiseless, but it checks the rest of the no-signal budget. Its margin at tt (mean 93.8 mV, sigma 11.7 mV over ten samples, at bbamp's output) is 12.8 mV mean and 1.6 mV sigma referred to sig - ref through bbamp's gain of 7.3. The model's room without noise is the threshold, 13.18 mV, less the detected feedthrough, 0.2 mV, so 13.0 mV. Its 3 sigma offset estimate of 4.63 mV is close to the 4.8 mV that quiet's spread gives (which also holds the feedthrough's spread over mismatch). The threshold, the feedthrough and the offset of the model thus agree with quiet. What remains for noise at +3 sigma is about 8.4 mV at tt and ss_cold and 9.2 mV at ff_hot.

Three limits of the model are known. It is linear, while -60 dBm tones compress IF3 and IF4 (which is why chain.sp runs at -70 dBm), so it overstates the -60 dBm signal by the compression. The errors it finds are false ones, which compression does not help. About 30% of the IF chain's noise power at the detector lies below 10 MHz (1/f noise and the stages' couplings near 1.6 MHz). The model spreads it white over 0 to fs/2, which keeps its detected mean but makes its fluctuations after bbamp's 2 MHz too small. It also takes the noise as Gaussian and independent of the signal.

Decision offset estimate
~~~~~~~~~~~~~~~~~~~~~~~~

This is an estimate, not a mismatch run. It uses Pelgrom's law with the kit's coefficients, read from ``sg13g2_moslv_mismatch.lib`` (A_VT 3.9 mV um, current factor 0.5% um) and ``resistors_mod_mismatch.lib`` (rppd 1.5% um), on the devices that set the decision. The sizes are read from the cells, and each term is carried to sig - ref with gm/Id and gains from smallsignal.sp's operating point. One sigma at tt:

- detector pair against its replica (2 x 16 um2 a side): 0.975 mV
- bbamp input pair (32 um2): 0.976 mV
- bbamp second pair divided by the first stage's gain: 0.418 mV
- threshold mirror (8 um2, current mismatch times the threshold): 0.354 mV
- detector sinks (3 x 8 um2 a side, through the detector's gm/Id): 0.331 mV
- comparator input pair divided by bbamp's gain: 0.267 mV
- bbamp first-stage loads: 0.029 mV

3 sigma is 4.63 mV at tt, 4.72 mV at ss_cold and 4.61 mV at ff_hot.

Results
~~~~~~~

These are the figures of the flat threshold in bbamp and the PTAT IF tails, before the changes of the next section. From ``make ber-sweep`` on commit 39e1ccf, with chain.sp at reltol 1e-5 (its ``signoff sim signoff/petwake.toml model --corner tt,ss_cold,ff_hot -j 1``, run folders under ``build/ber_sweep/runs``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - sampler input at -60 dBm, 902 / 915 / 928 MHz
     - 2.72 / 3.04 / 3.12 mV
     - 2.98 / 3.03 / 2.77 mV
     - 2.24 / 2.61 / 2.96 mV
   * - ``match_check_db`` (match.sp against chain at 915 MHz)
     - -0.03 dB
     - +0.04 dB
     - -0.08 dB
   * - tracking bandwidth, fitted (closed switch, .ac)
     - 733 (1643) MHz
     - 532 (729) MHz
     - 757 (2329) MHz
   * - IF stage gain, high-pass, low-pass
     - 12.66 dB, 1.60 MHz, 214 MHz
     - 13.26 dB, 1.01 MHz, 175 MHz
     - 11.94 dB, 2.64 MHz, 258 MHz
   * - fs at IF4
     - 12.1 mV
     - 5.2 mV
     - 21.3 mV
   * - detector gain, knee, bandwidth
     - 2.77 /V, 331 mV, 13.9 MHz
     - 3.86 /V, 216 mV, 13.7 MHz
     - 2.13 /V, 472 mV, 14.1 MHz
   * - bbamp gain, pole
     - 7.30, 2.45 MHz
     - 6.75, 2.04 MHz
     - 7.03, 2.97 MHz
   * - threshold at sig - ref
     - 13.18 mV
     - 13.16 mV
     - 14.08 mV
   * - bias time constant, ready
     - 0.29 us, 0.83 us
     - 0.31 us, 0.99 us
     - 0.23 us, 0.72 us
   * - Cs
     - 0.506 pF
     - 0.557 pF
     - 0.456 pF
   * - model minus transistor IF gain at 30 / 60 / 90 MHz
     - -0.43 / +0.20 / +0.85 dB
     - +0.26 / +0.35 / +0.48 dB
     - -0.68 / +0.13 / +0.93 dB
   * - ``gain_error_db`` (row model_gain, at most 1.5 dB)
     - 0.85
     - 0.48
     - 0.93
   * - ``ber`` (row ber, at most 1e-3)
     - 3.9e-4 (11 false ones, all at +3 sigma)
     - 2.7e-2 (8,041 false ones, all at +3 sigma)
     - 1.5e-4 (no error)
   * - ``ber_66`` (stretch)
     - 2.9e-2 (902 MHz at 198 MHz, -3 sigma, ones missed)
     - 2.7e-2 (false ones, as at -60 dBm)
     - 0.51 (902 MHz at 195 MHz, every one missed)
   * - CPU (wall)
     - 484 s (312 s)
     - 465 s (286 s)
     - 463 s (291 s)

The first run of the bench (commit e759b07, chain at reltol 1e-4) gave the same ber at every corner, ``gain_error_db`` 0.83 / 0.44 / 0.95 dB and ``ber_66`` 1.5e-2 at tt, at 337 to 359 s of CPU. The noise terms below came from that run; the second run reads them within 1%.

ber misses at ss_cold. Every error there is a false one at +3 sigma, in every pair alike: the detected noise, 8.7 mV, is above the 8.4 mV that the threshold leaves after 3 sigma of estimated offset. The detector's square-law gain is 40% higher when cold (3.86 against 2.77 /V), and the IF chain is noisier. At -3 sigma, and at +3 sigma at the other corners, the 0 bits hold. No count at -60 dBm missed a one at any corner, so the fix lies on the side of the threshold or of the noise (a higher threshold current in bbamp, or less IF noise or bandwidth). Three thresholds were tried, below. ber_66 shows that -66 dBm at the band edge with the highest IF (902 MHz at 198 MHz, 88 MHz IF) detects under the threshold at tt and ff_hot.

Threshold trials
^^^^^^^^^^^^^^^^

The threshold mirror XMthr2 of bbamp was widened in scratch copies of the cells of commit 8a5a38f, and the model bench was run on each (``signoff sim signoff/petwake.toml model --corner ss_cold`` and ``ff_hot``, old sampler without the pin-side dummies).

.. list-table::
   :header-rows: 1

   * - XMthr2 (threshold)
     - ber at ss_cold
     - ber at ff_hot
     - Errors
   * - 2 um (1.0, as built)
     - 2.7e-2
     - 1.5e-4 (none)
     - false ones at ss_cold, +3 sigma
   * - 2.5 um (1.25)
     - 1.5e-4 (none)
     - 1.8e-2
     - ones missed at ff_hot, 902 MHz with a 192 or 198 MHz clock, -3 sigma
   * - 3 um (1.5)
     - 1.5e-4 (none)
     - 0.36
     - ones missed at ff_hot, 902 MHz with a 195 or 198 MHz clock, -3 sigma
   * - 4 um (2.0)
     - no figure
     - 0.51
     - every one missed at ff_hot; at ss_cold the bbamp ramp deck found no crossing

No flat threshold fits both corners. Cold, the detector's square-law gain is 3.86 /V and the estimated noise detects to 8.7 mV. Hot, the gain is 2.13 /V and the weakest -60 dBm tone (88 MHz IF, where the IF chain has lost about 5 dB against 30 MHz) detects only just above the threshold and its offset. Both ends scale with the detector's gain, which differs by a factor of 1.8 between the corners, while the threshold current is flat over temperature and supply. A threshold derived from a replica of the detector, or more gain at the upper IF edge at ff_hot, is the change the model asks for. The cells keep the 2 um mirror, and row ber stays open with its best worst-corner figure of 1.8e-2 (2.5 um) against 2.7e-2 as built.

CPU per corner is 463 to 484 s, within the aim of 600 s: about 145 to 175 s of ngspice (chain takes 125 to 156 s at reltol 1e-5) and about 300 s of Verilator harness for 36 counts. The bench's ``minutes = 15`` bounds its wall time, which is about 5 minutes on two cores.

Integration of the chain deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``chain.sp`` was run with trap at three tolerances (scratch copies of the deck, the cells of commit e759b07). The levels are the sampler input at 915 / 885 / 945 MHz for -70 dBm, the gains the IF4 tone against the input tone at 30 / 60 / 90 MHz.

.. list-table::
   :header-rows: 1

   * - Run
     - Input levels (uV)
     - Gains (dB)
     - CPU
   * - ss_cold, reltol 1e-4
     - 929.2 / 860.6 / 652.5
     - 43.50 / 41.41 / 38.34
     - 50 s
   * - ss_cold, reltol 1e-5
     - 957.1 / 825.2 / 697.1
     - 43.44 / 41.41 / 38.31
     - 112 s
   * - ss_cold, reltol 1e-6
     - 961.6 / 817.7 / 706.6
     - 43.44 / 41.41 / 38.30
     - 255 s
   * - tt, reltol 1e-4
     - 972.3 / 725.2 / 804.1
     - 43.81 / 41.80 / 38.86
     - 54 s
   * - tt, reltol 1e-5
     - 962.7 / 695.7 / 854.1
     - 43.76 / 41.75 / 38.79
     - 148 s

The gains hold within 0.06 dB at reltol 1e-4, and so does the hold-node ratio from which the tracking bandwidth is fitted. The Q = 150 match does not: at 1e-4 the 915 MHz level lies 0.30 dB under the run at 1e-6 at ss_cold, and the tones 30 MHz off resonance move by up to 0.7 dB. At 1e-5 it lies within 0.04 dB (0.12 dB for the side tones). The deck therefore runs at 1e-5, which adds about 60 to 95 s of CPU a corner. The results table above comes from the run at 1e-5 (commit 39e1ccf), the noise table from the run at 1e-4.

Planted model fault
~~~~~~~~~~~~~~~~~~~

``tests/faults/threshold_mirror_width.patch`` first drew XMthr2 of bbamp's flat threshold mirror 0.2 um wide instead of 2 um (``ber`` 0.505 at tt on a patched copy, commit 1f4292a). That mirror went with the replica threshold, and the patch now draws envdet's reference mirror input XMri 2 um wide instead of 4 um, as wide as the bias mirror units above it. The string sink then copies about twice the reference current, and the threshold rises from 125.6 to 247.2 mV of IF4 amplitude at tt (threshold bench on a patched copy, ramp taken to 400 mV). On a patched copy of commit eb79436, ``signoff sim signoff/petwake.toml model --corner ss_cold,ff_hot`` read ``ber`` 0.32 at ss_cold and 1.2e-2 at ff_hot, ones missed at -3 sigma, where the clean cells read 1.5e-4 at every corner.

Error rate against level
~~~~~~~~~~~~~~~~~~~~~~~~

``make ber-sweep`` runs the model bench at the three corners (``BER_SWEEP_CORNERS``), then ``scripts/ber_sweep.py`` counts the model on each corner's ``parameters.toml`` from -72 to -56 dBm in 2 dB steps, with the same 36 counts a level, and writes ``sims/ber_sweep.csv``.

``sims/ber_sweep.csv`` comes from ``make ber-sweep`` on commit 39e1ccf (chain at reltol 1e-5). The worst bound per level:

.. list-table::
   :header-rows: 1

   * - Level
     - tt
     - ss_cold
     - ff_hot
   * - -72 dBm
     - 0.51
     - 0.51
     - 0.51
   * - -70 dBm
     - 0.51
     - 0.48
     - 0.51
   * - -68 dBm
     - 0.46
     - 0.13
     - 0.51
   * - -66 dBm
     - 2.9e-02
     - 2.7e-02
     - 0.51
   * - -64 dBm
     - 3.9e-04
     - 2.7e-02
     - 0.51
   * - -62 dBm
     - 3.9e-04
     - 2.7e-02
     - 0.27
   * - -60 dBm
     - 3.9e-04
     - 2.7e-02
     - 1.5e-04
   * - -58 dBm
     - 3.9e-04
     - 2.7e-02
     - 1.5e-04
   * - -56 dBm
     - 3.9e-04
     - 2.7e-02
     - 1.5e-04

Below the sensitivity the worst count is always the first bit of 902 MHz at 192 to 198 MHz at -3 sigma, where ones are missed. At ss_cold the floor of 2.7e-2 is the false ones at +3 sigma, the same at every level. ff_hot holds at -60 dBm with no error but misses at -62 dBm (902 MHz at 198 MHz clock, 88 MHz IF, 2.24 mV at the sampler at -60 dBm), so it has less than 2 dB of sensitivity margin at that band edge. tt has about 5 dB. The sweep took about 30 minutes of wall time on two cores after the three bench runs. The first sweep (commit e759b07, chain at reltol 1e-4) gave the same bounds within the rounding above, except -62 dBm at ff_hot (0.12 against 0.27) and -66 dBm at tt (1.5e-2 against 2.9e-2).

Replica threshold and flat IF gain
----------------------------------

Row ber missed at ss_cold with the flat threshold current in bbamp, and no flat threshold fitted both ss_cold and ff_hot (Threshold trials above). Three changes close it: the IF tails take a constant-gm current so the stage gain no longer follows process and temperature, IF4 cuts the low band once ahead of the detector, and the threshold is a replica of the detector held at a reference amplitude.

IF tails from a constant-gm loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bandgap_gm`` (in ``cells/bandgap.spice``, instantiated from ``bandgap_core``) replaces the four PTAT outputs. XMg1 (6.4/0.72 um) has the W/L per ampere of one side of the IF pair (8/0.18 um at five times ib), so both sit at one inversion level. XMg2 is twelve of it over an rppd resistor of about 10.5 kohm, and a 4/2 um PMOS mirror gives four 1 : 1 outputs of about 9.7 uA at tt. gm of the pair is then a fraction of 1/R, and the stage gain gm R_L is a ratio of two rppd resistors. The core pushes about 0.5 uA into a kick node, which pulls the loop's PMOS gate down until a copy of XMg1 sinks it, so the loop cannot rest at zero current once the core runs. Every gate line has a power-down switch.

The pair is now 8/0.18 um a side in two fingers (was 12/0.25 um), with cross-coupled 6.3 fF cap_cmim from each gate to the opposite output, which cancel most of the next stage's Miller load, the largest part of the output capacitance (about 26 of 66 fF). The gate bias rhigh is 45 um long, so the coupling corner stays under 2.6 MHz at ff_hot. IF4 is ``if_stage_hp``: the same stage with its tail split into two sinks of five 10 um fingers each and 4.3 pF of cap_cmim (four units) between the sources.

Figures at ss_cold / tt / ff_hot. Band figures come from scratch copies of ``band.sp``; if_gain and fs_feedthrough from ``signoff run signoff/ifcore.toml`` on commit ea9a585 (extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - Constant-gm tails
     - PTAT tails before
   * - tail current of IF3
     - 56.2 / 94.7 / 141.7 uA
     - 60.6 / 91.4 / 124.5 uA
   * - stage gain (extracted core in the chain)
     - 12.53 / 12.63 / 12.55 dB
     - 13.26 / 12.66 / 11.94 dB
   * - fitted stage pole
     - 264 / 320 / 376 MHz
     - 175 / 214 / 258 MHz
   * - IF1 to IF3 coupling (schematic)
     - 0.96 / 1.53 / 2.56 MHz
     - 1.08 / 1.71 / 2.87 MHz
   * - IF4 high-pass (schematic)
     - 7.8 / 9.8 / 12.4 MHz
     - none
   * - share of the detector-gate noise below 20 MHz (schematic)
     - 12.1 / 10.7 / 9.4 %
     - 43.3 / 38.5 / 32.1 %
   * - if_gain, least of 30, 60 and 90 MHz
     - 35.58 / 37.98 / 37.53 dB
     - 35.51 / 36.46 / 34.82 dB
   * - fs_feedthrough
     - 39.58 / 31.21 / 23.20 dB
     - 38.8 / 32.6 / 25.9 dB

active_power reads 718.4 uW at tt and pd_current 91.1 nA at ff_hot (``signoff sim`` of each bench, extracted core). Scratch transients from power-down and from a 2 us supply ramp start the loop at every corner and over 10 mismatch seeds at ss_cold and ff_hot, with ib settled within 1% before ready rises.

Failures met on the way:

- With K = 4 and the replica at the pair's length, gm R_s rose 27% from ss_cold to ff_hot because the inversion level drifts with temperature, and the stage gain spread 0.6 dB a stage. K = 12 brings it to 0.1 dB.
- A replica at 0.18 um would carry about 7 mV of threshold spread against some 100 mV across the resistor, an error of 8% on all four tails at once. It is drawn at 0.72 um with the same W/L.
- XMg2 leaked 1.1 uA in power-down at ff_hot with vdd on its drain. A 2/0.13 um switch opens its drain, and the bandgap with its loads draws 26 nA there.
- Narrowing the pair alone reached about 300 MHz at 12.6 dB, limited by the next stage's Miller capacitance. Neutralisation raised the ss_cold pole from 294 to 370 MHz in scratch runs, and capacitors of 2.5 to 3 um peaked the response.
- The 2 um cmim PCell's own TopMetal1 is 1.26 um wide, under the 1.64 um TM1.a rule, so on small capacitors the top-plate landing now covers all of it.
- fs_feedthrough at ff_hot keeps 1.2 dB over its 22 dB row on the extracted core and misses on the schematic (21.36 dB), because the faster upper edge passes more of the 195 MHz tone.

The detector's input noise density at 60 MHz rose at ss_cold (7.48 against 6.58 nV/rtHz), while the total at the gates fell from 37.2 to 29.5 mV rms there, since the low band is gone.

Replica threshold in envdet
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector pair XMdet1/XMdet2 and the replica XMrep1/XMrep2 are 32/1 um each, in weak inversion. The replica's gates sit at the two ends of a string of two rppd segments (2/57 um, about 7.6 kohm each) hung from the gate bias vb, whose bottom is sunk by envdet's copy of the reference current. The signal gates are biased from the midpoint through their rhigh, so sig - ref changes sign when the IF tone matches the replica's DC split of 78 mV. vb sources the string current from its own PMOS copy of the reference (XMfp, XMfo), so it does not move with it. The reference comes from the bandgap as two units of the core mirror (``XMth``, one 12/4 um instance in two fingers, 5.1 uA at tt) into a 4/8 um NMOS diode. bbamp has no threshold current left, and its input pair is 32/2 um (64 um2). Its bandwidth is 1.56 / 1.28 / 1.91 MHz at tt / ss_cold / ff_hot, as before.

The threshold bench (``benches/threshold.sp``) drives envdet through IF4's load resistors with a 60 MHz tone whose amplitude ramps up from 60 to 200 mV and back in 3 us each way, and takes the mean of the two crossings of bbamp's output. Over 20 mismatch samples (``signoff sim signoff/petwake.toml threshold --samples 20``, schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - nominal threshold, IF4 differential peak
     - 123.8 mV
     - 125.6 mV
     - 127.5 mV
   * - mean / sigma over 20 samples
     - 123.2 / 5.05 mV
     - 125.0 / 5.75 mV
     - 126.9 / 6.64 mV
   * - mean less 3 sigma / plus 3 sigma
     - 108.1 / 138.4 mV
     - 107.8 / 142.3 mV
     - 107.0 / 146.8 mV
   * - reference current, nominal and sigma
     - 4.73 / 0.11 uA
     - 5.11 / 0.13 uA
     - 5.58 / 0.16 uA

The least headroom over the 20 samples at ss_cold is 36.5 mV, at bbamp's first tail. The PMOS that feeds the string from vb keeps 101.7 mV and the gate-bias PMOS 110.6 mV. The rows are ``threshold_low`` (mean less 3 sigma at least 85 mV, from the first circuit's 47 mV rms at ss_cold, which detects like a 66 mV tone, with the feedthrough at 22 dB under the IF and 2 dB of input kept), ``threshold_high`` (mean plus 3 sigma at most 158 mV, the 200 mV that IF4 is to carry at -60 dBm less 2 dB) and ``threshold_headroom`` (at least 30 mV in every sample).

- The first string of 66 um gave 144 mV at tt; 57 um gives 125.6 mV.
- Six of 20 samples at ss_cold landed in the bandgap's second DC state at the operating point and collapsed envdet. The bench takes its operating point from a 10 us transient when vref is below 0.5 V, as quiet does.
- The gate-bias PMOS of 2/4 um had 55 mV of headroom at ss_cold. At 8/4 um it has at least 101 mV.
- A second XMth instance shifted every later mismatch draw of the bandgap, and the drift row read 164.7 ppm/C. One two-finger instance keeps the draws of the other devices, and drift reads 145.97 ppm/C. Enable settling over mismatch is now 1.84 us at worst (1.52 us before).
- Trap stopped with a too small timestep at if_p in one ff_hot sample, so the bench runs gear, which read the same crossing within 0.1 mV in another.
- The ramp sets the bench's cost, about 20 to 35 s of CPU a run, 60 runs in CI. Two shorter ramps did not agree with it (scratch copies of the deck, 20 samples): 1.2 us each way from 80 to 190 mV read 96 to 107 mV where the 3 us ramp reads 111 to 128 mV, and 1.71 us each way from 95 to 175 mV, the same slope over a narrower span, read 3 to 10 mV higher per sample. The bench keeps the 3 us ramp.
- A string of 63 um (split for about 141 mV) balanced the window's two factors better in the model (about 2.0 and 2.2 at the worst corners, where 57 um gives 1.7 and 2.6), but row threshold_high read 161.6 mV at ff_hot over 20 samples against 158 mV (``signoff sim`` on a scratch edit of the cells). The string stays at 57 um, where every row and ber are met.

quiet on the replica threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

quiet now prints the fs component at IF4 over its window (``fs_if4_mv``) for each sample. Over ten samples at tt it read 1.5 to 7.9 mV, at ss_cold 1.1 to 5.0 mV and at ff_hot 2.3 to 10.2 mV. Its margin at mean less 3 sigma is 83.3 mV at tt on the final cells.

The margin spreads more than before: 31 mV sigma at bbamp's output at tt, which is 3.6 mV at sig - ref, where the area estimate of the decision offset is about 1.1 mV sigma. The spread is not a decision offset. At rest sig - ref sits at minus the threshold (-15 to -22 mV), bbamp's second stage is steered fully to one side, and its output difference is that stage's tail current times its load. In two tt samples rerun with bbamp's inner nodes saved (scratch copies of quiet's run folders), the first stage's output common mode differed by 158 mV and bbamp's outputs sat 114 and 231 mV apart, following the tail currents from the small ib_bb mirror, while sig - ref differed by only 2.2 mV. The decision, where sig - ref crosses zero, does not see that current. The model therefore takes from quiet the parts of its spread that act at the decision: the spread of ``detected_mv`` (envdet's offset and each sample's detected feedthrough, 0.89 to 1.01 mV sigma) and that of the comparator twin's trip point divided by bbamp's gain (5.5 to 6.7 mV sigma at bbamp's output), 1.14 to 1.17 mV sigma together, recorded in ``benches/model/quiet_spread.toml``. bbamp's own offset at its crossing is in the area estimate, and the threshold bench measures the crossing as a whole over 20 samples.

Model bench on the new cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- One chain feeds two decisions, at plus and minus 3 sigma of offset, each through its own instance of ``petwake_ctrl``. The harness prints both counts, and ``scripts/ber.py`` keeps a bound for each, so there are still 36 bounds a level from 9 harness runs instead of 18. A harness run takes 11.3 s alone.
- IF4 has its own high-pass, ``if4_highpass_hz``. ``band.sp`` also measures IF3, and the fit takes IF1 to IF3 from IF3's edges, IF4's corner from IF4 against IF3, and the common low-pass from IF4's upper edge.
- The threshold is -(sig - ref) at zero amplitude from ``detector.sp``, plus bbamp's own crossing from ``smallsignal.sp`` (under 0.2 uV), and the detector law is fitted to (sig - ref)(A) - (sig - ref)(0). The bench prints the IF4 amplitude the threshold stands for.
- The bench prints the window's terms and both factors against 1.6, the reason where one falls short, and the share of the detector's input noise below 20 MHz.
- The decision offset is the larger of the area estimate and 3 sigma of quiet's record. The threshold's own 3 sigma is an estimate from vref's recorded spread over 20 drift samples (``benches/model/vref_spread.toml``, 2.1 to 2.6%), the string against vref's resistor, the bandgap's reference copy and envdet's string sink, carried through the law's local exponent.
- ``chain.sp`` runs 0.25 us instead of 0.4 us. At tt and ss_cold the levels, gains and feedthrough agree with the longer run within 0.003 dB and 0.2%, at about 70% of its CPU.
- ``make crossings`` also runs the model bench at the four crossings and appends its rows to ``sims/crossings.csv``.

``signoff sim signoff/petwake.toml model --corner tt,ss_cold,ff_hot -j 3`` on the cells of commit eb79436 (extracted ifcore, model figures):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``ber``
     - 1.5e-4 (no error)
     - 1.5e-4 (no error)
     - 1.5e-4 (no error)
   * - ``ber_66`` (stretch)
     - 1.5e-4 (no error)
     - 0.43
     - 0.14
   * - ``gain_error_db``
     - 0.78
     - 0.47
     - 0.91
   * - stage gain, IF1 to IF3 high-pass, IF4 high-pass, low-pass
     - 12.63 dB, 1.44, 10.31, 292 MHz
     - 12.52 dB, 0.91, 8.10, 240 MHz
     - 12.55 dB, 2.39, 13.18, 345 MHz
   * - weakest -60 dBm level (902 MHz, 198 MHz clock)
     - 81.3 mV
     - 60.2 mV
     - 54.1 mV
   * - threshold (IF4 amplitude it stands for)
     - 16.8 mV (129.2 mV)
     - 20.4 mV (127.8 mV)
     - 14.3 mV (130.5 mV)
   * - threshold 3 sigma, estimate
     - 2.20 mV
     - 2.41 mV
     - 2.08 mV
   * - detected noise (rms at IF4)
     - 5.16 mV (43.6 mV)
     - 4.72 mV (35.3 mV)
     - 4.74 mV (47.5 mV)
   * - detected feedthrough
     - 0.06 mV
     - 0.004 mV
     - 0.13 mV
   * - 3 sigma offset (area estimate, quiet's record)
     - 3.41 mV (3.32, 3.41)
     - 3.47 mV (3.34, 3.47)
     - 3.51 mV (3.32, 3.51)
   * - signal / (threshold + 3 sigma), budget 1.6
     - 4.27
     - 2.63
     - 3.30
   * - threshold / no-signal level, budget 1.6
     - 1.95
     - 2.49
     - 1.71
   * - detector input noise below 20 MHz
     - 14.6%
     - 16.8%
     - 12.4%
   * - CPU (wall)
     - 470 s (313 s)
     - 475 s (310 s)
     - 456 s (309 s)

The first run of this bench on the new cells took the offset from quiet's record of the old cells (6.9 to 7.1 mV at 3 sigma) and missed at ff_hot with 1.7e-3, 283 false ones at +3 sigma, where the window's noise side was 1.20. The IF chain now carries more noise at ff_hot than before (47.5 against 36.9 mV rms at IF4), because its gain no longer falls there.

Cost of the CI run on the new cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of commit daad5db (``bash .ci/run`` on a clean clone) took 4,174 s on 8 cores and 6.7 CPU-hours, against 2,482 s and 3.4 CPU-hours on commit 90950d6. Its 355 ngspice runs took 21,519 s: detect 5,405 s (1,760 to 1,850 s a corner, about 900 s before), quiet 3,235 s, wake 2,408 s, response 2,260 s, the new threshold bench 2,088 s over 60 runs, ramp 1,865 s, if_gain 1,540 s in petwake and 1,193 s in ifcore, pd_current 525 s and power 464 s. The model bench took 540 to 570 s a corner, and its planted fault as much again.

Every chain bench cost 1.6 to 2 times its figure in the CI run of commit 908cd99, pd_current and power included, yet the cells are hardly more expensive. quiet's nominal run at tt on the extracted core (copies of ``signoff sim`` run folders, run side by side on an otherwise idle machine) took 72.0 s on these cells and 68.9 s on the cells of commit 90950d6, and 95 s a sample inside this CI run. Removing the four neutralising capacitors from the extracted netlist changed nothing (61.8 s against 62.0 s in another pair of runs). A first comparison, made while the CI run was loading the machine, read 112 s against 69 s, but the two runs did not share the same load, so it is not a measure of the cells. The rise therefore came with eight runs sharing this machine during the CI run, and the threshold bench adds 2,088 s. This kept CI over its budget until the runs of the next section.

Cutting the CI run to its budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs of one bench at one corner on the cells of commit ffe658e (``signoff sim``, extracted core, two to eight runs on the eight cores, CPU from ngspice's accounting) show where the time goes: detect 798 s at tt, wake 1,362 s, ramp 1,182 s, response 362 s, pd_current 288 s at ff_hot, power 223 s, if_gain 193 s at tt, quiet 45 to 60 s a sample at ss_cold (four of its ten samples take their operating point from the 10 us transient, 5 to 14 s more), threshold 15 to 20 s a sample, and the model bench 230 s a corner (its decks 93 s, of which the chain deck 74 s, and 18 harness runs of about 7.8 s). The bandgap benches take about 3 s a run with signoff's own work, and their 60 samples a row make about 640 s with the drift fault. The detect run on the cells of commit 90950d6, side by side with the same run on these cells, took 768 s against 831 s with the same 154,228 time points, so the new cells cost about 8% in the whole macro.

The machine's own sharing is the other part. Copies of quiet's tt deck (0.4 us) took 35.6 s of CPU with two runs on the eight cores, 38.5 to 39.6 s with four or six, and 47.3 to 49.4 s with eight; copies of the power deck took 223 s with four and 345 to 368 s with eight. Eight runs at a time give only 9% more throughput than six for 25 to 55% more CPU, so ``make signoff`` now runs each configuration with the cores less a quarter of them (6 of 8, 2 of 2).

Each option below was compared with the bench as it was, one option changed, the runs side by side unless stated. Times must agree within 20 ns, levels within 0.25 dB, and bits exactly.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Change
     - Figures (change against as it was)
     - CPU
   * - detect, tt
     - maximum step 68 / 136 / 200 ps (trap, reltol 1e-2)
     - bits 1 then 0 in each; 154,228 / 103,845 / 97,286 time points
     - 798 / 663 / 688 s
   * - detect, ss_cold and ff_hot
     - 136 ps
     - bits 1 then 0 (1.08 V and -31 nV, 1.32 V and 4.4 uV)
     - 631 / 677 s
   * - response, tt / ss_cold / ff_hot
     - 136 ps
     - rise 0.13997 / 0.22217 / 0.13983 us, fall 0.37072 / 0.37086 / 0.37059 us, against 0.13992 / 0.222 / 0.140 us and 0.37067 / 0.371 / 0.371 us at 68 ps
     - 240 / 231 / 249 s, against 362 s at tt in another run
   * - wake, tt
     - 136 ps (not side by side)
     - bits 1 then 0 (1.2 V, 80 nV); 149,837 against 222,858 time points
     - 927 s against 1,362 s
   * - if_gain, tt / ss_cold / ff_hot
     - tones from 0.5 us and the run to 0.8 us, against 1 us and 1.3 us
     - gain_min_db 37.668 / 35.118 / 37.324 against 37.680 / 35.12 / 37.34; fs_below_if_db 31.71 / 40.51 / 23.65 against 31.66 / 40.5 / 23.6 (ss_cold and ff_hot against the CI run of commit daad5db)
     - 131 s against 193 s at tt
   * - if_gain, ss_cold / ff_hot
     - tones from 0.35 us (not taken)
     - gain_min_db 35.53 / 37.76, 0.41 and 0.44 dB above the 1 us run: the chain has not settled
     - 92 / 95 s
   * - threshold, tt / ss_cold / ff_hot
     - maximum step 0.7 / 1.4 / 2 ns (gear, reltol 1e-3)
     - threshold_mv 125.68 / 125.92 / -, 123.89 / 124.09 / 124.45, 127.51 / 127.81 / 128.40
     - 16.8 / 14.6 / 8.5 s at ss_cold, 20.5 / 11.7 / 10.1 s at ff_hot
   * - quiet, ss_cold samples 3 and 8
     - 0.3 us with the window from 0.1 us, against 0.4 us from 0.2 us (not side by side)
     - margin_mv 105.39 / 119.09 against 106.41 / 121.24; no_signal_mv -101.35 / -113.01 against -102.27 / -114.07; fs_if4_mv 5.630 / 1.061 against 5.635 / 1.059; twin offset 4.03 / 6.07 against 4.14 / 7.17 mV
     - 36.0 / 37.2 s against 45.7 / 45.3 s
   * - ramp, tt
     - gear at reltol 1e-3 with rshunt = 1e12, against gear at 5e-4 (not side by side)
     - data_max_v 17.5305 against 17.5300 mV, ready_us 2.39249 against 2.39253
     - 725 s against 1,182 s
   * - ramp, tt
     - trap at reltol 1e-3 with rshunt = 1e12 (not taken)
     - stopped with "timestep too small" at 2.42 us in the stimulus clock buffer
     - 396 s to the stop

Options tried and not taken: quiet at reltol 1e-2 (margins within 1 mV, fs_if4_mv within 0.04 mV, 5 to 8% less CPU); quiet with a 200 ps maximum step (fs_if4_mv 6.01 against 5.63 mV in sample 3); pd_current with a 30 or 68 ps maximum step instead of 10 ps (99.7 and 101.3 nA against 92.8 nA, see ``pd_step`` in ``signoff/pending``); ``trtol = 20`` at 136 ps in response (the same 36,732 time points); and the co-simulated logic clocked through its bridge from the ideal clock source rather than from the macro (54,651 against 54,653 time points, 360 against 362 s), which shows that the bridges add no points once the 68 ps step sets them.

The CI run of commit 2c34db9 (``bash .ci/run`` on a clean clone, nothing else on the machine) took 1,999 s on 8 cores and 150m57s of user and 1m39s of system CPU for the whole run (2.54 CPU-hours, printed by ``.ci/run``), against 4,174 s and 6.7 CPU-hours for commit daad5db. Its 355 ngspice runs took 7,484 s: quiet 1,113 s over 30 samples, wake 999 s, ramp 802 s, detect 650 to 704 s a corner, threshold 475 s over 60 samples, pd_current 269 s, power 241 s, response 210 to 226 s a corner, if_gain 108 to 116 s a corner in petwake and 93 to 105 s in ifcore, and the bandgap benches 248 s with the drift fault. The model bench took 221 to 228 s a corner and 230 to 249 s in its planted fault. signoff started the benches in the order of the rows, the locked ones first, so the ramp (a project row) started only 13 minutes into the petwake run and ran alone for its last few minutes; the order of the benches in ``signoff/petwake.toml``, which that run had changed to put the longest first, did not set it, and was put back; the run still ended with ifcore and petwake at SIGNOFF PASS and every fault caught. Spread over two cores, 9,156 s of CPU is about 76 minutes, inside CI's 120; that is an estimate, as the run was not repeated on a 2-core machine. A second CI run, on commit 1b35eda (documents and records only since 2c34db9), took 1,850 s, 137m52s of user and 1m35s of system CPU, and 6,887 s in ngspice, with both configurations at SIGNOFF PASS.

The quiet window now starts at 0.1 us. Its twin comparator ramps 25 mV over 0.25 us, so its trip point is read to about 1 mV where it was read to 0.7 mV; in both samples the margin reads 1 to 2 mV lower, on the safe side. ``benches/model/quiet_spread.toml`` keeps the spread of the 0.4 us runs it was typed from. It is now generated by ``make records`` (see Mismatch records of the model).

Error rate against level on the new cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``sims/ber_sweep.csv`` now comes from ``scripts/ber_sweep.py`` on the parameter sets of the model bench runs in the table above (``signoff sim signoff/petwake.toml model --corner tt,ss_cold,ff_hot -j 3``, which ``make ber-sweep`` runs with ``-j 1``), on the cells of commit daad5db. Every corner holds 1.5e-4 (no error in any count) from -64 to -56 dBm, so -62 dBm holds 1e-3 with 2 dB to spare. The first level that errs is -66 dBm at ss_cold (0.43) and ff_hot (0.14) and -68 dBm at tt (0.22), always the first bit of 902 MHz at a 198 MHz clock at -3 sigma, where ones are missed. The sweep took about 15 minutes with five harness runs at a time.

Mismatch records of the model
-----------------------------

The model bench runs without mismatch and reads two spreads from records: quiet's spread at the decision (``benches/model/quiet_spread.toml``) and vref's relative spread for the threshold's own spread (``benches/model/vref_spread.toml``). Both were typed in from earlier runs. ``make records`` now runs quiet over its 10 samples, drift over its 20 and the model bench at tt, ss_cold and ff_hot, runs quiet again with the sampling clock held low (``--at clock_on=0``), and ``scripts/spread_record.py`` writes both records and ``sims/quiet_split.csv`` from the run logs. The crossings take the record of the corner whose transistors they keep. On commit e26ed9d:

==========  =============================  =============================  ===============  ===============
corner      detected_mv, clock running     detected_mv, clock stopped     fs at IF4        vref sigma
==========  =============================  =============================  ===============  ===============
tt          -16.83 mV, 0.359 mV sigma      -16.97 mV, 0.407 mV sigma      9.36 mV          7.78 mV
ss_cold     -20.59 mV, 0.416 mV sigma      -20.63 mV, 0.426 mV sigma      3.93 mV          7.31 mV
ff_hot      -14.06 mV, 0.394 mV sigma      -14.41 mV, 0.417 mV sigma      16.8 mV          8.51 mV
==========  =============================  =============================  ===============  ===============

With the clock stopped the fs component at IF4 is gone (about 0.1 uV), and the detected level moves by 0.04 to 0.35 mV on average, so the no-signal level's spread over mismatch is envdet's own offset, not the detected feedthrough. quiet's margin over 10 samples at 3 sigma reads 58.9 mV at ff_hot with the clock stopped against 62.2 mV with it running; the margin follows bbamp's second-stage tail (Replica threshold), not the detected level. The decision spread (detected level and the comparator twin's trip point over bbamp's gain) is 0.68 / 0.68 / 0.79 mV sigma at tt / ss_cold / ff_hot, against 1.14 to 1.17 mV in the old record; the spread of ``detected_mv`` fell from 0.89 to 1.01 mV to 0.36 to 0.42 mV with the cells since then. vref's spread is 1.2 to 1.4% where the old record held 2.1 to 2.6%, which follows the bandgap at an area ratio of 20.

``scripts/spread_record.py`` has its own tests (``tests/test_spread_record.py``): known spreads, the gain dividing only the comparator term, the stopped runs read only from their own folders, and a missing, doubled or garbled figure, a single sample or a missing gain failing.

Chain deck at -80 dBm
~~~~~~~~~~~~~~~~~~~~~

model_gain compares the model's IF gain with the transistors' in ``chain.sp``. At ss, 1.32 V, -40 C (the crossing with the highest gain, ``sims/crossings.toml`` model bench on the cells of commit e26ed9d, scratch copies of its chain deck) the three tones read:

=========  ===============  ===============  ===============
tones      30 MHz           60 MHz           90 MHz
=========  ===============  ===============  ===============
-70 dBm    47.81 dB         46.40 dB         43.49 dB
-80 dBm    48.42 dB         47.03 dB         44.10 dB
-90 dBm    48.47 dB         47.08 dB         44.14 dB
model      47.93 dB         47.06 dB         45.21 dB
=========  ===============  ===============  ===============

At -70 dBm the chain was 0.6 dB into compression there, and model_gain read 1.71 dB against the 1.5 dB row, of which 1.07 dB is the model's own shape error at 90 MHz. The model takes small-signal gains, so the deck now runs at -80 dBm, within 0.05 dB of -90 dBm; the unchanged trap at reltol 1e-5 agrees with itself across the two levels.

CI run on the new sampler bias and bandgap core
-----------------------------------------------

``bash .ci/run`` on a clean clone of commit 1ade81e, beside the lock: exit 0 in 1,719 s on 8 cores, 6,591 s of CPU in 355 ngspice runs, 135m49s user and 1m20s system for the whole run. ifcore and petwake ended SIGNOFF PASS, and the three circuit and logic faults and the layout fault were caught (ptat_resistor_length by drift at 262 to 394 ppm/C; threshold_mirror_width by ber at 2.4e-3 at ff_hot). pd_current took 79 s at its 100 ps step against 288 s at 10 ps. power took 216 s, detect 584 to 622 s a corner, wake 864 s and ramp 664 s. The bigger bandgap core cost no visible time in the whole-macro benches.

``make ber-sweep`` on the same cells (``sims/ber_sweep.csv``, commit eadda12) holds 1e-3 down to -64 dBm at every corner and down to -66 dBm at tt and ss_cold, where it stopped at -64 dBm at ss_cold and ff_hot before; -66 dBm at ff_hot reads 8.2e-2.
