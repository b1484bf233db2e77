* every budgeted net 0.01 fF past its budget of 4, 1.5, 3 and 2 fF
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
Cw0 a_p VSS 4.01f
Cw1 a_n VSS 4.01f
Cw2 b_p VSS 1.51f
Cw3 b_n VSS 1.51f
Cw4 tail VSS 3.01f
Cw5 OUTP VSS 2.01f
Cw6 OUTN VSS 2.01f
Cw7 CLK VSS 40f
Cw8 INP VSS 40f
Cw9 INN VSS 40f
.ends strongarm
