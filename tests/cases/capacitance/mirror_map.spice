* strongarm, extracted by Magic
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
X0 a_p__a_n609_4143t3 INP__label3xt1 b_p__a_n470_2081t2 VSS__label6xt17 sg13_lv_nmos
+ w=3u l=0.3u
X1 a_n__a_n322_3329t3 INN__label4xt0 b_n__a_n322_1049t1 VSS__label6xt9 sg13_lv_nmos
+ w=3u l=0.3u
X2 OUTP__label1xt1 a_p__a_n609_4143t5 VSS__label6xt5 VSS__label6xt4 sg13_lv_nmos w=0.5u l=0.13u
X3 OUTN__label2xt0 a_n__a_n322_3329t5 VSS__label6xt2 VSS__label6xt1 sg13_lv_nmos w=0.5u l=0.13u
Cw0 a_p__a_n609_4143n4 a_n__a_n322_3329n5 5f
Cw1 tail CLK__label0xt0 3f
Cw2 VDD VSS 8f
Cw3 a_p__a_n609_4143t3 b_n__a_n322_1049t1 0.7f
Cw4 a_n__a_n322_3329t3 b_p__a_n470_2081t2 0.2f
Cw5 a_p__a_n609_4143t5 a_200_310# 0.4f
Cw6 a_n__a_n322_3329t5 a_200_310# 0.1f
Cw7 a_200_310# a_90_40# 2f
Cw8 INP__label3xt1 OUTN__label2xt0 0.05f
.ends strongarm
