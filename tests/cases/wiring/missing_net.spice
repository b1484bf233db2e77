* no net tail
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
Cw0 a_p VSS 1.0f
Cw1 a_n VSS 1.0f
Cw2 b_p VSS 1.0f
Cw3 b_n VSS 1.0f
Cw5 OUTP VSS 1.0f
Cw6 OUTN VSS 1.0f
Cw7 CLK VSS 1.0f
Cw8 INP VSS 1.0f
Cw9 INN VSS 1.0f
.ends strongarm
