* model detector: the detector law and its speed, envdet driven by an ideal 60 MHz IF tone
* Run by scripts/model_bench.py after the corner's header, the cells and the kit's standard cells.
* envdet is biased from the bandgap and loaded by bbamp, as in the chain. The tone's differential amplitude steps
* through 0, 25, 50, 100, 200, 300 and 400 mV peak, 150 ns each, then falls to 0 and steps to 200 mV again for
* the speed. sig - ref is read over the last 50 ns of each step.

* SUPPLIES
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* IF TONE
* IF4's outputs sit about 0.4 V under vdd; the input is AC-coupled, so the level matters little.
Vamp amp 0 pwl(0 0 150n 0 150.1n 25m 300n 25m 300.1n 50m 450n 50m 450.1n 100m 600n 100m 600.1n 200m
+ 750n 200m 750.1n 300m 900n 300m 900.1n 400m 1050n 400m 1050.1n 0 1200n 0 1200.1n 200m 1400n 200m)
Bif_p if_p 0 V = v(vdd) - 0.4 + 0.5 * v(amp) * sin(2 * 3.14159265358979 * 60e6 * time)
Bif_n if_n 0 V = v(vdd) - 0.4 - 0.5 * v(amp) * sin(2 * 3.14159265358979 * 60e6 * time)

* DETECTOR, BASEBAND AMPLIFIER AS ITS LOAD
xbg vdd 0 en vref vcm ready ib_if1 ib_if2 ib_if3 ib_if4 ib_env ib_bb iref bandgap
xenv vdd 0 if_p if_n ib_env iref sig ref envdet
xbb vdd 0 sig ref ib_bb bb_p bb_n bbamp
Cbb_p bb_p 0 20f
Cbb_n bb_n 0 20f
Rvref vref 0 10meg
Cvref vref 0 1p
Cready ready 0 5f
xd1 ib_if1 ib_if1 0 0 sg13_lv_nmos w=10u l=1u
xd2 ib_if2 ib_if2 0 0 sg13_lv_nmos w=10u l=1u
xd3 ib_if3 ib_if3 0 0 sg13_lv_nmos w=10u l=1u
xd4 ib_if4 ib_if4 0 0 sg13_lv_nmos w=10u l=1u
Rcm vcm 0 100meg

.tran 0.1n 1400n 0 0.2n
.options method=trap reltol=1e-4
.save v(sig) v(ref) v(amp)

.control
run
rusage time
let det = v(sig) - v(ref)
meas tran det_0_v avg det from=100n to=150n
meas tran det_25_v avg det from=250n to=300n
meas tran det_50_v avg det from=400n to=450n
meas tran det_100_v avg det from=550n to=600n
meas tran det_200_v avg det from=700n to=750n
meas tran det_300_v avg det from=850n to=900n
meas tran det_400_v avg det from=1000n to=1050n
meas tran det_off_v avg det from=1150n to=1200n
meas tran det_step_v avg det from=1350n to=1400n
let level_63 = det_off_v + 0.632 * (det_step_v - det_off_v)
meas tran t63 when det=level_63 rise=1 from=1200.1n
let rise_63_s = t63 - 1200.1n
echo "rise_63_s = $&rise_63_s"
.endc
.end
