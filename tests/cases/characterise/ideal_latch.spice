* A behavioural strongarm whose figures follow from its parts: a 300 ps delay, 50 fF
* charged from VDD once a cycle, 120 Mohm from VDD to VSS, A 0.25 mV above A' and B 0.1 mV above B'
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS

* Outputs follow CLK on the side of the higher input, through matched 300 ps lines
BP SOURCEP VSS V = 2 * V(CLK, VSS) * (V(INP, INN) > 0)
BN SOURCEN VSS V = 2 * V(CLK, VSS) * (V(INN, INP) > 0)
RSP SOURCEP LINEP 50
RSN SOURCEN LINEN 50
TP LINEP VSS OUTP VSS Z0=50 TD=300p
TN LINEN VSS OUTN VSS Z0=50 TD=300p
RLP OUTP VSS 50
RLN OUTN VSS 50

* Charged in reset, emptied in evaluation
SCHARGE VDD STORE VDD CLK SWITCH
SEMPTY STORE VSS CLK VSS SWITCH
CSTORE STORE VSS 50f
.model SWITCH sw vt=0.6 vh=0 ron=1k roff=1e12

* Reset current, A and B nodes
RLEAK VDD VSS 120meg
BA_P a_p VSS V = V(VDD, VSS)
BA_N a_n VSS V = V(VDD, VSS) - 0.25m
BB_P b_p VSS V = V(VDD, VSS)
BB_N b_n VSS V = V(VDD, VSS) - 0.1m
.ends
