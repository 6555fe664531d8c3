behavioural reference loop with relock_logic in d_cosim
.include header.spice
* The ring wakes at twake, after the BAND write, so its phase at the first
* injection does not depend on the band it ran at before.
.param tref=1.9n vtune0=1.58 tstop=1.1u tramp=1n supply_start=1 trst=2n step_size=0 step_at=1 twake=40n awake=0 kick=0.5m
.include params.spice
.include behavioural.spice
.include lane_load.spice
.include logic.spice
.include loop_top.spice
.include loop_logic_pins.spice

.csparam tstop={tstop}
.csparam tref={tref}
.csparam vdddlevel={vddd}

* PRESET FILTER VOLTAGE
.ic v(vtune)={vtune0}

* The behavioural ring runs 1.4% fast at 8 ps steps and within 0.01% of its
* 2 ps result at 5 ps, so this deck uses 5 ps.
.options method=trap xtrtol=7
.tran 5p {tstop} 0 5p

.control
run
let half = vdddlevel / 2
let ring = v(ph0) - v(ph4)
let corr = (v(corr0) + 2*v(corr1) + 4*v(corr2) + 8*v(corr3) + 16*v(corr4) + 32*v(corr5) - 64*v(corr6)) / vdddlevel
let codeval = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / vdddlevel
wrdata loop.txt v(refclk) ring v(vtune) codeval corr v(en_a) v(en_b) v(injrep) v(endet)

* REFERENCE-TO-RING DELAY PER REFERENCE CYCLE
let period = 6.4n
let cycles = floor((tstop - tref) / period) - 2
let delay = vector(cycles)
let edge = vector(cycles)
let k = 0
while k < cycles
  let start = tref + k * period + 1p
  meas tran refedge when v(refclk)=half rise=1 td=$&start
  meas tran ringedge when ring=0 rise=1 td=$&refedge
  let delay[k] = ringedge - refedge
  let edge[k] = refedge
  let k = k + 1
end

* FIRST INJECTION AND SETTLED DELAY
meas tran first_injection when v(injrep)=half rise=1
let first = 0
let k = 0
while k < cycles
  if edge[k] < first_injection - 0.5n
    let first = k
  end
  let k = k + 1
end
let settled = mean(delay[cycles - 10, cycles - 1])
let ring_period = 400p
let phase_wrap = delay[first] - settled
if phase_wrap > ring_period / 2
  let phase_wrap = phase_wrap - ring_period
end
if phase_wrap < -ring_period / 2
  let phase_wrap = phase_wrap + ring_period
end
let initial_phase_error_deg = 360 * phase_wrap / ring_period
let settled_delay_ps = settled * 1e12
let drift_ps_per_cycle = (delay[cycles - 1] - delay[cycles - 21]) / 20 * 1e12

* LOCK: LAST CYCLE MORE THAN 3 PS AWAY FROM THE SETTLED DELAY
let last_out = first
let k = first
while k < cycles
  if abs(delay[k] - settled) > 3p
    let last_out = k
  end
  let k = k + 1
end
let lock_time_us = (edge[last_out] - edge[first]) * 1e6
let lock_cycles = last_out - first
print initial_phase_error_deg settled_delay_ps drift_ps_per_cycle lock_time_us lock_cycles

* every fourth cycle from the first injection on
let k = first
while k < cycles
  let index = k - first
  let picoseconds = delay[k] * 1e12
  echo "delay_ps_cycle_$&index = $&picoseconds"
  let k = k + 4
end

* CORRECTION PER INJECTION: WINDOW A MINUS WINDOW B, EACH EVEN FRAME
meas tran first_window when v(en_a)=half rise=1
let frames = floor((tstop - first_window) / (2 * period)) - 1
let correction = vector(frames)
let frame_start = vector(frames)
let j = 0
while j < frames
  let start = first_window + j * 2 * period - 1n
  meas tran arise when v(en_a)=half rise=1 td=$&start
  meas tran afall when v(en_a)=half fall=1 td=$&arise
  meas tran brise when v(en_b)=half rise=1 td=$&afall
  meas tran bfall when v(en_b)=half fall=1 td=$&brise
  let correction[j] = (afall - arise) - (bfall - brise)
  let frame_start[j] = arise
  let j = j + 1
end
let correction_first_ps = correction[0] * 1e12
let correction_end_ps = mean(correction[frames - 8, frames - 1]) * 1e12
let last_large = 0
let j = 0
while j < frames
  if abs(correction[j]) > 8p
    let last_large = j
  end
  let j = j + 1
end
let frequency_lock_us = (frame_start[last_large] - first_window) * 1e6
print correction_first_ps correction_end_ps frequency_lock_us

let tail = edge[cycles - 20]
meas tran vtune_end avg v(vtune) from=$&tail to=tstop
meas tran code_end avg codeval from=$&tail to=tstop
meas tran d_end avg corr from=$&tail to=tstop
print vtune_end code_end d_end
.endc
.end
