* A behavioural strongarm that switches at switch_mv and leaves both outputs low while
* its input is within band_mv of that, as a latch that has not resolved
.param switch_mv=1.125
.param band_mv=0.01
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS
BP SOURCEP VSS V = V(CLK, VSS) * (V(INP, INN) > (switch_mv + band_mv) / 1000)
BN SOURCEN VSS V = V(CLK, VSS) * (V(INP, INN) < (switch_mv - band_mv) / 1000)
RP SOURCEP OUTP 1k
RN SOURCEN OUTN 1k
RLEAK VDD VSS 120meg
.ends
