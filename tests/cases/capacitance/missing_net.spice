* strongarm, extracted by Magic
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
X0 a_p__a_n609_4143t3 INP__label3xt1 b_p__a_n470_2081t2 VSS sg13_lv_nmos w=3u l=0.3u
X1 a_n__a_n322_3329t3 INN__label4xt0 tail VSS sg13_lv_nmos w=3u l=0.3u
Cw0 a_p__a_n609_4143n4 CLK 1f
Cw1 a_n__a_n322_3329n5 CLK 1f
.ends strongarm
