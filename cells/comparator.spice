.subckt comparator vdd vss inp inn clk q

* Junction areas and perimeters are left at 0, so the kit model computes them from w and ng.

* PRECHARGE
XMpre1 dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpre2 dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpre3 latp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpre4 latn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* INPUT PAIR
XMtail tail clk vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMinp dp inp tail vss sg13_lv_nmos w=8u l=1u ng=2 $ 8 um2, offset
XMinn dn inn tail vss sg13_lv_nmos w=8u l=1u ng=2

* REGENERATION
XMn1 latp latn dp vss sg13_lv_nmos w=2u l=0.5u ng=1 $ 1 um2, offset
XMn2 latn latp dn vss sg13_lv_nmos w=2u l=0.5u ng=1
XMp1 latp latn vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMp2 latn latp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* SR LATCH
* latp falls when inp wins and sets the latch, and both sides idle high during precharge, so the latch holds.
XMs1 hold latp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMs2 hold holdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMs3 hold latp s1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMs4 s1 holdb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMr1 holdb latn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMr2 holdb hold vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMr3 holdb latn r1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMr4 r1 hold r2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* POWER-DOWN RESET
* bbamp clamps both inputs to vss in power-down, which opens the reset stack and lets the thick-oxide PMOS force q low.
* This keeps q defined with clk stopped and keeps the simulator off the latch's metastable DC point.
* In operation the inputs sit within 0.4 V of vdd, where the thick-oxide PMOS stays off.
XMr5 r2 inn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMreset holdb inn vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1

* OUTPUT
XMo1 q holdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMo2 q holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* WIRE LOADS
Xw1 dp vss cparasitic c=2f
Xw2 dn vss cparasitic c=2f
Xw3 latp vss cparasitic c=2f
Xw4 latn vss cparasitic c=2f
Xw5 hold vss cparasitic c=1f
Xw6 holdb vss cparasitic c=1f
Xw7 tail vss cparasitic c=1f
Xw8 inp vss cparasitic c=5f
Xw9 inn vss cparasitic c=5f

.ends comparator
