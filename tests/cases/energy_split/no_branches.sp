* The energy split deck without its wrdata line for branches.txt, so it writes no branch current
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/strongarm_9t/strongarm.spice

.param vdd=1.2
.param vcm=0.6
.param vdiff=1m

.option reltol=1e-4 noinit

* Latch and load, each load through its own zero-volt source
XDUT CLK INP INN OUTP OUTN VDD VSS strongarm
CP OUTP LOADP 10f
CN OUTN LOADN 10f
VLOADP LOADP 0 0
VLOADN LOADN 0 0

* Supply and clock, 1 ns of reset then 1 ns of evaluation
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 1n 20p 20p 0.98n 2n)

* Inputs change halfway through each reset, from +vdiff on the first decision
VCM CM 0 {vcm}
VDRIVE DRIVE 0 PULSE({-vdiff} {vdiff} 0.5n 10p 10p 1.99n 4n)
EINP INP CM DRIVE 0 0.5
EINN INN CM DRIVE 0 -0.5

* 16 decisions and the reset after the last
.control
set wr_singlescale
set wr_vecnames
tran 5p 32.5n
let difference = v(inp) - v(inn)
wrdata energy.txt v(clk) v(vdd) difference v(outp) v(outn) i(vvdd)
.endc

.end
