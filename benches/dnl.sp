Celbal DAC DNL into a 1.0 V load

.include netlist/celbal_dac.sp
.include netlist/celbal_sink.sp

.param code=0 vload=1.0 legup=0 legdn=1
.include benches/sink_drive.inc

Xsink vdd 0 vcasn iamp dacout snk legup legdn celbal_sink

* Gear, because trapezoidal integration rings from point to point in the long
* holds and leaves up to 3e-3 of error in the sampled current.
.option method=gear

.control
set num_threads=1

* Every point starts as 1 A, which no code can reach, so a code that is not
* sampled leaves a mark instead of a current.
setplot const
let current = vector(32)*0 + 1
let supply = @vsupply[dc]

* Step through the codes in Gray order in one transient, so that each step
* switches one bit: 31 bit edges in place of 57 counting in binary, a fifth
* less time. Bit k toggles at holds 2^k, 3*2^k, 5*2^k and so on, rising
* first. Each code is held 10 us, which settles the current under 1e-5 of its
* value at every corner.
let hold = 10e-6
let edge = 10e-9
let bit = 0
let weight = 1
while bit < 5
  let toggles = 16/weight
  let rises = floor((toggles + 1)/2)
  let wave = vector(2 + 6*rises + 4*(toggles - rises))*0
  let point = 2
  let level = 0
  let step = weight
  while step < 32
    let at = step*hold
    * A rising edge gets a breakpoint at its middle as well. Without it the
    * time step grew past the bit switch turning on, where the DAC output
    * node falls from VDD to the sink input within a nanosecond, and Newton
    * failed there and ran into NaN on some samples.
    if level = 0
      let wave[point] = at
      let wave[point + 2] = at + edge/2
      let wave[point + 3] = supply/2
      let wave[point + 4] = at + edge
      let wave[point + 5] = supply
      let point = point + 6
      let level = 1
    else
      let wave[point] = at
      let wave[point + 1] = supply
      let wave[point + 2] = at + edge
      let point = point + 4
      let level = 0
    end
    let step = step + 2*weight
  end
  alter vd$&bit pwl = wave
  let bit = bit + 1
  let weight = 2*weight
end
let span = 32*hold
let largest = hold/5
save i(vload)
tran $&largest $&span 0 $&largest

* sample each step at the end of its hold, where a breakpoint leaves a point
let step = 0
while step < 32
  let code = 0
  let weight = 1
  while weight < 32
    let level = floor((step + weight)/(2*weight))
    let code = code + weight*(level - 2*floor(level/2))
    let weight = 2*weight
  end
  let at = (step + 1)*hold
  let hit = (time ge (at - 1e-12)) and (time le (at + 1e-12))
  let count = mean(hit)*length(hit)
  if count > 0.5
    let index = mean(hit*vector(length(hit)))*length(hit)/count
    let last = i(vload)[index]
    let before = i(vload)[index - 1]
    * a code still moving by 0.001 LSB over its last step is not taken
    if abs(last - before) < 8e-9
      let current[code] = last
    end
  end
  let step = step + 1
end
setplot const
destroy all

* check every point
let failed = 0
let code = 0
while code < 32
  if current[code] > 0.5
    let failed = failed + 1
  end
  let code = code + 1
end

* take the endpoint LSB and the worst step
if failed > 0
  echo "$&failed codes not sampled or not settled, so no figure"
else
  let lsb = (current[31] - current[0])/31
  let worst = 0
  let code = 1
  while code < 32
    let step = (current[code] - current[code - 1])/lsb - 1
    let dnl = abs(step)
    if dnl > worst
      let worst = dnl
    end
    let point_ua = current[code]*1e6
    echo "code $&code: $&point_ua uA, dnl $&step LSB"
    let code = code + 1
  end
  let lsb_ua = lsb*1e6
  echo "lsb $&lsb_ua uA"
  echo "dnl_worst_lsb = $&worst"
end
.endc

.end
