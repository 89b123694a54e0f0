petwake datasheet
=================

petwake is a hard macro for IHP SG13G2 that receives 200 kbps OOK in the 902 to 928 MHz band and gives a data bit. A track-and-hold clocked at fs = 192 to 198 MHz aliases the RF with n = 5 to an IF of 5 fs - f_RF, between 32 and 88 MHz, so the receiver needs no LO and no calibration. Four AC-coupled differential stages amplify the IF, a square-law detector recovers the envelope, and a two-stage baseband amplifier compares it with a replica of the detector held at a reference amplitude and feeds a latched comparator. A current-mode bandgap biases every block and reports when its current is good. A small synthesised control block divides the clock for the comparator, retimes the bit and holds it low while the chain starts.

The macro is meant for the always-on domain of a sensor chip. It runs from one supply of 1.08 to 1.32 V from -40 to 85 C and draws about 0.74 mW while receiving.

Block diagram
-------------

::

             off-chip match (DC-blocked)   petwake
    50 ohm --[lattice L-C, Q=150]--||--> rf_p/n -> sampler -> IF1 -> IF2 -> IF3 -> IF4 -||-> envdet -> bbamp -> comparator -> ctrl -> data
                                            ^   (ifcore: sampler, IF1, IF2)          |                ^ iref        ^ clk_cmp   |
    clk_s --> clkbuf (gate, track pulse) ---+                                if_p/if_n (test)           |             +-----------+
    en -----> clkbuf, bandgap, ctrl         bandgap -> constant-gm IF tails, PTAT currents, vcm, iref, vref (pin), ready -> ctrl

The sampler, IF1 and IF2 form the drawn core ``ifcore`` (396 x 161 um), laid out from the kit's PCells with mirror symmetry about the signal axis.

.. figure:: ifcore_layout.png
   :alt: layout of ifcore

   The drawn core, rendered from the GDS that ``layout/ifcore.py`` draws (``make layout-image``). This is the layout that signoff extracts for every chain bench.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, one domain
   * - rf_p, rf_n
     - analog in
     - Differential RF from a DC-blocked match. The pins are biased inside to vcm (about 0.2 V) through 100 kohm and carry 1 pF each. Each DC block may be at most 2 pF.
   * - clk_s
     - in
     - Sampling clock, 192 to 198 MHz, CMOS levels
   * - en
     - in
     - High to receive, low for power-down
   * - data
     - out
     - Received bit, CMOS. Low in power-down and until the hold-off after reset has ended.
   * - if_p, if_n
     - analog out
     - IF4 output for probing, loaded by at most 50 fF each
   * - vref
     - analog out
     - Bandgap voltage, about 0.60 V, for a load of at least 10 Mohm and at most 1 pF. 0 V in power-down.

Operation
---------

Receive
~~~~~~~

With en high and the bias good, the chain runs continuously. The comparator decides on the rising edge of clk_cmp (fs / 16, about 12 MHz) and the logic takes the decision into data on the falling edge, half a clk_cmp period later. A -50 dBm burst at 915 MHz sets data high 0.14 us after the burst starts, and data falls 0.37 us after the burst ends (extracted core in the chain, every corner). These figures are for the response bench's timing of the burst against clk_cmp, which is the same at every corner; with another timing either edge of data can come up to one clk_cmp period (about 82 ns) later. At 200 kbps a bit lasts 5 us, so data should be read at the bit centre.

