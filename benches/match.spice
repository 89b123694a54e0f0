.subckt rfmatch in rf_p rf_n
* Inductor losses are series resistances for Q = 150 at 915 MHz.

* LATTICE BALUN
L1 in a_l 68.8n
R1 a_l a 2.64
C1 in b 0.154p
C2 a 0 0.154p
L2 0 b_l 68.8n
R2 b_l b 2.64

* SHUNT TUNING
L3 a c_l 156n
R3 c_l b 5.98

* DC BLOCKS
C3 a rf_p 1.57p
C4 b rf_n 1.57p
.ends rfmatch
