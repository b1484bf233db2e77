* A strongarm whose inputs are coupled to CLK alone, INP through 1 fF and INN through 0.5 fF,
* each with 30 fF in all
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
CCLK_P CLK INP 1f
CNODE_P INP VSS 29f
CCLK_N CLK INN 0.5f
CNODE_N INN VSS 29.5f

* Outputs
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
.ends
