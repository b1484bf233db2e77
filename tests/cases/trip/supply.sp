* Supply of the latch at its operating point, and no offset
.include strongarm.spice
.param vdd=1.2

XDUT CLK INP INN OUTP OUTN VDD VSS strongarm
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 0
VINP INP 0 0.6
VINN INN 0 0.6

.control
op
let supply = v(vdd)
print supply
.endc

.end
