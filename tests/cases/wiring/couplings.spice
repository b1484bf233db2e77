* a_p couples to CLK 0.9 fF (in two pieces), tail 0.7, VDD 0.6, VSS 0.3 and b_p 0.2
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
Cw0 a_p__n1 VSS 0.3f
Cw1 a_p VDD 0.6f
Cw2 CLK a_p__n2 0.5f
Cw3 b_p a_p 0.2f
Cw4 a_p__n1 tail__n3 0.7f
Cw5 CLK__n1 a_p 0.4f
Cw6 a_n VSS 1.0f
Cw7 b_n VSS 1.0f
Cw8 tail VSS 1.0f
Cw9 OUTP VSS 1.0f
Cw10 OUTN VSS 1.0f
Cw11 INP VSS 1.0f
Cw12 INN VSS 1.0f
.ends strongarm
