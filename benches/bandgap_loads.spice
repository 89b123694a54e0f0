* CONSUMER DIODES
xd1 ib_if1 ib_if1 0 0 sg13_lv_nmos w=10u l=1u
xd2 ib_if2 ib_if2 0 0 sg13_lv_nmos w=10u l=1u
xd3 ib_if3 ib_if3 0 0 sg13_lv_nmos w=10u l=1u
xd4 ib_if4 ib_if4 0 0 sg13_lv_nmos w=10u l=1u
xd5 ib_env ib_env 0 0 sg13_lv_nmos w=2u l=1u
xd6 ib_bb ib_bb 0 0 sg13_lv_nmos w=2u l=1u
Viref iref iref_load 0 $ reads the reference current
xd7 iref_load iref_load 0 0 sg13_lv_nmos w=4u l=8u

* PIN AND TAP LOADS
Rvref vref 0 10meg
Cvref vref 0 1p
Rcmp vcm rf_p 100k
Rcmn vcm rf_n 100k
Crfp rf_p 0 0.5p
Crfn rf_n 0 0.5p
Cready ready 0 5f
