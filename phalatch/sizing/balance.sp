* Balance of the strongarm latch: CLK high, both inputs at the common mode, by operating point
* Models and latch for a run from this folder. phalatch.benches puts the corner's models and the
* latch under test in place of the .lib and .include
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/strongarm_11t/strongarm.spice

.param vdd=1.2
.param vcm=0.6

* Latch and load
XDUT CLK INP INN OUTP OUTN VDD VSS strongarm
CP OUTP 0 10f
CN OUTN 0 10f

* Supply, clock and inputs
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 {vdd}
VINP INP 0 {vcm}
VINN INN 0 {vcm}

* A balance that is not symmetric is a decided state, which phalatch.sizing.spice_search refuses
.control
op
let balance_outp = v(outp) / v(vdd)
let balance_outn = v(outn) / v(vdd)
let balance_a_p = v(xdut.a_p) / v(vdd)
let balance_a_n = v(xdut.a_n) / v(vdd)
print balance_outp balance_outn balance_a_p balance_a_n
.endc

.end
