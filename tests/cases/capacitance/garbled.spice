* strongarm, extracted by Magic
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
X0 a_p__a_n609_4143t3 INP__label3xt1 b_p__a_n470_2081t2 VSS__label6xt17 sg13_lv_nmos
+ w=3u l=0.3u
X1 a_n__a_n322_3329t3 INN__label4xt0 b_n__a_n322_1049t1 VSS__label6xt9 sg13_lv_nmos
+ w=3u l=0.3u
X2 OUTP__label1xt1 a_p__a_n609_4143t5 VSS__label6xt5 VSS__label6xt4 sg13_lv_nmos w=0.5u l=0.13u
X3 OUTN__label2xt0 a_n__a_n322_3329t5 VSS__label6xt2 VSS__label6xt1 sg13_lv_nmos w=0.5u l=0.13u
Cw0 a_p__a_n609_4143n4 CLK__label0xt0 1.2.3f
Cw1 a_n__a_n322_3329n5 CLK__label0xt0 1f
.ends strongarm