.. figure:: response.png
   :alt: RF at the sampler, detector output, baseband output and data around a 1 us burst

   Response to a 1 us burst of -50 dBm at 915 MHz at tt, from settled bias with the control logic co-simulated in Icarus. The run is ``benches/response.sp`` from ``signoff sim signoff/petwake.toml response --corner tt``, repeated from a copy of its run folder to write the waveforms (``make plot-response`` on commit 6bbce15, with the bench's trap at reltol 1e-2 and 136 ps maximum step, at which the detector level reads up to about 2 dB low), with the extracted ifcore and the other blocks as schematics. The top trace is the largest value of rf_p - rf_n in each 10 ns. data rises 0.140 us after the burst starts and falls 0.371 us after it ends, as the bench itself measures, at the bench's timing of the burst against clk_cmp; with another timing either edge can come up to one clk_cmp period later.

The RF level at the sampler pins is about 3 mV peak at -60 dBm through the match, and with three -60 dBm tones at once the chain gives 36.3 to 37.5 dB from there to IF4 at 90 MHz IF (if_gain, CI run of commit 1ade81e). The threshold is a replica of the detector: envdet's second pair sees a DC split of 78 mV from a reference current through an rppd string, which stands for an IF4 tone of about 125 mV peak at every corner (threshold bench), so sig - ref changes sign there and bbamp and the comparator only decide its sign. It sits between the weakest -60 dBm detector level and the no-signal level, which holds the detected noise, the clock feedthrough and the offsets of envdet, bbamp and the comparator.

.. figure:: if_gain.png
   :alt: gain from the sampler input to IF4 against IF at tt, ss_cold and ff_hot

   Gain from the sampler input (rf_p - rf_n) to IF4 (if_p - if_n) at tt, ss_cold and ff_hot, with the extracted ifcore and the other blocks as schematics. The curves come from ``benches/plots/if_sweep.sp``, the circuit of the if_gain bench driven by 18 tones of -78 dBm each from 880 to 965 MHz and read by a Fourier transform over the last 200 ns of a 1.5 us transient (``make plot-if-gain`` on commit 6bbce15). The squares are the if_gain bench itself at the same corners (``signoff sim signoff/petwake.toml if_gain``, three tones of -60 dBm), the run that the if_gain row judges. The shaded band is the IF range of 902 to 928 MHz with clocks of 192 to 198 MHz.

The curves lie 2.4 to 4.3 dB above the bench's points (at tt 44.42 / 43.23 / 40.89 dB at 30 / 60 / 90 MHz against 41.48 / 40.33 / 37.51 dB), because the gain of the chain falls with level: the if_gain row is a large-signal figure, three -60 dBm tones at once. Within the IF range the small-signal gain is lowest at 85 MHz, the last point inside it: 41.43, 40.29 and 41.42 dB at tt, ss_cold and ff_hot. The small-signal curve at ss_cold lies about 1.3 dB under tt at 30 MHz, and the bench's points 2.7 dB under at 30 MHz and 1.3 dB under at 90 MHz, where IF4 compresses the three tones.

Power-down
~~~~~~~~~~

With en low the clock is gated at the input of clkbuf, the bandgap and every bias current are off, thick-oxide headers open the IF stages, envdet, bbamp and the logic rail, and the logic rail is clamped to vss. The sampler is held in track, so its hold nodes sit at the pin bias, and data, clk_cmp and vref are low. No node floats. The clock may keep toggling at clk_s.

Start-up
~~~~~~~~

After en rises, the bandgap starts and ready rises once the core current passes about 80% of its settled value. ready and en release the logic's reset through two flip-flops on clk_g, and data is then held low for 13 clk_cmp periods (1.05 to 1.08 us at 198 to 192 MHz). For the bandgap alone with lumped loads (the enable bench, each RF pin 0.5 pF behind its 100 kohm bias resistor), vref is within 1% of its settled value 1.67 us after enable at ss_cold. In the macro vref settles later, because each RF pin with its DC block charges from vcm through 100 kohm. The wake bench runs the macro, with the logic co-simulated, from en at tt, and receives its bits after the 5 us wake-up with no error. The same sequence runs when vdd ramps with en already high.

.. list-table::
   :header-rows: 1

   * - Event
     - Time after en rises
     - Run
   * - vref within 1% of its settled value
     - 1.67 us at most (ss_cold), 1.79 us over 20 mismatch samples, for the bandgap alone with lumped loads; later in the macro, as the RF pins and their DC blocks charge from vcm through 100 kohm
     - CI run of commit 1ade81e, schematic
   * - data hold-off ends
     - about 1.1 us after ready rises
     - logic design
   * - first valid bit
     - 5 us
     - wake bench at tt, extracted core

Characteristics
---------------

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, passives and HBT worst case) and ff_hot (1.32 V, 85 C, passives and HBT best case). Every figure below comes from the CI run of commit 1ade81e (``bash .ci/run`` on a clean clone, 29 minutes on 8 cores), which ended SIGNOFF PASS for ifcore and petwake. An empty cell is a corner that the row does not name. The model rows count the real-number model on parameters from block runs at the corner, with noise and offset as estimates. "Extracted" means the drawn core was extracted and simulated in the chain with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Least margin
     - Source
   * - ber, model, worst of 36 counts a corner
     - at most 1e-3
     - 1.5e-04
     - 1.5e-04
     - 1.5e-04
     - 8.5e-04
     - model
   * - ber_66 (stretch), as ber at -66 dBm
     - at most 1e-3
     - 1.5e-4
     - 1.5e-4
     - 0.082
     - missed
     - model
   * - model_gain, model against transistor IF gain
     - at most 1.5 dB
     - 0.65 dB
     - 0.09 dB
     - 0.75 dB
     - 0.75 dB
     - model against extracted
   * - rise, -50 dBm burst, at the bench's burst timing against clk_cmp; at another timing up to one clk_cmp period later
     - at most 0.8 us
     - 0.140 us
     - 0.140 us
     - 0.140 us
     - 0.660 us
     - extracted
   * - fall, -50 dBm burst, at the bench's burst timing against clk_cmp; at another timing up to one clk_cmp period later
     - at most 0.8 us
     - 0.371 us
     - 0.371 us
     - 0.371 us
     - 0.429 us
     - extracted
   * - if_gain, sampler input to IF4, least of 30, 60, 90 MHz IF
     - at least 34 dB
     - 37.51 dB
     - 36.26 dB
     - 37.45 dB
     - 2.26 dB
     - extracted
   * - receive, one 5 us bit at -60 dBm
     - 0 errors
     - 0
     - 0
     - 0
     - met
     - extracted
   * - wake_receive, bits after the 5 us wake-up
     - 0 errors
     - 0
     - 
     - 
     - met
     - extracted
   * - active_power
     - at most 750 uW
     - 736.6 uW
     - 
     - 
     - 13.4 uW
     - extracted
   * - pd_current
     - at most 200 nA
     - 
     - 
     - 131.3 nA
     - 68.7 nA
     - extracted
   * - pd_current_stretch (stretch)
     - at most 50 nA
     - 
     - 
     - 131.3 nA
     - missed
     - extracted
   * - vref_settle, from enable, bandgap alone with lumped loads; later in the macro, as the RF pins and their DC blocks charge from vcm through 100 kohm
     - at most 3 us
     - 1.42 us
     - 1.67 us
     - 1.34 us
     - 1.33 us
     - schematic
   * - drift, box method, worst of 20 mismatch samples
     - at most 150 ppm/C
     - 82.5 ppm/C
     - 85.2 ppm/C
     - 88.2 ppm/C
     - 61.8 ppm/C
     - schematic
   * - bandgap_loop, phase margin
     - at least 45 deg
     - 65.6 deg
     - 58.8 deg
     - 69.6 deg
     - 13.8 deg
     - schematic
   * - bandgap_startup, from a 2 us supply ramp
     - at most 5 us
     - 2.77 us
     - 3.11 us
     - 2.60 us
     - 1.89 us
     - schematic
   * - logic_bench, failures at 192, 195 and 198 MHz
     - 0
     - 0
     - 
     - 
     - met
     - RTL
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     - 
     - 
     - met
     - RTL and gate netlist
   * - flow_setup, worst of slow and fast, 5% derate
     - at least 0 ns
     - 2.650 ns
     - 
     - 
     - 2.650 ns
     - routed logic
   * - flow_hold, worst of slow and fast, 5% derate
     - at least 0 ns
     - 0.128 ns
     - 
     - 
     - 0.128 ns
     - routed logic
   * - flow_violations after detailed routing
     - 0
     - 0
     - 
     - 
     - met
     - routed logic
   * - vref_settle_mismatch (project), worst of 20 samples, bandgap alone with lumped loads; later in the macro, as the RF pins and their DC blocks charge from vcm through 100 kohm
     - at most 3 us
     - 1.48 us
     - 1.79 us
     - 1.39 us
     - 1.21 us
     - schematic
   * - startup_mismatch (project), worst of 20 samples
     - at most 5 us
     - 2.84 us
     - 3.23 us
     - 2.65 us
     - 1.77 us
     - schematic
   * - ramp_data_low (project)
     - at most 0.1 V
     - 0.0175 V
     - 
     - 
     - 0.0825 V
     - extracted
   * - quiet (project), mean less 3 sigma of 10 samples
     - at least 0 mV
     - 71.1 mV
     - 73.5 mV
     - 62.2 mV
     - 62.2 mV
     - extracted
   * - fs_feedthrough (project), fs at IF4 below the least IF
     - at least 22 dB
     - 31.18 dB
     - 40.33 dB
     - 24.19 dB
     - 2.19 dB
     - extracted
   * - threshold_low (project), IF4 amplitude of the threshold, mean less 3 sigma of 20 samples
     - at least 85 mV
     - 107.9 mV
     - 108.3 mV
     - 107.2 mV
     - 22.2 mV
     - schematic
   * - threshold_high (project), mean plus 3 sigma of 20 samples
     - at most 158 mV
     - 141.3 mV
     - 137.5 mV
     - 145.7 mV
     - 12.3 mV
     - schematic
   * - threshold_headroom (project), least headroom, every one of 20 samples
     - at least 30 mV
     - 127.3 mV
     - 54.7 mV
     - 183.4 mV
     - 24.7 mV
     - schematic

