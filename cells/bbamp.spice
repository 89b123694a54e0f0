.subckt bbamp vdd vss sig ref ib outp outn

* Junction areas and perimeters are left at 0, so the kit model computes them from w and ng.

* BIAS MIRROR
XMin1 ib ib vss vss sg13_lv_nmos w=1u l=4u ng=1 $ unit, 1 uA
XMin2 ib ib vss vss sg13_lv_nmos w=1u l=4u ng=1
XMtail1a tail1 ib vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 4 uA
XMtail1b tail1 ib vss vss sg13_lv_nmos w=1u l=4u ng=1
XMtail1c tail1 ib vss vss sg13_lv_nmos w=1u l=4u ng=1
XMtail1d tail1 ib vss vss sg13_lv_nmos w=1u l=4u ng=1
XMtail2a tail2 ib vss vss sg13_lv_nmos w=1u l=4u ng=1 $ 3 uA
XMtail2b tail2 ib vss vss sg13_lv_nmos w=1u l=4u ng=1
XMtail2c tail2 ib vss vss sg13_lv_nmos w=1u l=4u ng=1

* POWER-DOWN HEADER
* The header opens every path from vdd while ib is off, and the clamps hold the comparator inputs at vss.
XMsense off ib vss vss sg13_lv_nmos w=0.5u l=4u ng=1 $ 0.5 uA while biased
XMpull1 pull vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ weak pull-up, under 0.2 uA
XMpull2 off vss pull vdd sg13_lv_pmos w=0.15u l=20u ng=1
XMhead top off vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
XMclampp outp off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMclampn outn off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* FIRST STAGE
XM1a mid1n sig tail1 vss sg13_lv_nmos w=32u l=2u ng=4 $ 64 um2, offset
XM1b mid1p ref tail1 vss sg13_lv_nmos w=32u l=2u ng=4
XRcm1 top top1 vss rppd w=0.5u l=140u $ 0.3 V drop, headroom of stage 2
XRL1a top1 mid1n vss rppd w=2u l=385u $ 50 kohm, wide for matching
XRL1b top1 mid1p vss rppd w=2u l=385u
XC1 mid1p mid1n cap_cmim w=21u l=21u $ 0.65 pF across, pole 2.3 MHz

* SECOND STAGE
XM2a outn mid1p tail2 vss sg13_lv_nmos w=16u l=2u ng=2
XM2b outp mid1n tail2 vss sg13_lv_nmos w=16u l=2u ng=2
XRL2a top outn vss rppd w=1u l=385u $ 100 kohm
XRL2b top outp vss rppd w=1u l=385u
XC2a outn vss cap_cmim w=20u l=20u $ 0.6 pF, pole 2.3 MHz
XC2b outp vss cap_cmim w=20u l=20u

* WIRE LOADS
Xw1 sig vss cparasitic c=10f
Xw2 ref vss cparasitic c=10f
Xw3 mid1p vss cparasitic c=5f
Xw4 mid1n vss cparasitic c=5f
Xw5 outp vss cparasitic c=10f
Xw6 outn vss cparasitic c=10f
Xw7 tail1 vss cparasitic c=3f
Xw8 tail2 vss cparasitic c=3f
Xw9 top vss cparasitic c=10f

.ends bbamp
