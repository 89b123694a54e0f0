* petwake ramp: vdd ramps in 2 us with en high; data must stay low

* The run ends 1 us after the ramp, once ready has risen (2.4 to 2.7 us). From there the 13-cycle hold-off
* holds data low for another 1.07 us, so a longer run shows nothing more of the ramp.
.param fclk=195e6 frf=915e6 rf_peak=0 t_end=3u vhalf={vdd / 2}

.include benches/macro.spice
.include build/petwake_ctrl.spice
.include benches/match.spice
.include benches/stimulus.spice
.include sg13g2_stdcell.spice

* Both supplies ramp together, so en follows the rising supply as a chip's enable would.
Vdd vdd 0 pwl(0 0 2u {vdd})
Vstim vdd_stim 0 pwl(0 0 2u {vdd})
Ven en_src 0 pwl(0 0 2u {vdd})
Venv rf_env 0 0

.tran 1n {t_end} 0 0.2n
.save v(data) v(vref) v(xdut.ready) v(xdut.vdd_logic)

* READOUT
.meas tran data_max_v max v(data) from=0 to={t_end}
.meas tran t_ready when v(xdut.ready)=vhalf rise=1
.meas tran ready_us param='t_ready * 1e6'
.meas tran vref_v find v(vref) at={t_end - 1n}

* Gear at reltol 5e-4 reads data_max_v and ready_us of 1e-4 within 0.1 uV and 0.1 ns. At 1e-3 alone it stops with
* "timestep too small" in the bandgap's Q1a at 2.21 us, just after ready rises. With 1 Tohm from every node to ground
* (rshunt, 1.2 pA at the supply) it runs through and reads both figures of 5e-4 within 0.5 uV and 0.05 ns, at about
* 60% of the CPU (design notes).
* KLU solves the whole macro about 1.7 times faster than the default solver; no .noise runs here.
.options method=gear reltol=1e-3 rshunt=1e12 acct klu
.end
