* Offset of the strongarm latch from coarse and fine input ramps at 500 MHz
* Models and latch for a run from this folder. signoff and phalatch.benches put
* the corner's models and the latch under test in place of the .lib and .include
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../build/strongarm_9t/strongarm.spice

.param vdd=1.2
.param vcm=0.6
.param first=-126m
.param step=4m

* Against a 1 ps time step with reltol 1e-5, a 20 ps step moved the switching point of the
* extracted latch by 0.007 mV. With a 50 ps step, decisions within 0.01 mV of it disagreed
.option reltol=1e-4 noinit

* Latch and load
XDUT CLK INP INN OUTP OUTN VDD VSS strongarm
CP OUTP 0 10f
CN OUTN 0 10f

* Supply and clock, 1 ns of reset then 1 ns of evaluation
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 1n 20p 20p 0.98n 2n)

* Input staircase. A lead-in decision at first is followed by the ramp's decisions, of
* which decision n, counted from 0, sees first + n * step. Each step takes 10 ps and
* starts halfway through the reset before its decision
.func stairs(periods) {max(0, floor(periods) + min(1, 200 * (periods - floor(periods))))}
VCM CM 0 {vcm}
BDRIVE DRIVE 0 V = first + step * stairs((time - 4.5n) / 2n)
EINP INP CM DRIVE 0 0.5
EINN INN CM DRIVE 0 -0.5

* Ramps in turn: 0 is the coarse one up, 1 the fine one up, 2 the fine one down.
* phalatch.characterise.offset judges every decision of the three files
.control
set wr_singlescale
set wr_vecnames
let ramp = 0
let shifted = 0
let start = 0
let increment = 0
let count = 0
let unresolved = 0
let found = 0
let centre = 0

while ramp lt 3
  if ramp eq 0
    set file = offset_coarse.txt
    let start = -126m
    let increment = 4m
    let count = 64
    let found = 0
  end
  if ramp eq 1
    set file = offset_up.txt
    let start = centre - 3.875m
    let increment = 0.25m
    let count = 32
  end
  if ramp eq 2
    set file = offset_down.txt
    let start = centre + 3.875m
    let increment = -0.25m
    let count = 32
  end

  * A decision within a few microvolts of the switching point is still unresolved as its
  * evaluation phase ends. The ramp then runs once more with its inputs moved half a step
  let start = start + shifted * increment / 2
  let stop = 2n * (count + 1) + 0.5n
  alterparam first = $&start
  alterparam step = $&increment
  reset

  * The first decision after the operating point finds the B nodes settled, as no later
  * decision does. With T5 at half width it tripped 3 mV below the others, so the files
  * start after the lead-in decision
  tran 20p $&stop 2.5n
  let difference = v(inp) - v(inn)
  wrdata $file v(clk) v(vdd) difference v(outp) v(outn)

  * Input and outputs as each evaluation phase ends, on a uniform grid
  linearize difference v(vdd) v(outp) v(outn)
  let grid = time[1] - time[0]
  let period = floor(2n / grid + 0.5)
  let half = v(vdd)[0] / 2
  let unresolved = 0
  let decision = 0
  while decision lt count
    let index = floor((4n + 2n * decision - time[0]) / grid + 0.5)
    let outp_high = v(outp)[index] gt half
    let outn_high = v(outn)[index] gt half
    if outp_high eq outn_high
      let unresolved = unresolved + 1
    end

    * The coarse ramp's switching point centres the fine ramps
    if ramp eq 0
      let ahead = v(outp)[index] gt v(outn)[index]
      if decision eq 0
        if ahead
          echo Error: OUTP wins the first decision of the coarse ramp so the switching point is below $&start V or OUTP and OUTN are swapped
          quit 1
        end
      end
      if found eq 0
        if ahead
          let centre = (difference[index] + difference[index - period]) / 2
          let found = 1
        end
      end
    end
    let decision = decision + 1
  end

  if ramp eq 0
    if found eq 0
      echo Error: OUTN wins every decision of the coarse ramp so the switching point is above its last input
      quit 1
    end
    echo coarse switching point $&centre V
  end
  if unresolved gt 0 and shifted eq 0
    echo $file holds unresolved decisions ($&unresolved) so the ramp runs again with its inputs moved half a step
    let shifted = 1
  else
    let shifted = 0
    let ramp = ramp + 1
  end
end
.endc

.end
