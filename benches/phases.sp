* Amplification and regeneration of the strongarm latch at +1 mV and -1 mV, each the first decision after a reset
* Models and latch for a run from this folder. signoff and phalatch.benches put
* the corner's models and the latch under test in place of the .lib and .include
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/strongarm_9t/strongarm.spice

.param vdd=1.2
.param vcm=0.6
.param vdiff=1m

.option reltol=1e-4 noinit

* Latch and load, as in the delay bench
XDUT CLK INP INN OUTP OUTN VDD VSS strongarm
CP OUTP 0 10f
CN OUTN 0 10f

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 1n 20p 20p 3.98n 6n)
VINP INP 0 {vcm+vdiff/2}
VINN INN 0 {vcm-vdiff/2}

* The delay bench's runs with A and A' written beside the outputs, so that the delay
* found here is the delay bench's own. phalatch.characterise.phases reads both files
.control
set wr_singlescale
set wr_vecnames

tran 1p 5.5n
let difference = v(inp) - v(inn)
let a_p = v(xdut.a_p)
let a_n = v(xdut.a_n)
wrdata phases_plus.txt v(clk) v(vdd) difference v(outp) v(outn) a_p a_n

alterparam vdiff = -1m
reset
tran 1p 5.5n
let difference = v(inp) - v(inn)
let a_p = v(xdut.a_p)
let a_n = v(xdut.a_n)
wrdata phases_minus.txt v(clk) v(vdd) difference v(outp) v(outn) a_p a_n
.endc

.end
