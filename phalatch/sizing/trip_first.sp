* Trip point of the strongarm latch's first decision from its operating point, by bisection of vdiff
* Models and latch for a run from this folder. phalatch.benches puts the corner's models and the
* latch under test in place of the .lib and .include
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/strongarm_11t/strongarm.spice

.param vdd=1.2
.param vcm=0.6
.param vdiff=0

* As in benches/trip.sp, the default reltol moves the trip point by 0.15 mV with the time step
.option reltol=1e-4 noinit

* Latch and load
XDUT CLK INP INN OUTP OUTN VDD VSS strongarm
CP OUTP 0 10f
CN OUTN 0 10f

* Supply, clock and inputs; one reset from the operating point and one evaluation
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 1n 20p 20p 0.98n 2n)
VINP INP 0 {vcm+vdiff/2}
VINN INN 0 {vcm-vdiff/2}

* The search's perturbations move the trip point by a few millivolts, so the range is narrower
* than benches/trip.sp's and the resolution finer
.control
let low = -32m
let high = 32m
let resolution = 0.005m

let step = 0
let trial = low
while high - low ge resolution
  alterparam vdiff = $&trial
  reset
  tran 5p 2n

  * Outputs as the evaluation phase ends
  let last = length(time) - 1
  let half = v(vdd)[last] / 2
  let outp_high = v(outp)[last] gt half
  let outn_high = v(outn)[last] gt half
  let ahead = v(outp)[last] - v(outn)[last]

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
    * Near the trip point a slow corner leaves both outputs between the rails, so the halving
    * follows the output that is ahead. A tie counts for OUTN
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
