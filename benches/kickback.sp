* Kickback of the strongarm latch onto inputs driven through 2 kOhm, at 500 MHz on alternating +1 mV and -1 mV inputs
* Models and latch for a run from this folder. signoff and phalatch.benches put
* the corner's models and the latch under test in place of the .lib and .include
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/strongarm_9t/strongarm.spice

.param vdd=1.2
.param vcm=0.6
.param vdiff=1m
.param source=2k

.option reltol=1e-4 noinit

* Latch and load
XDUT CLK INP INN OUTP OUTN VDD VSS strongarm
CP OUTP 0 10f
CN OUTN 0 10f

* Supply and clock, 1 ns of reset then 1 ns of evaluation
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 1n 20p 20p 0.98n 2n)

* Ideal sources behind 2 kOhm, from +vdiff on the first decision. They change 0.75 ns into
* each reset, after the half of the reset in which kickback from the falling CLK edge is
* read, because their own step through 2 kOhm would read as kickback. By the next rising
* edge the step had settled to within 2 uV on the extracted 9T latch at tt
VCM CM 0 {vcm}
VDRIVE DRIVE 0 PULSE({-vdiff} {vdiff} 0.75n 10p 10p 1.99n 4n)
ESOURCEP SOURCEP CM DRIVE 0 0.5
ESOURCEN SOURCEN CM DRIVE 0 -0.5
RSOURCEP SOURCEP INP {source}
RSOURCEN SOURCEN INN {source}

* 4 decisions and the reset after the last. phalatch.characterise.compare_benches reads
* each input less its source over the phases that the CLK edges start
.control
set wr_singlescale
set wr_vecnames
tran 1p 8.5n
let difference = v(sourcep) - v(sourcen)
let kick_p = v(inp) - v(sourcep)
let kick_n = v(inn) - v(sourcen)
wrdata kickback.txt v(clk) v(vdd) difference kick_p kick_n
.endc

.end
