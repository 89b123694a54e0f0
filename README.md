# petwake

petwake is a hard macro for IHP SG13G2: a 915 MHz subsampling wake-up receiver front end that turns 200 kbps OOK in the 902 to 928 MHz band into a data bit. Its main figure is a bit error rate of 1e-3 at -60 dBm from -40 to 85 C and from 1.08 to 1.32 V. A track-and-hold clocked at fs = 192 to 198 MHz aliases the RF with n = 5 to an IF of 5 fs - f_RF (32 to 88 MHz). Four AC-coupled differential stages amplify the IF, a square-law detector recovers the envelope, and a two-stage baseband amplifier compares it with a replica of the detector held at a reference amplitude and feeds a StrongARM comparator. A current-mode bandgap biases every block (the IF tails through a constant-gm loop, so the IF gain is a resistor ratio), and a small synthesised control block divides the clock for the comparator, retimes the bit and holds it low while the chain starts.

```
          off-chip match (DC-blocked)    petwake
 50 ohm --[lattice L-C, Q=150]--||--> rf_p/n -> sampler -> IF1 -> IF2 -> IF3 -> IF4 -||-> envdet -> bbamp -> comparator -> ctrl -> data
                                         ^   (ifcore: sampler, IF1, IF2)          |                ^ iref        ^ clk_cmp   |
 clk_s --> clkbuf (gate, track pulse) ---+                                if_p/if_n (test)           |             +-----------+
 en -----> clkbuf, bandgap, ctrl         bandgap -> constant-gm IF tails, PTAT currents, vcm, iref, vref (pin), ready -> ctrl
```

## Results

