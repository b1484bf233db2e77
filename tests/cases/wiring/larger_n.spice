* larger_p.spice with the sides exchanged: each N net carries more wiring than its twin, but b_p more than b_n
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
Cw0 a_n VSS 3.0f
Cw1 a_p VSS 2.0f
Cw2 b_n VSS 1.0f
Cw3 b_p VSS 1.2f
Cw4 tail VSS 2.5f
Cw5 OUTN VSS 1.8f
Cw6 OUTP VSS 1.1f
Cw7 CLK VSS 3.0f
Cw8 INN VSS 0.7f
Cw9 INP VSS 0.6f
.ends strongarm
