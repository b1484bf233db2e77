* strongarm, extracted by Magic
X0 a_p INP b_p VSS sg13_lv_nmos w=3u l=0.3u
X1 a_n INN b_n VSS sg13_lv_nmos w=3u l=0.3u
Cw0 a_p CLK 1f
Cw1 a_n CLK 1f
Cw2 OUTP VDD 0.4f
Cw3 OUTN VDD 0.4f
