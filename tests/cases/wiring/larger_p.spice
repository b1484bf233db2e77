* each P net carries more wiring than its twin, but b_n more than b_p
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
Cw0 a_p VSS 3.0f
Cw1 a_n VSS 2.0f
Cw2 b_p VSS 1.0f
Cw3 b_n VSS 1.2f
Cw4 tail VSS 2.5f
Cw5 OUTP VSS 1.8f
Cw6 OUTN VSS 1.1f
Cw7 CLK VSS 3.0f
Cw8 INP VSS 0.7f
Cw9 INN VSS 0.6f
.ends strongarm
