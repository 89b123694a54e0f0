Xw_if3_tail xif3.tail 0 cparasitic c=4f
Xw_if3_sense xif3.sense 0 cparasitic c=2f
Xw_if3_idle xif3.idle 0 cparasitic c=8f
Xw_if3_top xif3.top 0 cparasitic c=8f
Xw_if3_gp xif3.gp 0 cparasitic c=5f
Xw_if3_gn xif3.gn 0 cparasitic c=5f
Xw_if3_outp if3_p 0 cparasitic c=6f
Xw_if3_outn if3_n 0 cparasitic c=6f
Xw_if4_tail_p xif4.tail_p 0 cparasitic c=4f
Xw_if4_tail_n xif4.tail_n 0 cparasitic c=4f
Xw_if4_sense xif4.sense 0 cparasitic c=2f
Xw_if4_idle xif4.idle 0 cparasitic c=8f
Xw_if4_top xif4.top 0 cparasitic c=8f
Xw_if4_gp xif4.gp 0 cparasitic c=5f
Xw_if4_gn xif4.gn 0 cparasitic c=5f
Xw_if4_outp if_p 0 cparasitic c=6f
Xw_if4_outn if_n 0 cparasitic c=6f