The figures below come from one run of `bash .ci/run` on a clean clone of commit 1ade81e ("CI run": 1,719 s (29 minutes) on 8 cores, 6,591 s of CPU in 355 ngspice runs and 2.29 CPU-hours (135m49s user, 1m20s system) for the whole run, with the model's harness, the flow and the runs of the planted faults), with the drawn core extracted in every chain bench ("extracted"), or from the schematic where the bench holds no part of the core. signoff's table calls the petwake rows "on the schematic" because the other blocks are schematics; the run folders' cells.spice show the extracted ifcore. That run ended SIGNOFF PASS for ifcore and for petwake, with every planted fault caught. The stretch rows are missed (`signoff/pending`).

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| ber | at most 1e-3 | 1.5e-4 / 1.5e-4 / 1.5e-4 (no error in 36 counts of 20,000 bits) | tt / ss_cold / ff_hot | model; offset at +-3 sigma, see the design notes |
| ber_66 (stretch) | at most 1e-3 | 1.5e-4 / 1.5e-4 / 0.082, missed | tt / ss_cold / ff_hot | model |
| model_gain | at most 1.5 dB | 0.65 / 0.09 / 0.75 dB | tt / ss_cold / ff_hot | model against extracted |
| rise | at most 0.8 us | 0.140 / 0.140 / 0.140 us, at the bench's burst timing against clk_cmp; at another timing up to one clk_cmp period later | tt / ss_cold / ff_hot | extracted |
| fall | at most 0.8 us | 0.371 / 0.371 / 0.371 us, at the bench's burst timing against clk_cmp; at another timing up to one clk_cmp period later | tt / ss_cold / ff_hot | extracted |
| if_gain | at least 34 dB | 37.51 / 36.26 / 37.45 dB | tt / ss_cold / ff_hot (90 MHz) | extracted |
| receive | 0 errors | 0 errors at every corner | tt / ss_cold / ff_hot | extracted |
| wake_receive | 0 errors | 0 errors (received 1 then 0) | tt | extracted |
| active_power | at most 750 uW | 736.6 uW | tt | extracted |
| pd_current | at most 200 nA | 131.3 nA (integrated supply charge) | ff_hot | extracted |
| pd_current_stretch (stretch) | at most 50 nA | 131.3 nA, missed | ff_hot | extracted |
| vref_settle | at most 3 us | 1.67 us, bandgap alone with lumped loads; in the macro vref settles later, as the RF pins and their DC blocks charge from vcm through 100 kohm | ss_cold | schematic |
| drift | at most 150 ppm/C | 88.2 ppm/C | ff_hot, sample 16 of 20 | schematic |
| bandgap_loop | at least 45 deg | 58.8 deg | ss_cold | schematic |
| bandgap_startup | at most 5 us | 3.11 us | ss_cold | schematic |
| logic_bench | 0 failures | 0 failures | 192, 195 and 198 MHz clocks | RTL |
| logic_reset | 0 unknowns | 0 unknowns | 195 MHz clock | RTL and gate netlist |
| flow_setup, flow_hold | at least 0 ns | 2.650 / 0.128 ns | worst of slow and fast, 5% derate | routed logic |
| flow_violations | 0 | 0 | | routed logic |

The project adds rows of its own. Over the drift row's 20 mismatch samples at every corner, the bandgap alone with lumped loads brings vref within 1% of its settled value 1.79 us after enable (`vref_settle_mismatch`) and 3.23 us after the start of a supply ramp (`startup_mismatch`); in the macro vref settles later, because the RF pins and their DC blocks charge from vcm through 100 kohm. The no-signal margin at the comparator input (`quiet`, 10 samples, mean less 3 sigma) is 71.1 / 73.5 / 62.2 mV at tt / ss_cold / ff_hot (extracted core). The fs tone at IF4, read before the RF starts (`fs_feedthrough`, at least 22 dB below the least -60 dBm IF), lies 31.2 / 40.3 / 24.2 dB below. The replica threshold stands for an IF4 tone of 107 to 146 mV peak within 3 sigma of 20 samples at every corner (`threshold_low` at least 85 mV, `threshold_high` at most 158 mV), and envdet's operating point keeps at least 54.7 mV of headroom in every sample (`threshold_headroom`, at least 30 mV). Through a 2 us supply ramp with en high, data stays under 17.5 mV (`ramp_data_low`, at most 0.1 V, tt). The drawn core passes DRC and LVS, and `signoff run signoff/ifcore.toml` ends SIGNOFF PASS in the same CI run, with if_gain 37.51 / 36.22 / 37.44 dB. Outside CI, `make crossings` (commit 45ef939) meets every row at the four crossings of the specification's ranges, with ber at 2.4e-4 or better, drift at 116.1 ppm/C or better and model_gain at 1.11 dB or better, and `make records` regenerates the mismatch records that the model reads. The sweep of `sims/ber_sweep.csv` (model, commit eadda12) holds 1.5e-4 (no error) from -64 to -56 dBm at every corner and from -66 dBm at tt and ss_cold. Open items, with their reasons, are in `signoff/pending`.

The datasheet is `doc/datasheet.rst`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_p, rf_n | analog in | Differential RF from a DC-blocked match; biased inside to vcm (about 0.2 V) through 100 kohm rhigh. Each DC block may be at most 2 pF. |
| clk_s | in | Sampling clock, 192 to 198 MHz, CMOS levels |
| en | in | High to receive, low for power-down |
| data | out | Received bit, CMOS; low in power-down and until about 1.07 us after the bias is ready |
| if_p, if_n | analog out | IF4 output for probing, at most 50 fF each |
| vref | analog out | Bandgap voltage, about 0.60 V, for at least 10 Mohm and at most 1 pF; 0 V in power-down |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level `petwake` |
| rtl/ | `petwake_ctrl.sv`, the control logic |
| benches/ | ngspice testbenches, the bench match, the shared stimulus and the co-simulated view of the logic; in benches/plots/, decks that only draw figures |
| flow/ | the configuration, constraints and scripts that take `petwake_ctrl` through the kit's stock OpenROAD flow |
| scripts/ | the netlister from Yosys JSON to SPICE on the kit's cells, the CPU report of the ngspice runs, and the scripts of the datasheet's figures |
| layout/ | the KLayout script that draws ifcore from the kit's PCells, and the script of its picture in doc/ |
| signoff/ | the configurations, the locked limits and the list of open items |
| sims/ | the crossing corners and their recorded figures |
| doc/ | design notes and the design review table |
| tb/ | the self-checking testbench and reset test of the control logic, and their behavioural comparator |
| tests/ | pytest tests of the project's scripts, with their inputs in tests/cases/ |

## Running

The project needs the tools of the machine image: Verilator 5, ngspice with its Icarus co-simulation (`d_cosim`), Icarus Verilog, Yosys (with read_slang), KLayout's Python module in `$PYTHON_EXE`, Python 3 with pytest, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

On a fresh machine these two commands do all the set-up:

```
make sim     # main job: the wake bench at tt, printing the received bits (about 17 CPU-minutes)
make test    # builds the logic views and the core's GDS, runs the pytest tests and signoff run on every configuration in signoff/
```

`make model` builds the real-number model of the chain with its control logic under Verilator into `build/model/petwake_model`, and `python3 scripts/ber.py run --harness build/model/petwake_model --params FILE --out DIR` counts its errors over the nine pairs of RF and clock frequency (see the design notes, Real-number model). The command bench `model` (`scripts/model_bench.py`, decks in `benches/model/`) gives the model's parameters from block runs at each corner and counts its errors, about 9 CPU-minutes a corner (`signoff sim signoff/petwake.toml model --corner tt`). `make ber-sweep` runs it at the three corners and then counts the model from -72 to -56 dBm into `sims/ber_sweep.csv`.

`make crossings` runs the shortest bench of each block once at the crossings of the specification's ranges (slow and cold at 1.32 V, fast and hot at 1.08 V, and passives against transistors) from `sims/crossings.toml`, and records every figure in `sims/crossings.csv`. `make records` runs quiet (with the sampling clock running and stopped), drift and the model bench at the three corners and writes the model's mismatch records `benches/model/quiet_spread.toml` and `benches/model/vref_spread.toml`, and `sims/quiet_split.csv`, with `scripts/spread_record.py`; a change of the cells needs it. `make logic-bench` runs the control logic's self-checking testbench and its reset test in Icarus (a few seconds). `make flow` takes the control logic through the kit's stock OpenROAD flow to detailed routing in `build/flow` and prints its worst slack and violation count (about 2.5 CPU-minutes). `make layout` draws `build/gds/ifcore.gds`, and `make layout-image` renders `doc/ifcore_layout.png` from it.

`make plots` draws the datasheet's figures into doc/ from their own runs in `build/plots` (see the datasheet for each run). Its last step, `make plot-ber`, reads `sims/ber_sweep.csv` from `make ber-sweep` and fails while that file is missing. The figures are not part of CI.

CI runs `bash .ci/run`, which installs what it uses, runs `make test`, and prints `signoff/pending`, the CPU seconds of every ngspice run with their sum, and the CPU of the whole run.
