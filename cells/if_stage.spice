.subckt if_stage vdd vss inp inn outp outn ib
* Junction areas and perimeters are left at 0 so that the kit model computes them from w and ng.

* TAIL MIRROR
XMB ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1
XMT tail ib vss vss sg13_lv_nmos w=90u l=1u ng=45 ; 1 : 45 for 90 uA
Xw1 tail vss cparasitic c=4f

* INPUT PAIR
XM1 outn gp tail vss sg13_lv_nmos w=12u l=0.25u ng=6
XM2 outp gn tail vss sg13_lv_nmos w=12u l=0.25u ng=6

* LOADS
XRL1 vdd outn vss rppd w=1u l=38u
XRL2 vdd outp vss rppd w=1u l=38u
Xw2 outp vss cparasitic c=6f
Xw3 outn vss cparasitic c=6f

* INPUT COUPLING
XC1 inp gp cap_cmim w=21.6u l=21.6u
XC2 inn gn cap_cmim w=21.6u l=21.6u
XRB1 gp cm vss rhigh w=0.5u l=38u
XRB2 gn cm vss rhigh w=0.5u l=38u
Xw4 gp vss cparasitic c=5f
Xw5 gn vss cparasitic c=5f

* OUTPUT COMMON MODE
XRS1 outp cm vss rhigh w=0.5u l=100u
XRS2 outn cm vss rhigh w=0.5u l=100u
.ends if_stage
