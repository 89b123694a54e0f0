.subckt if_stage_hp vdd vss inp inn outp outn ib
* Junction areas and perimeters are left at 0 so that the kit model computes them from w and ng.

* TAIL MIRROR
XMB ib ib vss vss sg13_lv_nmos w=10u l=1u ng=1 ; one finger as wide as those of XMT
XMTp tail_p ib vss vss sg13_lv_nmos w=50u l=1u ng=5 ; one sink a side, 1 : 5 each
XMTn tail_n ib vss vss sg13_lv_nmos w=50u l=1u ng=5

* INPUT PAIR
XM1 outn gp tail_p vss sg13_lv_nmos w=8u l=0.18u ng=2
XM2 outp gn tail_n vss sg13_lv_nmos w=8u l=0.18u ng=2

* LOW-BAND CUT
* The sources are joined only through XCs, so the differential gain rises above gm / (4 pi C), about 10 MHz with
* the constant-gm tail. This is the one cut that sits ahead of the detector, and no resistor loads the output.
XCsa tail_p tail_n cap_cmim w=26.8u l=26.8u ; 4.3 pF in four units
XCsb tail_p tail_n cap_cmim w=26.8u l=26.8u
XCsc tail_p tail_n cap_cmim w=26.8u l=26.8u
XCsd tail_p tail_n cap_cmim w=26.8u l=26.8u

* POWER-DOWN HEADER
* Wide thin-oxide NMOS leak about a microamp here at ff_hot with ib off, so a thick-oxide header opens the loads from vdd until ib appears.
XMS1 sense ib sense1 vss sg13_lv_nmos w=2.5u l=1u ng=1 ; stacked sense, 0.2 to 0.66 uA, over three times the pull-up
XMS2 sense1 ib sense2 vss sg13_lv_nmos w=2.5u l=1u ng=1
XMS3 sense2 ib vss vss sg13_lv_nmos w=2.5u l=1u ng=1
XMU sense vss vdd vdd sg13_hv_pmos w=0.15u l=10u ng=1 ; weak pull-up, thick oxide for no gate leakage
XMI1 active sense vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XMI2 active sense vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMI3 idle active vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XMI4 idle active vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; turns the header on fast
XMH top idle vdd vdd sg13_hv_pmos w=120u l=0.4u ng=4 ; about 15 mV at 90 uA, ss_cold
XMD top idle vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; holds the loads at vss when idle

* LOADS
XRL1a top mid_a vss rppd w=1u l=19u ; each load in two halves, interleaved ABBA
XRL1b mid_a outn vss rppd w=1u l=19u
XRL2a top mid_b vss rppd w=1u l=19u
XRL2b mid_b outp vss rppd w=1u l=19u

* INPUT COUPLING
XC1a inp gp cap_cmim w=15.27u l=15.27u ; 0.7 pF in two units, common centroid with the other side
XC1b inp gp cap_cmim w=15.27u l=15.27u
XC2a inn gn cap_cmim w=15.27u l=15.27u
XC2b inn gn cap_cmim w=15.27u l=15.27u
XRB1 gp cm vss rhigh w=0.5u l=45u ; coupling corner at most 2.6 MHz at ff_hot
XRB2 gn cm vss rhigh w=0.5u l=45u

* NEUTRALISATION
* Each cap carries the opposite output into a gate, which cancels most of the next stage's Miller load on the
* output, the largest part of it. Made larger than the gate-drain capacitance, it peaks the response.
XCn1 gp outp cap_cmim w=2u l=2u ; 6.3 fF, just under the pair's gate-drain capacitance
XCn2 gn outn cap_cmim w=2u l=2u

* OUTPUT COMMON MODE
XRS1 outp cm vss rhigh w=0.5u l=100u
XRS2 outn cm vss rhigh w=0.5u l=100u
.ends if_stage_hp
