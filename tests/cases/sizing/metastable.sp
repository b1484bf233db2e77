* Metastable level of the strongarm latch: CLK high, both inputs at the common mode
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/strongarm_9t/strongarm.spice
.param vdd=1.2
.param vcm=0.6
XDUT CLK INP INN OUTP OUTN VDD VSS strongarm
CP OUTP 0 10f
CN OUTN 0 10f
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 {vdd}
VINP INP 0 {vcm}
VINN INN 0 {vcm}
.control
op
let meta_outp = v(outp)/v(vdd)
let meta_outn = v(outn)/v(vdd)
let meta_a = v(xdut.a_p)/v(vdd)
print meta_a
print meta_outp meta_outn
.endc
.end
