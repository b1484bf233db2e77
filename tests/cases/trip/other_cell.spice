* A netlist that defines no strongarm
.subckt strongarm_9t CLK INP INN OUTP OUTN VDD VSS
ROUTP OUTP VSS 1k
ROUTN OUTN VDD 1k
.ends