The bit error rate rows (ber at -60 dBm, ber_66 at -66 dBm) and the model's gain agreement are judged on the real-number model, with parameters from block runs at each corner (design notes, Model bench). ber is met at every corner with no error in any of the 36 counts, and the model's IF gain lies within 0.75 dB of the transistors'. The specification's ranges are wider than the three corners. At the crossings (``make crossings`` on commit 45ef939, outside CI) ber holds 2.4e-4 or better and model_gain 1.11 dB or better, and every other row is met (design notes, Crossings on the new sampler bias and bandgap core). The sampler's switches are biased at a third of vref so that their overdrive holds at 1.08 V and -40 C, which the weakest crossing (ss, 1.08 V, -40 C, best-case passives) needed.

.. figure:: ber.png
   :alt: bit error rate against input level at tt, ss_cold and ff_hot

   Bit error rate of the model against the input level at tt, ss_cold and ff_hot (``sims/ber_sweep.csv``, counted by ``scripts/ber_sweep.py`` on the parameter sets of the model bench on the cells of commit eadda12, drawn by ``make plot-ber``). The triangles are the largest 95% upper bound over the nine pairs of RF and clock frequency, both offset signs, and steady and first bits, 20,000 bits each. The dots are the errors over all bits of that level. With no error in 20,000 bits the bound is 1.5e-4.

