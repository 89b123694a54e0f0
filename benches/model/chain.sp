* model chain: sampler input, hold and IF4 spectra with three -80 dBm tones, clock at 195 MHz
* Run by scripts/model_bench.py, which puts the corner's header ($SIGNOFF_HEADER), the cells ($SIGNOFF_NETLIST)
* and the kit's standard cells ahead of this text. The circuit is that of benches/if_gain.sp: bandgap, clkbuf,
* ifcore, IF3, IF4 and envdet as load, driven through the match. The tones are 20 dB under those of if_gain,
* because the model takes small-signal gains: -60 dBm tones compress IF3 and IF4, and at ss, 1.32 V and -40 C
* -70 dBm tones still read the gains 0.6 dB under -80 and -90 dBm tones, which agree within 0.05 dB.
* Two zero-volt sources at the pins give the current into the sampler, so the pins' impedance at 915 MHz can be
* read for the match deck (match.sp).

* SUPPLIES
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}

* CLOCK AND ENABLE
Vclk clk_stim 0 pulse(0 {vdd} 0 100p 100p {0.5/195e6-100p} {1/195e6})
Ven en_stim 0 {vdd}
xclkbuf clk_s clk_stim vdd_stim 0 sg13g2_buf_4
xenbuf en en_stim vdd_stim 0 sg13g2_buf_4

* RF TONES
* 945, 915 and 885 MHz fall on 30, 60 and 90 MHz IF at 195 MHz; -80 dBm is 63.2 uV of source EMF.
.param emf=63.246u
Vtone1 tone1 0 sin(0 {emf} 945e6)
Vtone2 tone2 tone1 sin(0 {emf} 915e6)
Vtone3 tone3 tone2 sin(0 {emf} 885e6)
Rsource tone3 in 50
xmatch in pin_p pin_n rfmatch
Vpin_p pin_p rf_p 0
Vpin_n pin_n rf_n 0

* RECEIVE CHAIN
xbg vdd 0 en vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb iref bandgap
xclk vdd 0 en clk_s trk trk_b clk_g clkbuf
xcore vdd 0 rf_p rf_n trk trk_b vcm ib_if1 ib_if2 if2_p if2_n ifcore
xif3 vdd 0 if2_p if2_n if3_p if3_n ib_if3 if_stage
xif4 vdd 0 if3_p if3_n if_p if_n ib_if4 if_stage_hp
xenv vdd 0 if_p if_n ib_env iref sig ref envdet

* LOADS
Cclk_g clk_g 0 40f
Cif_p if_p 0 50f
Cif_n if_n 0 50f
Rvref vref 0 10meg
Cvref vref 0 1p
Cready ready 0 5f
xdbb ib_bb ib_bb 0 0 sg13_lv_nmos w=2u l=1u
Csig sig 0 100f
Cref ref 0 100f
.include benches/if_stage_loads.spice
.include benches/match.spice

.param tstop=0.25u
.tran 66p {tstop} 0 66p
* The tones start with the clock: at tt a run of 1.3 us with the tones from 1 us (as in if_gain) read the same
* levels and gains within 0.01 dB as a run of 0.4 us, and with IF4's 10 MHz cut runs of 0.25 us read the levels,
* gains and feedthrough of 0.4 us runs within 0.003 dB and 0.2% at tt and ss_cold, at 70% of the CPU.
* Trap at reltol 1e-5: at ss_cold reltol 1e-4 read the 915 MHz level 0.30 dB under a run at 1e-6, 1e-5 within
* 0.04 dB, and the gains agreed within 0.06 dB at all three.
.options klu method=trap reltol=1e-5
.save v(rf_p) v(rf_n) v(if_p) v(if_n) v(xcore.hold_p) v(xcore.hold_n) i(Vpin_p) i(Vpin_n) v(vref)

.control
run
rusage time
set nfreqs=64
set fourgridsize=4096
let vin = v(rf_p) - v(rf_n)
let vhold = v(xcore.hold_p) - v(xcore.hold_n)
let vout = v(if_p) - v(if_n)
let iin = (i(Vpin_p) - i(Vpin_n)) / 2
* The last 66.7 ns hold whole periods of every tone, of the clock and of every IF.
fourier 15e6 vin vhold vout iin
let in_mag = fourier11[1]
let in_deg = fourier11[2]
let hold_mag = fourier12[1]
let out_mag = fourier13[1]
let i_mag = fourier14[1]
let i_deg = fourier14[2]
* 885, 915 and 945 MHz are harmonics 59, 61 and 63; 30, 60 and 90 MHz are 2, 4 and 6; fs is 13.
if length(in_mag) = 64 and length(out_mag) = 64
  let vin_885_v = in_mag[59]
  let vin_915_v = in_mag[61]
  let vin_945_v = in_mag[63]
  let vin_915_deg = in_deg[61]
  let iin_915_a = i_mag[61]
  let iin_915_deg = i_deg[61]
  let hold_30_v = hold_mag[2]
  let hold_60_v = hold_mag[4]
  let hold_90_v = hold_mag[6]
  let out_30_v = out_mag[2]
  let out_60_v = out_mag[4]
  let out_90_v = out_mag[6]
  let out_fs_v = out_mag[13]
  echo "vin_885_v = $&vin_885_v"
  echo "vin_915_v = $&vin_915_v"
  echo "vin_945_v = $&vin_945_v"
  echo "vin_915_deg = $&vin_915_deg"
  echo "iin_915_a = $&iin_915_a"
  echo "iin_915_deg = $&iin_915_deg"
  echo "hold_30_v = $&hold_30_v"
  echo "hold_60_v = $&hold_60_v"
  echo "hold_90_v = $&hold_90_v"
  echo "out_30_v = $&out_30_v"
  echo "out_60_v = $&out_60_v"
  echo "out_90_v = $&out_90_v"
  echo "out_fs_v = $&out_fs_v"
else
  echo "error: the spectra were not computed"
end
let vref_v = v(vref)[length(v(vref)) - 1]
echo "vref_v = $&vref_v"
.endc
.end
