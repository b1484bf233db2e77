* Energy-delay product of the strongarm latch at 1 mV over common modes from 0.4 V to 1.0 V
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
.param reset=1n

.option reltol=1e-4 noinit

* Latch and load
XDUT CLK INP INN OUTP OUTN VDD VSS strongarm
CP OUTP 0 10f
CN OUTN 0 10f

* Supply and clock. The delay runs take a 4 ns evaluation phase, as the delay bench does.
* The energy runs take 250 MHz, so that a common mode where the latch needs more than the
* 1 ns of a 500 MHz evaluation (the 9T at 0.4 V takes 1.29 ns) still gives its energy
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {reset} 20p 20p {high} {period})

* Inputs. A delay run holds +vdiff from the start, an energy run alternates from +vdiff,
* changing halfway through each reset
VCM CM 0 {vcm}
VHELD DRIVE ALTERNATE {held * vdiff}
VALTERNATE ALTERNATE 0 PULSE({-alternating * vdiff} {alternating * vdiff} 1n 10p 10p 3.99n 8n)
EINP INP CM DRIVE 0 0.5
EINN INN CM DRIVE 0 -0.5

* For each common mode, one delay run at +vdiff (one reset, one long evaluation and the
* start of the next reset) and one energy run of 8 decisions at +-vdiff and 250 MHz with
* the reset after the last. phalatch.characterise.compare_benches judges them, checks each file's
* common mode against its name and skips 2 decisions of each energy run, so it counts 6
* where the energy bench counts 14. On the extracted 9T latch at tt both gave 132.0466 fJ
* per decision at 1 mV and 0.6 V
.control
set wr_singlescale
set wr_vecnames
foreach level 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alterparam vcm = $level

  alterparam held = 1
  alterparam alternating = 0
  alterparam reset = 1n
  alterparam high = 3.98n
  alterparam period = 6n
  reset
  tran 1p 5.5n
  let difference = v(inp) - v(inn)
  let common = (v(inp) + v(inn)) / 2
  wrdata vcm_delay_{$level}v.txt v(clk) v(vdd) difference v(outp) v(outn) common

  alterparam held = 0
  alterparam alternating = 1
  alterparam reset = 2n
  alterparam high = 1.98n
  alterparam period = 4n
  reset
  tran 5p 33n
  let difference = v(inp) - v(inn)
  let common = (v(inp) + v(inn)) / 2
  wrdata vcm_energy_{$level}v.txt v(clk) v(vdd) difference v(outp) v(outn) i(vvdd) common
end
.endc

.end
