* The small extracted latch with one finger of T6 left out
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
XD0 VDD__label5xt12 VDD__label5xt10 VDD__label5xt11 VDD__label5xt0 sg13_lv_pmos w=1u l=0.13u pre_layout=0
XD1 VSS__label6xt35 VSS__label6xt33 VSS__label6xt35 VSS__label6xt37 sg13_lv_nmos w=3u l=0.5u pre_layout=0
XA1 a_p__a_n739_419t1 a_n__a_n432_1383t5 VDD__label5xt2 VDD__label5xt0 sg13_lv_pmos w=1u l=0.13u pre_layout=0
XA2 VDD__label5xt3 a_n__a_n432_1383t5 a_p__a_n739_419t1 VDD__label5xt0 sg13_lv_pmos w=1u l=0.13u pre_layout=0
XB1 a_n__a_n432_1383t2 a_p__a_n739_419t5 VDD__label5xt18 VDD__label5xt0 sg13_lv_pmos w=1u l=0.13u pre_layout=0
XB2 VDD__label5xt19 a_p__a_n739_419t5 a_n__a_n432_1383t2 VDD__label5xt0 sg13_lv_pmos w=1u l=0.13u pre_layout=0
XC1 b_p INP__label3xt0 a_p__a_n739_419t2 VSS__label6xt14 sg13_lv_nmos w=3u l=0.5u pre_layout=0
XC2 a_p__a_n739_419t2 INP__label3xt0 b_p__a_n670_1848t1 VSS__label6xt13 sg13_lv_nmos w=3u l=0.5u
+ pre_layout=0
XE1 a_n__a_n432_1383t0 INN__label4xt0 b_n__a_258_1848t0 VSS__label6xt4 sg13_lv_nmos w=3u l=0.5u pre_layout=0
XF1 tail__a_n490_1049t1 a_n__a_n432_1383t4 b_p__a_n670_1848t0 VSS__label6xt3 sg13_lv_nmos w=1.5u l=0.2u pre_layout=0
XF2 b_p__a_n670_1848t0 a_n__a_n432_1383t4 tail__a_n490_1049t0 VSS__label6xt2 sg13_lv_nmos w=1.5u l=0.2u pre_layout=0
XG1 b_n a_p__a_n739_419t4 tail__a_n490_1049t4 VSS__label6xt45 sg13_lv_nmos w=1.5u l=0.2u pre_layout=0
XG2 tail a_p__a_n739_419t4 b_n VSS__label6xt46 sg13_lv_nmos w=1.5u l=0.2u pre_layout=0 mm_ok=1
XH1 tail__a_n490_1049t3 CLK__label0xt0 VSS__label6xt9 VSS__label6xt10 sg13_lv_nmos w=1.5u l=0.13u pre_layout=0
XH2 a_n__a_n432_1383t1 CLK__label0xt1 VDD__label5xt5 VDD__label5xt0 sg13_lv_pmos w=2u l=0.13u pre_layout=0
XH3 VDD__label5xt6 CLK__label0xt2 a_p__a_n739_419t0 VDD__label5xt0 sg13_lv_pmos w=2u l=0.13u pre_layout=0
XH4 VSS__label6xt44 a_p__a_n739_419t3 OUTP__label1xt1 VSS__label6xt43 sg13_lv_nmos w=1u l=0.13u
+ pre_layout=0
XH5 OUTN__label2xt1 a_n VDD__label5xt1 VDD__label5xt0 sg13_lv_pmos w=0.5u l=0.13u pre_layout=0 mm_ok=1
Rw0 INN INN__label4xt0 16.8188
Cw0 CLK__label0xn1 INN__label4xt0 4.245e-18
Cw1 b_p__a_n670_1848t0 tail__a_n490_1049t1 2.5695e-16
.ends strongarm
