* A strongarm whose A and A' are capacitive dividers on CLK. A is held at VDD through 1 Gohm,
* so a CLK edge moves it by VDD * 2 / 40. A' is held at VSS through 1 Gohm and a clamp that
* only pulls down, so it settles at VSS while CLK is high and the falling edge takes it
* VDD * 1 / 40 below VSS
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
RHOLD_P a_p VDD 1g
CCLK_P CLK a_p 2f
CNODE_P a_p VSS 38f
RHOLD_N a_n VSS 1g
CCLK_N CLK a_n 1f
CNODE_N a_n VSS 39f
BCLAMP_N a_n VSS I = 1m * max(V(a_n, VSS), 0)

* Inputs and outputs
RINP INP VSS 1g
RINN INN VSS 1g
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
.ends
