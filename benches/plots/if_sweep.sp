* if_sweep: sampler input to IF4 from 10 to 95 MHz IF in 5 MHz steps
* The circuit is that of benches/if_gain.sp. scripts/plot_if_gain.py puts the corner's models and the
* extracted ifcore ahead of this deck, so the schematic ifcore is not included here.
.include sg13g2_stdcell.spice
.include cells/bandgap.spice
.include cells/clkbuf.spice
.include cells/if_stage.spice
.include cells/if_stage_hp.spice
.include cells/envdet.spice
.include benches/match.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}

* CLOCK AND ENABLE
Vclk clk_stim 0 pulse(0 {vdd} 0 100p 100p {0.5/195e6-100p} {1/195e6})
Ven en_stim 0 {vdd}
xclkbuf clk_s clk_stim vdd_stim 0 sg13g2_buf_4
xenbuf en en_stim vdd_stim 0 sg13g2_buf_1

* RF TONES
* 880 to 965 MHz fall on 95 to 10 MHz IF at 195 MHz. Each tone is -78 dBm, so the 18 tones together
* carry about the power of one -65.5 dBm tone. The match passes the whole band within about 4 dB, and
* the gain already falls with level above that: at -72 dBm a tone, ss_cold read up to 0.7 dB lower.
* Schroeder phases keep the peak of the sum low.
Vtone1 tone1 0 sin(0 0.0796m 880e6 1u 0 0)
Vtone2 tone2 tone1 sin(0 0.0796m 885e6 1u 0 340)
Vtone3 tone3 tone2 sin(0 0.0796m 890e6 1u 0 300)
Vtone4 tone4 tone3 sin(0 0.0796m 895e6 1u 0 240)
Vtone5 tone5 tone4 sin(0 0.0796m 900e6 1u 0 160)
Vtone6 tone6 tone5 sin(0 0.0796m 905e6 1u 0 60)
Vtone7 tone7 tone6 sin(0 0.0796m 910e6 1u 0 300)
Vtone8 tone8 tone7 sin(0 0.0796m 915e6 1u 0 160)
Vtone9 tone9 tone8 sin(0 0.0796m 920e6 1u 0 0)
Vtone10 tone10 tone9 sin(0 0.0796m 925e6 1u 0 180)
Vtone11 tone11 tone10 sin(0 0.0796m 930e6 1u 0 340)
Vtone12 tone12 tone11 sin(0 0.0796m 935e6 1u 0 120)
Vtone13 tone13 tone12 sin(0 0.0796m 940e6 1u 0 240)
Vtone14 tone14 tone13 sin(0 0.0796m 945e6 1u 0 340)
Vtone15 tone15 tone14 sin(0 0.0796m 950e6 1u 0 60)
Vtone16 tone16 tone15 sin(0 0.0796m 955e6 1u 0 120)
Vtone17 tone17 tone16 sin(0 0.0796m 960e6 1u 0 160)
Vtone18 tone18 tone17 sin(0 0.0796m 965e6 1u 0 180)
Rsource tone18 in 50
xmatch in rf_p rf_n rfmatch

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

* IF3 AND IF4 WIRE LOADS
.include benches/if_stage_loads.spice

* The 200 ns window after 300 ns of tones gives 5 MHz bins, as if_gain settles 233 ns before its 67 ns window.
.tran 66p 1.5u 0 66p
.options klu method=trap reltol=1e-4
.save v(rf_p) v(rf_n) v(if_p) v(if_n)

.control
run
rusage time

* SPECTRA
set nfreqs=200
set fourgridsize=8192
let vin = v(rf_p) - v(rf_n)
let vout = v(if_p) - v(if_n)
fourier 5e6 vin vout
let in_mag = fourier11[1]
let out_mag = fourier12[1]

* POINTS
* Bin k holds k x 5 MHz, so the IF of bin k comes from the RF of bin 195 - k.
if length(in_mag) = 200 and length(out_mag) = 200
  let bin = 2
  while bin <= 19
    let rf_bin = 195 - bin
    let if_mhz = bin * 5
    let gain = db(out_mag[bin] / in_mag[rf_bin])
    let vin_uv = in_mag[rf_bin] * 1e6
    let vout_mv = out_mag[bin] * 1e3
    echo "point if_mhz=$&if_mhz gain_db=$&gain vin_uv=$&vin_uv vout_mv=$&vout_mv"
    let bin = bin + 1
  end
else
  echo "error: fourier gave no spectrum of 200 bins"
end
.endc
.end
