* Clock feedthrough onto A and A' of the strongarm latch at 500 MHz on alternating +1 mV and -1 mV inputs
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

* Supply and clock, 1 ns of reset then 1 ns of evaluation
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 1n 20p 20p 0.98n 2n)

* Inputs change halfway through each reset, from +vdiff on the first decision, so that
* A and A' each fall in turn and each meets a falling CLK edge from VSS
VCM CM 0 {vcm}
VDRIVE DRIVE 0 PULSE({-vdiff} {vdiff} 0.5n 10p 10p 1.99n 4n)
EINP INP CM DRIVE 0 0.5
EINN INN CM DRIVE 0 -0.5

* 4 decisions and the reset after the last. phalatch.characterise.compare_benches reads
* A and A' over the 4 rising CLK edges and the 3 falling edges between decisions
.control
set wr_singlescale
set wr_vecnames
tran 1p 8.5n
let a_p = v(xdut.a_p)
let a_n = v(xdut.a_n)
wrdata feedthrough.txt v(clk) v(vdd) v(vss) a_p a_n
.endc

.end