Every corner holds 1e-3 down to -64 dBm, 4 dB below the row's level, and tt and ss_cold down to -66 dBm. Below that the first bit of the weakest pair (902 MHz RF, 88 MHz IF) is missed at -3 sigma of offset, at -66 dBm at ff_hot (8.2e-2) and at -68 dBm at tt and ss_cold, so the stretch row ber_66 is missed at ff_hot.

Reference over temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: vref_temperature.png
   :alt: vref against temperature at tt, ss_cold and ff_hot

   vref from -40 to 85 C at the process, supply and passives of each corner, without mismatch. The curves are the temperature sweeps of ``benches/drift.sp`` from ``signoff sim signoff/petwake.toml drift --corner tt,ss_cold,ff_hot --samples 0``, repeated from copies of the run folders to write them (``make plot-vref`` on commit 6bbce15), on the bandgap schematic.

Without mismatch the box-method drift is 3.1, 1.8 and 8.4 ppm/C at tt, ss_cold and ff_hot. The drift row is judged over 20 mismatch samples, where the worst sample reaches 88.2 ppm/C (table above), so the curves show the shape of the nominal reference and not its spread.

Control logic
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Run and source
   * - logic_bench, failures of the self-checking testbench at 192, 195 and 198 MHz
     - 0
     - 0
     - ``signoff sim signoff/petwake.toml logic``, RTL in Icarus
   * - logic_reset, unknown outputs after reset from an unknown state
     - 0
     - 0
     - the same run, RTL and gate netlist in Icarus
   * - flow_setup, worst setup slack at 198 MHz, slow and fast corners, 5% derate
     - at least 0 ns
     - 2.650 ns
     - ``signoff sim signoff/petwake.toml flow`` of commit fdf7498, routed
   * - flow_hold, worst hold slack
     - at least 0 ns
     - 0.128 ns
     - the same run
   * - flow_violations, after detailed routing
     - 0
     - 0
     - the same run

The routed logic holds 35 cells (11 flip-flops) in 867 um2.

Sizing
------

