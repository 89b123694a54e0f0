Design review
=============

The architecture was reviewed before any circuit work by reviewers who had no part in it, working concrete failing cases by hand. A second reading of the architecture and the specification added the cases R1 to R5. After the first whole circuit was built, measurements of its cost and convergence and a second review added findings 16 to 24. A review of the receiver in CI added findings 25 to 33, which replace the fixes of findings 5 and 9 with the replica threshold. The table keeps each finding with its severity, the fix as built, and the run that covers it. A run named here is a bench of ``signoff/petwake.toml`` unless stated otherwise. Where the covering part is not built yet, the table says so, and the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - 1
     - serious
     - IF4 DC-coupled into the detector: 3 sigma offset of IF4's pair times its gain reads above the threshold with no input, so data sticks high.
     - ``envdet`` is AC-coupled from IF4 (cap_cmim and rhigh into one shared gate bias that also drives the replica pair).
     - ``detect`` and ``response`` at every corner, and the project row ``quiet``: sampler to comparator with no RF, ten mismatch samples at every corner, judged at mean less 3 sigma.
   * - 2
     - serious
     - The lattice balun gives the pins a DC path to ground, so the 100 kohm pin bias resistors pull the sampler's common mode to about 0 V.
     - The bench match has series DC blocks of at most 2 pF each, and every RF bench drives the pins through it.
     - ``if_gain``, ``detect``, ``wake`` and ``response`` print ``vin_cm_v``, the sampler's input common mode through the match, just before RF starts.
   * - 3
     - serious
     - An ``if_gain`` bench with ideal bias loses the PTAT and rppd tracking and reads about 31.5 dB at ff_hot.
     - ``if_gain`` biases the chain from the real ``bandgap``, loaded by every consumer.
     - ``if_gain`` at every corner prints IF1's tail current from the bandgap.
   * - 4
     - serious
     - The model counted the first bit once per (f_RF, fs) pair, so a first bit that is always wrong passes.
     - The model bench takes the worse of the steady and first-bit rates over at least 3,000 wake-ups each.
     - Not built yet (pending ``model``). Finding 22 replaces this fix.
   * - 5
     - serious
     - A fixed tap threshold against a bbamp common mode that follows vdd and the PTAT current spreads the threshold five times across corners.
     - First built as ``ithr`` (a mirror of the vref branch) into one rppd load of bbamp's second stage. Finding 26 replaces it with the replica threshold in ``envdet``, which sits on the signal's own common mode by construction.
     - ``detect`` and ``response`` at every corner. ``make crossings`` runs the bandgap benches, ``if_gain`` and ``pd_current`` at the crossings; the receive benches have not been run there.
   * - 6
     - serious
     - With en held high through a supply ramp the reset synchroniser may power up released, so data can rise while vref is still 0.
     - The logic's asynchronous reset is NOT(en AND ready), and ``ready`` is a current-good flag of the bandgap that stays low until the core current passes about 80%.
     - ``ramp`` at tt (project row ``ramp_data_low``) holds data low through a supply ramp with en high. The Icarus reset test (bench ``logic``, row ``logic_reset``) starts every flip-flop unknown with en high and ready low, then raises ready, on the RTL and on the gate netlist.
   * - 7
     - serious
     - Leakage of the logic at ff, 1.32 V, 85 C alone reaches the 200 nA power-down limit.
     - The logic sits on a rail switched by an sg13_hv_pmos header and clamped to vss while en is low; data and clk_cmp leave through always-on AND gates held low by en.
     - ``pd_current`` at ff_hot, with the clock toggling at 198 MHz.
   * - 8
     - serious
     - A 50% track window and 250 MHz stage poles leave under 1 dB of margin on the 34 dB gain row at 90 MHz, ss_cold, extracted.
     - 25% track pulse, four stages of about 12.5 dB with poles above 300 MHz on their real loads, 40 dB schematic target.
     - ``if_gain`` at every corner on the extracted core, in ``signoff/petwake.toml`` and ``signoff/ifcore.toml``.
   * - 9
     - serious
     - With the old gain the -60 dBm detector level at ff_hot left only 4.4 mV for noise and offset.
     - The gain of finding 8, envdet devices of at least 16 um2 and bbamp input devices of at least 32 um2. Findings 25 to 27 replace it: detector and replica devices of 32 um2, bbamp input devices of 64 um2, and a window that counts the detected noise.
     - ``detect`` at every corner. The model's threshold and offset from transistor runs come with the model bench.
   * - 10
     - serious
     - Whole-macro transients cost far more CPU than the architecture allowed for the longest bench.
     - wake reads bits 1 then 0, RF runs only while a bit needs it, KLU is used in the whole-macro decks, and the cost of 0.5 us at ss_cold was measured before the benches were settled (doc/design_notes.rst).
     - Superseded by finding 16.
   * - 11
     - minor
     - The comparator was registered on the clk_cmp edge that starts its decision.
     - data is registered when clk_cmp falls, half a period after the decision.
     - ``response`` at every corner, with the co-simulated gate netlist. The logic bench (row ``logic_bench``) changes cmp just before and just after each falling edge of clk_cmp, so a register on the other edge fails.
   * - 12
     - minor
     - Clock feedthrough at fs just under the -60 dBm IF level detects above the threshold.
     - Symmetric sampler with half-size dummy switches; feedthrough counted in the no-signal level.
     - Finding 21 replaces the 12 dB rule with 22 dB: project row ``fs_feedthrough`` on ``if_gain.fs_below_if_db`` at every corner, and ``quiet`` counts detected feedthrough over mismatch.
   * - 13
     - minor
     - A 48-cycle hold-off is shorter than the stated 4 us.
     - Hold-off of 13 clk_cmp cycles from reset release (1.05 to 1.08 us), data low until then.
     - ``wake`` at tt reads the first bit after the 5 us wake-up. The logic bench (row ``logic_bench``) counts the hold-off to the exact clock edge at 192, 195 and 198 MHz, and the planted fault ``holdoff_count`` (one cycle long) must fail it.
   * - 14
     - minor
     - A bench clock buffer on the measured vdd draws 10 to 20 times the power-down limit.
     - Clock and enable buffers are kit cells on their own source ``vdd_stim``.
     - ``pd_current`` and ``power`` print the stimulus supply separately (``stimulus_ua``, ``stimulus_uw``).
   * - 15
     - minor
     - Ten 2 uA consumers left nothing of a 20 uA bandgap, and a 2 uA vref branch is slow into 1 pF.
     - Bandgap budget 32 uA with a vref branch of at least 6 uA.
     - ``enable`` at ss_cold.
   * - R1
     - serious
     - The RF pins charge their off-chip DC blocks through 100 kohm; with a 100 pF block they are still unsettled when detection starts, and near mid-rail vcm the switches hardly conduct at 1.08 V, -40 C.
     - Each DC block is at most 2 pF (port table; the bench match uses 1.57 pF), so the pins settle with a time constant of about 0.4 us including the on-chip pin capacitors. vcm is about vref/2 (0.3 V), which gives the sampler's NMOS about 0.78 V of gate drive at ss_cold. No precharge switch was needed.
     - ``if_gain``, ``wake``, ``detect`` and ``response`` print ``vin_cm_v`` just before RF starts.
   * - R2
     - serious
     - The model's error rate ignores the voltage that the match really delivers to the sampler.
     - ``if_gain`` measures the sampler input amplitude at 915 MHz through the match at every corner (``vin_915_mv``). Passing it to the model as a parameter, with 902 and 928 MHz, comes with the model.
     - Not built yet (pending ``model``).
   * - R3
     - serious
     - No mismatch run covers the receive path, where offset and clock feedthrough set the threshold margin.
     - ``benches/quiet.sp`` runs the whole path from sampler to comparator with the clock running and no RF, over ten mismatch samples at every corner. The comparator's offset is read on a twin instance in the same run, because the chain's own comparator cannot be swept without a source between bbamp and its inputs.
     - Project row ``quiet`` (statistic 3sigma).
   * - R4
     - serious
     - Three errors in 3,000 bits pass a 1e-3 limit without showing it.
     - The model bench will report the 95% upper confidence bound, for steady bits and first bits separately.
     - Not built yet (pending ``model``).
   * - R5
     - serious
     - Bandgap start-up shown only without mismatch, although offset decides whether a Banba core starts.
     - The start-up releases only once ready has risen, and ready trips near 80% of the settled core current.
     - Project rows ``vref_settle_mismatch`` and ``startup_mismatch``: ten samples at every corner in CI.
   * - 16
     - serious
     - The whole macro cost about 720 s of CPU per simulated microsecond, so wake, detect, response and ramp ran outside CI.
     - response, detect and wake co-simulate the logic's gate netlist in Icarus (``benches/ctrl_cosim.spice``), response and detect start from the operating point, and each bench has integration options chosen by a convergence run (trap at reltol 1e-3 for response and detect, 1e-2 for wake, both with a 68 ps step).
     - CI runs wake (tt), detect and response (every corner) and ramp (tt). ``.ci/run`` prints the CPU of every ngspice run and their sum (``scripts/cpu_report.py``).
   * - 17
     - serious
     - Gear damps the Q = 150 match, so if_gain read about 0.5 dB high.
     - if_gain runs trap at reltol 1e-4, quiet trap at 1e-3, and response, detect and wake trap at 1e-2 with a 136 ps maximum step (68 ps before the cost was cut), each checked against a run at a tenth of the tolerance or at the finer step (times and decisions for the receive benches, whose detector level reads low at 1e-2 and is not printed). Trap stopped in the bandgap in the benches with transistor logic, so power runs gear at 1e-3 from its operating point, ramp gear at 1e-3 with 1 Tohm from every node to ground, and pd_current gear at 1e-4.
     - The convergence tables in ``doc/design_notes.rst``.
   * - 18
     - serious
     - The drift sweep of one mismatch sample at ss_cold settled in another core state when vref carried 1 pF.
     - The core has no second state. The reading came from the DC analysis: an operating point solved by ngspice's transient fallback, then a sweep that started on a point that is no solution. Another sample's operating point rests on a half-started core that a transient leaves at once. The drift bench now takes the settled vref from an enable transient, resets before the sweep, and fails when the sweep misses the settled vref by more than 1 mV.
     - The ``drift`` row over 20 samples at every corner, and the project rows ``vref_settle_mismatch`` and ``startup_mismatch`` over the same 20 samples.
   * - 19
     - serious
     - The co-simulated logic never resets in a bench that starts from the operating point with en high, so clk_cmp and data sit at the bridges' unknown level.
     - The co-simulated view holds its ready input low for the first 20 ns. The bench fails when data is not low or clk_cmp does not toggle before RF, or when data sits between the rails at a bit centre.
     - ``response`` and ``detect`` at every corner, ``wake`` at tt.
   * - 20
     - serious
     - The drawn core's finger count nearly doubles the cost per Newton iteration, and quiet over mismatch adds 66 us of chain time, so CI cannot fit 3 CPU-hours.
     - The extracted core holds 70 MOS against 198 with the first finger counts (pairs in two fingers a side, the header in four, the switches in two). The mirror ratio moves with finger width in this kit, so the tail mirrors take about 9 uA into one 10 um reference finger and copy it with ten 10 um fingers instead of 45 fingers of 2 um from 2 uA. quiet runs 0.4 us (0.3 us since the cost was cut) without the logic, and each bench has its own options.
     - ``.ci/run`` prints the CPU of every ngspice run, their sum and the CPU of the whole run. The configurations run one after the other, and the receive benches run trap at reltol 1e-2. The CI run of commit 908cd99 took 10,632 s of ngspice CPU against 28,330 s before, still about 3.8 CPU-hours with the model and faults; the CI run of commit 2c34db9 took 2.54 CPU-hours (finding 28).
   * - 21
     - serious
     - trk and trk_b drawn side by side along the axis couple unequally to hold_p and hold_n, and the step detects above the threshold with 3 sigma of offset.
     - trk and trk_b each cross the axis as one Metal4 riser between mirror-image Metal3 tracks. The extraction gives under 0.02 fF of clock-coupling imbalance between the hold nodes. The vss shields beside the risers were not drawn. The larger source of feedthrough proved to be the switches' common-mode kick at the pins, which the bench's lattice balun turns differential. Half-size dummies on the pin side cut the fs at IF4 from 28.6 to 6.9 mV at ff_hot on the schematic. if_gain reads the feedthrough before the tones start, because the tones' own products fall on fs.
     - Project rows ``fs_feedthrough`` (at least 22 dB at every corner) and ``quiet`` (every corner, extracted core).
   * - 22
     - serious
     - ber pooled over the nine pairs of f_RF and fs hides a bad pair.
     - ber is the largest of 36 bounds (nine pairs, both offset signs) over 20,000 steady bits and over the first bits of 20,000 wake-ups, each pair counted separately.
     - Row ``ber`` on the model bench at every corner (``scripts/model_bench.py``, tests in ``tests/test_model_bench.py``).
   * - 23
     - serious
     - The model bench runs without mismatch, so it would take no decision offset.
     - quiet checks the no-signal margin on transistors over mismatch. The model bench estimates 3 sigma of decision offset from the areas of the devices that set it and the kit's matching coefficients, states it as an estimate, and counts at plus and minus that offset.
     - Project row ``quiet``, and row ``ber`` at both offset signs.
   * - 24
     - minor
     - The schematic IF gain left about 1.6 dB over the 34 dB row at ss_cold, wake and detect were one deck under two names, and the main job took 2.6 CPU-hours.
     - The extracted chain was aimed at 37 dB. wake and detect share ``benches/bits.spice``, and ``make sim`` runs wake at tt with the co-simulated logic.
     - ``if_gain`` in both configurations (the 37 dB aim is missed, pending ``ifcore_gain_aim``). ``make sim``.
   * - 25
     - serious
     - The no-signal level left out the detected noise: about 47 mV rms at IF4 at ss_cold detects to 8.7 mV, which with 4.7 mV of 3 sigma offset lies above the 13.2 mV flat threshold, so ber read 2.5e-2 in false ones.
     - The model bench prints the window's terms at each corner (detected noise k_d sigma^2, detected feedthrough, 3 sigma offset, the weakest -60 dBm level, the threshold with its own 3 sigma) and both factors against 1.6. The low band is cut once in IF4, and the replica threshold (finding 26) holds both factors at 1.7 or more at every corner.
     - Row ``ber`` at every corner, with ``window_noise_factor`` and ``window_signal_factor`` printed by the model bench; ``make ber-sweep`` at -62 dBm (``sims/ber_sweep.csv``).
   * - 26
     - serious
     - The detector's gain goes as 1 / (n U_T), 3.86 / 2.77 / 2.13 per volt at ss_cold / tt / ff_hot, while the threshold current was flat, so no flat threshold fits both ss_cold and ff_hot.
     - bbamp's threshold current is gone. envdet's replica pair sits at the two ends of a two-segment rppd string carrying the reference current, so sig - ref changes sign at about 125 mV of IF4 amplitude at every corner.
     - Row ``ber`` at ss_cold and ff_hot; the project rows ``threshold_low`` and ``threshold_high`` (threshold bench, 20 samples at every corner, 3 sigma); ``threshold_amplitude_mv`` of the model bench.
   * - 27
     - serious
     - The weakest -60 dBm case (902 MHz with a 198 MHz clock, 88 MHz IF, ff_hot) detected at 25 mV where the plan put 45 mV.
     - The window is written at the weakest of the nine pairs, which the model bench names. The flat stage gain raises ff_hot, and the stage poles sit at 264 MHz at ss_cold, so the weakest level is now 54 to 81 mV at the detector.
     - The model bench at every corner (``window_signal_mv`` with its pair); ``make ber-sweep``.
   * - 28
     - serious
     - CI did not fit its budget: 12,227 s of CPU and 2,482 s on 8 cores, with the model bench and its planted fault taking most of what lay outside ngspice.
     - The model decides both offset signs from one harness run (9 harness runs a level instead of 18), and chain.sp runs 0.25 us instead of 0.4 us. Each bench's length and step were then set by convergence runs (design notes, Cutting the CI run to its budget): response, detect and wake step at 136 ps, if_gain's tones start at 0.5 us, quiet runs 0.3 us, threshold steps at 1.4 ns, and ramp runs gear at 1e-3 with 1 Tohm to ground at every node. signoff runs six benches at a time on eight cores, because eight cost 25 to 55% more CPU a run for 9% more throughput.
     - ``.ci/run`` prints the CPU of every ngspice run, their sum and the CPU of the whole run. The CI run of commit 2c34db9 took 33 minutes on 8 cores, 7,484 s of ngspice CPU and 2.54 CPU-hours for the whole run, against 70 minutes and 6.7 CPU-hours for commit daad5db. The CI run of commit 1ade81e took 29 minutes, 6,591 s of ngspice CPU and 2.29 CPU-hours.
   * - 29
     - serious
     - With PTAT tails the stage gain spread 13.3 / 12.7 / 11.9 dB over ss_cold / tt / ff_hot, 5.3 dB over four stages, so the most noise came at ss_cold and the least signal at ff_hot.
     - The IF tails take a constant-gm current (``bandgap_gm`` in ``cells/bandgap.spice``: a replica of the pair device at the pair's current density over an rppd resistor, K = 12, started by the core and switched off in power-down). The stage gain is 12.52 / 12.63 / 12.55 dB.
     - ``if_stage_gain_db`` of the model bench at every corner; ``make crossings`` runs the model bench at the four crossings; ``make ber-sweep``. On commit 123160d the crossings showed the chain gain 5.2 dB lower at 1.08 V than at 1.32 V, half of it in the sampler's track switches, and ber missed at ss 1.08 V -40 C with bcs passives (1.5e-3). vcm now sits at a third of vref (design notes, Sampler bias at a third of vref), and ``make crossings`` on commit 45ef939 reads ber within the row at every crossing.
   * - 30
     - serious
     - Raising every coupling corner to 8 to 10 MHz would break if_gain (bias resistor loading, capacitive division, the rhigh spread and the hold capacitor's discharge).
     - IF1 to IF3 keep couplings of 0.9 / 1.4 / 2.4 MHz. IF4 (``if_stage_hp``) splits its tail into two sinks with 4.3 pF of cap_cmim between the sources, a high-pass at 8.1 / 10.3 / 13.2 MHz. The detector's input noise below 20 MHz fell from 32 to 43% of its power to 12 to 17%.
     - ``if_highpass_mhz``, ``if4_highpass_mhz`` and ``gate_noise_below_20mhz`` of the model bench (band.sp) at every corner; ``if_gain`` on the extracted core in both configurations.
   * - 31
     - serious
     - A split made by pushing and pulling currents at the two replica gates moves the common mode, which sig - ref follows, and the pushing device has no headroom at 1.08 V, -40 C.
     - A two-segment rppd string hangs from the gate bias with one sink; the replica gates sit at its ends and the signal gates are biased from its midpoint. vb sources the string current from its own PMOS copy of the reference, so vb does not move with it.
     - The threshold bench prints every headroom of envdet's operating point and bbamp's first tail (row ``threshold_headroom``, at least 30 mV in every one of 20 samples at every corner; least 54.7 mV at ss_cold sample 17 in the CI run of commit 1ade81e) and the crossing over the same samples.
   * - 32
     - serious
     - The threshold amplitude carries the spread of vref and of the reference mirror (a single 2.25/4 um finger), raised to about the power 1.7 through the detector law.
     - The reference output is drawn as two units of the core mirror (one two-finger 6/4 um instance), and envdet's mirror devices are 32 um2. The model bench adds the split's own 3 sigma, an estimate from vref's recorded spread, the string resistors and the mirrors, to the threshold on the signal side.
     - ``enable`` and ``drift`` print ``iref_ua`` over their 20 samples; rows ``threshold_low`` and ``threshold_high`` over 20 samples; ``threshold_3sigma_mv`` of the model bench.
   * - 33
     - serious
     - quiet's spread over mismatch was 1.5 times the area estimate of offset, and one sample once carried 72 mV of fs at IF4.
     - quiet prints the fs component at IF4 (``fs_if4_mv``) for every sample. The model takes the larger of the area estimate and quiet's measured spread at the decision (envdet's detected level and the comparator's trip point, ``benches/model/quiet_spread.toml``), 3.4 to 3.5 mV at 3 sigma. quiet's margin itself is not used, because at rest bbamp's second stage is steered fully to one side and the margin follows that stage's tail current, which moves no decision.
     - Project row ``quiet`` at every corner, and at the four crossings in ``make crossings``. ``make records`` runs quiet with the sampling clock stopped as well and writes ``sims/quiet_split.csv`` and the model's records (design notes, Mismatch records of the model).
   * - 34
     - minor
     - The documents gave vref_settle and the rise and fall figures as the macro's.
     - Each figure names its conditions: bandgap alone with lumped loads; the response bench's burst timing against clk_cmp.
     - No run; documents only.
