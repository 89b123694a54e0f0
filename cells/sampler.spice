.subckt sampler vdd vss rf_p rf_n trk trk_b vcm hold_p hold_n
* Junction areas and perimeters are left at 0 so that the kit model computes them from w and ng.

* INPUT BIAS
XRBp rf_p vcm vss rhigh w=0.5u l=34u ; 100 kohm
XRBn rf_n vcm vss rhigh w=0.5u l=34u ; 100 kohm
XCvcm vcm vss cap_cmim w=26u l=26u ; RF common mode bypass

* PIN CAPACITANCE
* Each pin carries a fixed 1 pF, so closing the track switch onto Cs barely moves the pin and the charge injected at the clock edges stays common mode at the pins.
XCPp rf_p vss cap_cmim w=25.8u l=25.8u
XCPn rf_n vss cap_cmim w=25.8u l=25.8u

* POSITIVE SIDE
* The switches release half their channel charge towards the pins, and the match loads the two pins unequally
* for common mode, so an uncancelled kick at the pins turns into a differential fs tone. Half-size dummies on
* the pin side take that charge back, as those on the hold side do.
XMNp rf_p trk hold_p vss sg13_lv_nmos w=8u l=0.13u ng=2 ; tracking at ss_cold, 2 fingers
XMPp rf_p trk_b hold_p vdd sg13_lv_pmos w=2u l=0.13u ng=1
XDNp hold_p trk_b hold_p vss sg13_lv_nmos w=4u l=0.13u ng=1 ; half-size dummy, one switch finger
XDPp hold_p trk hold_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
XENp rf_p trk_b rf_p vss sg13_lv_nmos w=4u l=0.13u ng=1 ; pin-side dummies, see above
XEPp rf_p trk rf_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCSp1 hold_p vss cap_cmim w=12.94u l=12.94u ; 0.5 pF in two units, common centroid with the other side
XCSp2 hold_p vss cap_cmim w=12.94u l=12.94u

* NEGATIVE SIDE
XMNn rf_n trk hold_n vss sg13_lv_nmos w=8u l=0.13u ng=2
XMPn rf_n trk_b hold_n vdd sg13_lv_pmos w=2u l=0.13u ng=1
XDNn hold_n trk_b hold_n vss sg13_lv_nmos w=4u l=0.13u ng=1
XDPn hold_n trk hold_n vdd sg13_lv_pmos w=1u l=0.13u ng=1
XENn rf_n trk_b rf_n vss sg13_lv_nmos w=4u l=0.13u ng=1
XEPn rf_n trk rf_n vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCSn1 hold_n vss cap_cmim w=12.94u l=12.94u
XCSn2 hold_n vss cap_cmim w=12.94u l=12.94u
.ends sampler
