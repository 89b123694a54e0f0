.subckt envdet vdd vss inp inn ib iref sig ref

* Junction areas and perimeters are left at 0, so the kit model computes them from w and ng.

* BIAS MIRROR
XMin1 ib ib vss vss sg13_lv_nmos w=2u l=8u ng=1 $ unit, 1 uA
XMin2 ib ib vss vss sg13_lv_nmos w=2u l=8u ng=1
XMsup pbias ib vss vss sg13_lv_nmos w=2u l=8u ng=1 $ gate bias branch
XMpin pbias pbias top top sg13_lv_pmos w=8u l=4u ng=2
XMpout vb pbias top top sg13_lv_pmos w=8u l=4u ng=2 $ wide for a low Vdsat, vb sits close to top at ss_cold

* POWER-DOWN HEADER
* Long low-voltage NMOS leak several nA each at ff_hot with their gates at vss, so every path from vdd through them is opened by a thick-oxide header while ib is off.
XMsense off ib vss vss sg13_lv_nmos w=1u l=8u ng=1 $ 0.5 uA while biased
XMpull1 pull vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ weak pull-up, under 0.2 uA
XMpull2 off vss pull vdd sg13_lv_pmos w=0.15u l=20u ng=1
XMhead top off vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2

* GATE BIAS
* The stack puts sig and ref one strong-inversion Vgs above vss, so they follow the threshold of bbamp's input pair and its tail keeps its headroom at ss_cold.
XMstack vb vb stack vss sg13_lv_nmos w=16u l=1u ng=2 $ detector density
XMlevel stack stack vss vss sg13_lv_nmos w=0.3u l=4u ng=1 $ sets sig about 0.5 V
XCvb vb vss cap_cmim w=18u l=18u $ 0.5 pF decoupling

* REFERENCE CURRENT
* vb sources the string current from its own PMOS copy of iref, so the stack carries only XMpout's current and vb does not move with iref.
XMri iref iref vss vss sg13_lv_nmos w=4u l=8u ng=1 $ 5.1 uA at tt, 32 um2 for matching
XMrs bottom iref vss vss sg13_lv_nmos w=4u l=8u ng=1 $ string sink, sets the split
XMrc feed iref vss vss sg13_lv_nmos w=4u l=8u ng=1
XMfp feed feed top top sg13_lv_pmos w=16u l=2u ng=2 $ low Vdsat, vb sits close to top at ss_cold
XMfo vb feed top top sg13_lv_pmos w=16u l=2u ng=2

* REFERENCE STRING
* The split of 2 iref R stands for an IF4 tone of 0.125 V differential peak, and its midpoint biases the signal gates.
XRs1 vb mid vss rppd w=2u l=57u $ about 7.6 kohm, 39 mV at tt
XRs2 mid bottom vss rppd w=2u l=57u

* INPUT COUPLING
XCinp g1 inp cap_cmim w=18u l=18u $ 0.5 pF, bottom plate on IF4
XCinn g2 inn cap_cmim w=18u l=18u
XRg1 g1 mid vss rhigh w=0.5u l=50u $ 150 kohm, corner near 2 MHz
XRg2 g2 mid vss rhigh w=0.5u l=50u

* DETECTOR PAIR
XMdet1 top g1 sig vss sg13_lv_nmos w=32u l=1u ng=4 $ 32 um2, weak inversion
XMdet2 top g2 sig vss sg13_lv_nmos w=32u l=1u ng=4
XMsink1 sig ib vss vss sg13_lv_nmos w=2u l=8u ng=1 $ 3 uA sink, 16 um2 units
XMsink2 sig ib vss vss sg13_lv_nmos w=2u l=8u ng=1
XMsink3 sig ib vss vss sg13_lv_nmos w=2u l=8u ng=1
XCsig sig vss cap_cmim w=26u l=26u $ 1 pF, slew 3 V/us

* REPLICA
XMrep1 top vb ref vss sg13_lv_nmos w=32u l=1u ng=4
XMrep2 top bottom ref vss sg13_lv_nmos w=32u l=1u ng=4
XMrsink1 ref ib vss vss sg13_lv_nmos w=2u l=8u ng=1
XMrsink2 ref ib vss vss sg13_lv_nmos w=2u l=8u ng=1
XMrsink3 ref ib vss vss sg13_lv_nmos w=2u l=8u ng=1
XCref ref vss cap_cmim w=26u l=26u $ matches sig dynamics

* WIRE LOADS
Xw1 inp vss cparasitic c=15f $ IF4 route and bottom plate
Xw2 inn vss cparasitic c=15f
Xw3 g1 vss cparasitic c=3f
Xw4 g2 vss cparasitic c=3f
Xw5 vb vss cparasitic c=8f
Xw6 sig vss cparasitic c=10f
Xw7 ref vss cparasitic c=10f
Xw8 top vss cparasitic c=10f
Xw9 mid vss cparasitic c=5f
Xw10 bottom vss cparasitic c=5f
Xw11 feed vss cparasitic c=3f
Xw12 iref vss cparasitic c=5f

.ends envdet
