* Current that the strongarm latch draws from VDD in reset, with CLK held low
* Models and latch for a run from this folder. signoff and phalatch.benches put
* the corner's models and the latch under test in place of the .lib and .include
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/strongarm_9t/strongarm.spice

.param vdd=1.2
.param vcm=0.6

* Latch and load
XDUT CLK INP INN OUTP OUTN VDD VSS strongarm
CP OUTP 0 10f
CN OUTN 0 10f

* Supply, clock held low and inputs at the common mode
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 0
VINP INP 0 {vcm}
VINN INN 0 {vcm}

* The operating point is the settled reset state
.control
op
let reset_na = abs(i(vvdd)) * 1e9
print reset_na
.endc

.end
