* No tail net at all
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
C0 a_p__n1 VDD 2f
C1 a_p VDD__label5xt0 0.5f
C2 a_n VDD 2.5f
C3 a_p a_n__n2 1f
C4 a_p CLK 0.9f
C5 CLK a_n 0.9f
C6 b_p a_p 0.25f
C7 b_n a_n 0.25f
C9 OUTP a_p 0.4f
C10 OUTN a_n 0.4f
C11 VDD VSS 7f
C12 b_p VSS 1.5f
C13 b_n VSS 1.5f
C14 OUTP VSS 2f
C15 OUTN VSS 2f
C16 INP b_p 0.1f
C17 INN b_n 0.1f
R0 a_p a_p__n1 12.5
.ends
