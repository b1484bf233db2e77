* A strongarm that never resolves, with both outputs held at VDD
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
ROUTP OUTP VDD 1k
ROUTN OUTN VDD 1k
.ends
