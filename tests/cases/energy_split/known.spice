* The cell behind known_branches.txt: a charger, an inverter PMOS and a wiring capacitor to VDD
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
X1 a_p CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 VDD a_p OUTP VDD sg13_lv_pmos w=1u l=0.13u
Cw1 VDD a_n 1f
.ends
