* Decisions of the strongarm latch at 500 MHz on alternating +1 mV and -1 mV inputs
* Models and latch for a run from this folder. signoff and phalatch.benches put
* the corner's models and the latch under test in place of the .lib and .include
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/strongarm_9t/strongarm.spice

.param vdd=1.2
.param vcm=0.6
.param vdiff=1m
.param vlarge=50m

.option reltol=1e-4 noinit

* Latch and load
XDUT CLK INP INN OUTP OUTN VDD VSS strongarm
CP OUTP 0 10f
CN OUTN 0 10f

* Supply and clock, 1 ns of reset then 1 ns of evaluation
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 1n 20p 20p 0.98n 2n)

* Inputs change halfway through each reset. Decisions 1 to 32 alternate from +vdiff,
* decision 33 takes vlarge and decision 34 takes -vdiff once more
VCM CM 0 {vcm}
VALTERNATE ALTERNATE 0 PULSE({-vdiff} {vdiff} 0.5n 10p 10p 1.99n 4n)
VLARGE DRIVE ALTERNATE PWL(0 0 64.5n 0 64.51n {vlarge-vdiff} 66.5n {vlarge-vdiff} 66.51n 0)
EINP INP CM DRIVE 0 0.5
EINN INN CM DRIVE 0 -0.5

* phalatch.characterise.decisions judges the 34 decisions and reads A minus A'
* and B minus B' as each reset ends
.control
set wr_singlescale
set wr_vecnames
tran 5p 68.5n
let difference = v(inp) - v(inn)
let a_difference = v(xdut.a_p) - v(xdut.a_n)
wrdata decide.txt v(clk) v(vdd) difference v(outp) v(outn) a_difference
let b_difference = v(xdut.b_p) - v(xdut.b_n)
wrdata decide_b.txt v(clk) v(vdd) difference v(outp) v(outn) b_difference
.endc

.end