Each cell carries the reason for each size beside the device in ``cells/``. The sizes that set the main figures are these.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Size
     - Reason
   * - sampler
     - track switch, NMOS and PMOS
     - 8/0.13 um in two fingers, 2/0.13 um
     - tracks 915 MHz within the 25% window at ss_cold
   * - sampler
     - hold capacitor Cs
     - 0.5 pF a side, two cap_cmim units
     - kT/C noise well under the -60 dBm level, common centroid with the other side
   * - sampler
     - pin capacitor
     - 1 pF a side
     - keeps charge injection common mode and sets the match's load
   * - sampler
     - dummy switches, hold side and pin side
     - 4/0.13 um NMOS and 1/0.13 um PMOS at each end of each switch
     - take back the channel charge of the switches, so no common-mode kick reaches a match that loads the pins unequally
   * - if_stage
     - input pair
     - 8/0.18 um a side in two fingers, with 6.3 fF cap_cmim from each gate to the opposite output
     - 12.5 to 12.6 dB with the rppd load; the capacitors cancel most of the next stage's Miller load, so the stage pole is 264 MHz at ss_cold
   * - if_stage
     - tail mirror
     - 1 x 10 um reference, 10 x 10 um tail, L = 1 um
     - ten times ib, fingers as wide as the reference because the ratio moves with finger width
   * - if_stage
     - load
     - 9.9 kohm rppd in two halves a side
     - the same rppd as the constant-gm loop's resistor, so gm R_L is a ratio of two rppd resistors
   * - if_stage_hp (IF4)
     - split tail
     - two sinks of 5 x 10 um, 4.3 pF cap_cmim between the sources
     - high-pass of 8 to 13 MHz ahead of the detector, with no resistor across a stage output
   * - bandgap
     - constant-gm loop (``bandgap_gm``)
     - 6.4/0.72 um and 12 x 6.4/0.72 um over an rppd of about 10.5 kohm
     - the pair's current density at K = 12, where the stage gain is flattest over the corners (12.52 to 12.63 dB)
   * - if_stage
     - coupling
     - 0.7 pF cap_cmim, rhigh to the stage's own common mode
     - corner near 2 MHz, far below 30 MHz
   * - envdet
     - detector and replica pairs
     - 32/1 um in four fingers each
     - square law in weak inversion, 32 um2 for offset
   * - envdet
     - reference string
     - two rppd segments of 2/57 um, sunk by a 4/8 um copy of the reference current
     - a DC split of 78 mV on the replica stands for an IF4 tone of about 125 mV peak; the signal gates take their bias from the midpoint
   * - bandgap
     - reference output
     - 12/4 um in two fingers, two units of the core mirror
     - about 5.1 uA at tt, matched like the core itself
   * - envdet
     - load capacitor
     - 1 pF
     - discharge slew of 3 V/us with the 3 uA sink
   * - bbamp
     - input pair, second pair
     - 32/2 um in four fingers, 16/2 um in two fingers
     - 64 um2 and 32 um2 for offset; bbamp carries no threshold current
   * - bbamp
     - loads and band-limiting capacitors
     - 50 and 100 kohm rppd, 0.65 and 0.6 pF
     - about 2.3 MHz per stage, enough for 200 kbps with settling margin
   * - comparator
     - input pair, regeneration devices
     - 8/1 um in two fingers, 2/0.5 um
     - chain offset of 1.46 mV sigma referred to the detector at tt
   * - bandgap
     - HBT pair
     - eight npn13G2 of Nx = 1 against sixteen of Nx = 10
     - ratio 20, so the kit's per-instance area spread moves the PTAT voltage less; matching from the instance count
   * - bandgap
     - core resistors
     - rppd 75 kohm (R1), 430 kohm (R2)
     - zero slope at 27 C, vref 0.60 V
   * - bandgap
     - vcm divider
     - rppd 54 and 27 kohm from vref
     - vcm at a third of vref, so the sampler's NMOS switches keep their overdrive at 1.08 V
   * - clkbuf
     - delay line
     - four inverters at L = 0.9 um
     - about 1.2 ns, so the track window is near 25% of the period at every corner

Cost of simulation
------------------

The whole macro costs about 75 s of CPU per simulated microsecond with the co-simulated logic (trap at reltol 1e-2 with a 136 ps maximum step, detect at 650 to 704 s for 8.75 us a corner in the CI run of commit 2c34db9), so the receive rows run from settled bias and the wake bench at tt only. The CI run of commit 1ade81e took 29 minutes on 8 cores, with signoff running six benches at a time, 6,591 s of CPU in its 355 ngspice runs and 2.29 CPU-hours for the whole run, within its 40 minutes and 3 CPU-hours. The figures and convergence runs behind these choices are in ``doc/design_notes.rst``.
