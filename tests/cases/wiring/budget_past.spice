* a_p 4.01 fF, just past its budget of 4 fF, and a_n 3.99 fF, just inside it
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
Cw0 a_p VSS 2.01f
Cw1 a_p__n1 VDD 1.5f
Cw2 a_p__n2 CLK 0.5f
Cw3 a_n VSS 2.0f
Cw4 a_n__n1 VDD 1.49f
Cw5 a_n__n2 CLK 0.5f
Cw6 a_p a_p__n1 9f
Cw7 b_p VSS 1.0f
Cw8 b_n VSS 1.0f
Cw9 tail VSS 2.5f
Cw10 OUTP VSS 1.9f
Cw11 OUTN VSS 1.9f
Cw12 CLK VSS 3.0f
Cw13 INP VSS 0.5f
Cw14 INN VSS 0.5f
.ends strongarm
