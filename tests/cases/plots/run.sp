* run at ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.option seed=1 method=gear reltol=1e-4 acct
.temp -40
.param vdd=1.08
.include cells.spice
Vdd vdd 0 {vdd}
.save v(vref)
.control
dc temp 85 -40 -5
let vmax = vecmax(v(vref))
.endc
.end
