* A small latch of kit devices. In each evaluation an ideal switch empties the 400 fF A node on
* the side of the higher input, and CT1 or CT2 charges it back to VDD in the next reset
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS

* A nodes
XCT1 a_p CLK VDD VDD sg13_lv_pmos w=6u l=0.13u
XCT2 VDD CLK a_n VDD sg13_lv_pmos w=6u l=0.13u
CA_P a_p VSS 400f
CA_N a_n VSS 400f
BEP EMPTYP VSS V = V(CLK, VSS) * (V(INP, INN) > 0)
BEN EMPTYN VSS V = V(CLK, VSS) * (V(INN, INP) > 0)
SEP a_p VSS EMPTYP VSS EMPTY
SEN a_n VSS EMPTYN VSS EMPTY
.model EMPTY sw vt=0.6 vh=0 ron=100 roff=1e12

* Cross-coupled PMOS, which hold the full A node high
XT1 a_p a_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XT2 VDD a_p a_n VDD sg13_lv_pmos w=0.3u l=0.13u

* Output inverters
XIP1 OUTP a_p VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN1 OUTP a_p VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP2 VDD a_n OUTN VDD sg13_lv_pmos w=1u l=0.13u
XIN2 OUTN a_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* A dummy, wiring to VDD and the VDD net's own resistance
XD1 VDD__1 VDD__1 VDD__1 VDD sg13_lv_pmos w=1u l=0.13u
CW1 VDD__1 OUTP 1f
RW1 VDD VDD__1 20
.ends
