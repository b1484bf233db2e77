* Delay and energy of the strongarm latch at input differences from 1 mV to 100 mV
* Models and latch for a run from this folder. signoff and phalatch.benches put
* the corner's models and the latch under test in place of the .lib and .include
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/strongarm_9t/strongarm.spice

.param vdd=1.2
.param vcm=0.6
.param vdiff=1m
.param held=1
.param alternating=0
.param high=3.98n
.param period=6n

.option reltol=1e-4 noinit

* Latch and load
XDUT CLK INP INN OUTP OUTN VDD VSS strongarm
CP OUTP 0 10f
CN OUTN 0 10f

* Supply and clock. The delay runs take a 4 ns evaluation phase, as the delay bench does,
* and the energy runs the 500 MHz clock
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 1n 20p 20p {high} {period})

* Inputs. A delay run holds +vdiff from the start, an energy run alternates from +vdiff,
* changing halfway through each reset
VCM CM 0 {vcm}
VHELD DRIVE ALTERNATE {held * vdiff}
VALTERNATE ALTERNATE 0 PULSE({-alternating * vdiff} {alternating * vdiff} 0.5n 10p 10p 1.99n 4n)
EINP INP CM DRIVE 0 0.5
EINN INN CM DRIVE 0 -0.5

* For each input difference, one delay run (one reset, one long evaluation and the start
* of the next reset) and one energy run of 8 decisions with the reset after the last.
* phalatch.characterise.compare_benches judges them and skips 2 decisions of each energy
* run, so it counts 6 where the energy bench counts 14. On the extracted 9T latch at tt
* both gave 132.0466 fJ per decision at 1 mV
.control
set wr_singlescale
set wr_vecnames
foreach millivolts 1 2 5 10 20 50 100
  let volts = $millivolts * 1e-3
  alterparam vdiff = $&volts

  alterparam held = 1
  alterparam alternating = 0
  alterparam high = 3.98n
  alterparam period = 6n
  reset
  tran 1p 5.5n
  let difference = v(inp) - v(inn)
  wrdata vdiff_delay_{$millivolts}mv.txt v(clk) v(vdd) difference v(outp) v(outn)

  alterparam held = 0
  alterparam alternating = 1
  alterparam high = 0.98n
  alterparam period = 2n
  reset
  tran 5p 16.5n
  let difference = v(inp) - v(inn)
  wrdata vdiff_energy_{$millivolts}mv.txt v(clk) v(vdd) difference v(outp) v(outn) i(vvdd)
end
.endc

.end
