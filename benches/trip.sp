* Trip point of the strongarm latch with no mismatch, by bisection of vdiff
* Models and latch for a run from this folder. signoff and phalatch.benches put
* the corner's models and the latch under test in place of the .lib and .include
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/strongarm_9t/strongarm.spice

.param vdd=1.2
.param vcm=0.6
.param vdiff=0

* With the default reltol the extracted latch's trip point moved by 0.15 mV
* between time steps of 1 ps and 10 ps, and not in one direction
.option reltol=1e-4 noinit

* Latch and load
XDUT CLK INP INN OUTP OUTN VDD VSS strongarm
CP OUTP 0 10f
CN OUTN 0 10f

* Supply, clock and inputs
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 1n 20p 20p 0.98n 2n)
VINP INP 0 {vcm+vdiff/2}
VINN INN 0 {vcm-vdiff/2}

.control
* Search range and step
let low = -128m
let high = 128m
let resolution = 0.01m

* The two ends of the range come first, then the halving steps
let step = 0
let trial = low
while high - low ge resolution
  alterparam vdiff = $&trial
  reset
  tran 5p 4n

  * Outputs as the second evaluation phase ends
  let last = length(time) - 1
  let half = v(vdd)[last] / 2
  let outp_high = v(outp)[last] gt half
  let outn_high = v(outn)[last] gt half
  let ahead = v(outp)[last] - v(outn)[last]

  * The ends must resolve, OUTN winning at low and OUTP at high
  if step lt 2
    if outp_high eq outn_high
      echo Error: the latch is unresolved at the end of the range at vdiff = $&trial V
      quit 1
    end
    if outp_high ne step
      echo Error: the wrong output wins at vdiff = $&trial V so the trip point is outside the range or OUTP and OUTN are swapped
      quit 1
    end
  else
    * Near the trip point a slow corner leaves both outputs between the rails as the
    * phase ends, so the halving follows the output that is ahead. A tie counts for OUTN
    if ahead gt 0
      let high = trial
    else
      let low = trial
    end
  end

  let step = step + 1
  if step eq 1
    let trial = high
  else
    let trial = (low + high) / 2
  end
end

let offset_mv = (low + high) / 2 * 1000
print offset_mv
.endc

.end
