* A strongarm that never resolves, with both outputs held at VSS
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
ROUTP OUTP VSS 1k
ROUTN OUTN VSS 1k
.ends
