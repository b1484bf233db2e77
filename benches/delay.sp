* Delay of the strongarm latch at +1 mV and -1 mV, each the first decision after a reset
* Models and latch for a run from this folder. signoff and phalatch.benches put
* the corner's models and the latch under test in place of the .lib and .include
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/strongarm_9t/strongarm.spice

.param vdd=1.2
.param vcm=0.6
.param vdiff=1m

.option reltol=1e-4 noinit

* Latch and load
XDUT CLK INP INN OUTP OUTN VDD VSS strongarm
CP OUTP 0 10f
CN OUTN 0 10f

* Supply, clock and inputs
VVDD VDD 0 {vdd}
VVSS VSS 0 0
* The evaluation phase lasts 4 ns, so that a latch slower than the 500 MHz half-period
* still gives its delay, past the limit, instead of no figure
VCLK CLK 0 PULSE(0 {vdd} 1n 20p 20p 3.98n 6n)
VINP INP 0 {vcm+vdiff/2}
VINN INN 0 {vcm-vdiff/2}

* One reset, one long evaluation and the start of the next reset for each sign.
* phalatch.characterise.decisions judges each file and gives a delay only
* where the right output wins and the other stays below VDD/2
.control
set wr_singlescale
set wr_vecnames

tran 1p 5.5n
let difference = v(inp) - v(inn)
wrdata delay_plus.txt v(clk) v(vdd) difference v(outp) v(outn)

alterparam vdiff = -1m
reset
tran 1p 5.5n
let difference = v(inp) - v(inn)
wrdata delay_minus.txt v(clk) v(vdd) difference v(outp) v(outn)
.endc

.end
