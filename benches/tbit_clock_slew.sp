* adtally_tbit_1 toggle loops, one with a slow CLK rise and one with a slow CLK fall
Vdd vdd 0 {vdd}

* CLK max_transition of both Liberty files
.param clk_slew=1.263n

* ramps are straight from 0 to 100 %, so they last slew / 0.6
.param fast_slew=18.6p settle=2n cycles=4
.param slow_ramp={clk_slew / 0.6} fast_ramp={fast_slew / 0.6}
.param release=200p first={release + fast_ramp + settle}
.param period={slow_ramp + fast_ramp + 2 * settle}
.csparam period={period} first={first} settle={settle} cycles={cycles}
.csparam up_rise={slow_ramp} up_fall={fast_ramp}
.csparam stop={first + cycles * period}

* release reset with CLK low
Vrb rb 0 pwl(0 0 {release} 0 {release + fast_ramp} {vdd})

* slow rise, Q open, Q_N with 1 fF
Vclk_rise clk_rise 0 pulse(0 {vdd} {first} {slow_ramp} {fast_ramp} {settle} {period})
Xrise clk_rise rb q_rise q_n_rise vdd 0 adtally_tbit_1
Crise q_n_rise 0 1f

* slow fall, Q open, Q_N with 1 fF
Vclk_fall clk_fall 0 pulse(0 {vdd} {first} {fast_ramp} {slow_ramp} {settle} {period})
Xfall clk_fall rb q_fall q_n_fall vdd 0 adtally_tbit_1
Cfall q_n_fall 0 1f

.control
tran 1p $&stop 0 5p

* set thresholds from the supply
let supply = v(vdd)[0]
let half = 0.5 * supply
let margin = 0.1 * supply
let last = length(time) - 1
let later = time[1, last]
define off(level, high) abs(level - high * supply) gt margin
define toggles(steps, t1, t2) mean(steps * (later gt t1) * (later le t2)) * length(steps)

foreach edge rise fall
  * mark every step in which Q crosses half the supply
  let above = v(q_$edge) gt half
  let crossed = abs(above[1, last] - above[0, last - 1])
  let up = up_$edge
  let wrong_levels = 0
  let wrong_edges = 0
  let checks = 0
  let stored = 0
  let cycle = 0

  * sample 10 ps before each edge starts, count the crossings after it
  while cycle le cycles
    let rising = first + cycle * period
    let falling = rising + up + settle
    let sample = rising - 10p
    meas tran q_level find v(q_$edge) at=$&sample
    meas tran q_n_level find v(q_n_$edge) at=$&sample
    let wrong_levels = wrong_levels + off(q_level, stored) + off(q_n_level, 1 - stored)
    let checks = checks + 2
    if cycle lt cycles
      let wrong_edges = wrong_edges + (abs(toggles(crossed, rising, falling) - 1) gt 0.5)
      let stored = 1 - stored
      let sample = falling - 10p
      meas tran q_level find v(q_$edge) at=$&sample
      meas tran q_n_level find v(q_n_$edge) at=$&sample
      let wrong_levels = wrong_levels + off(q_level, stored) + off(q_n_level, 1 - stored)
      let wrong_edges = wrong_edges + (toggles(crossed, falling, rising + period) gt 0.5)
      let checks = checks + 4
    end
    let cycle = cycle + 1
  end

  * print the counts for this edge
  let {$edge}_wrong_levels = wrong_levels
  let {$edge}_wrong_edges = wrong_edges
  let {$edge}_wrong = wrong_levels + wrong_edges
  let {$edge}_checks = checks
  let {$edge}_toggles = mean(crossed) * length(crossed)
  print {$edge}_wrong_levels {$edge}_wrong_edges {$edge}_wrong {$edge}_checks {$edge}_toggles
end
.endc
.end
