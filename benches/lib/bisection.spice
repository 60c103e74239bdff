* Threshold bisection
* One transient, one conversion for each step. The run stops in the track phase of each
* conversion, reads the decision just made, and moves the input and the code for the next.
.control
set num_threads=1
let code = first_code
let step = 0
let lo = 0.025*(code-16) - window/2
let hi = lo + window

* start with the first midpoint and code
let start = vcm_level + (lo+hi)/2
alter vsrc dc = $&start
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit4 = floor(code/16)
let level = bit0*vdd_level
alter vc0 dc = $&level
let level = bit1*vdd_level
alter vc1 dc = $&level
let level = bit2*vdd_level
alter vc2 dc = $&level
let level = bit3*vdd_level
alter vc3 dc = $&level
let level = bit4*vdd_level
alter vc4 dc = $&level

* one warm-up conversion, so every judged conversion follows another
let total = (last_code - first_code + 1)*steps
let tstop = 5e-9 + (total+2)*5e-9
let conversion = 1
let tbreak = 5e-9 + conversion*5e-9 + 3e-9
stop when time > $&tbreak
tran 100p $&tstop

while code <= last_code
  * read the decision of the conversion just made
  let decision = v(Q)[length(v(Q))-1]
  let mid = (lo+hi)/2
  if decision > vdd_level/2
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1

  * close the search of this code
  if step = steps
    if code = first_code
      echo "$&code $&lo $&hi" > bisection.txt
    else
      echo "$&code $&lo $&hi" >> bisection.txt
    end
    let code = code + 1
    let step = 0
    let lo = 0.025*(code-16) - window/2
    let hi = lo + window
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit3 = floor(code/8) - 2*floor(code/16)
    let bit4 = floor(code/16)
    let level = bit0*vdd_level
    alter vc0 dc = $&level
    let level = bit1*vdd_level
    alter vc1 dc = $&level
    let level = bit2*vdd_level
    alter vc2 dc = $&level
    let level = bit3*vdd_level
    alter vc3 dc = $&level
    let level = bit4*vdd_level
    alter vc4 dc = $&level
  end

  * next input, then run to the next track phase
  if code <= last_code
    let next = vcm_level + (lo+hi)/2
    alter vsrc dc = $&next
    let conversion = conversion + 1
    let tbreak = 5e-9 + conversion*5e-9 + 3e-9
    delete all
    stop when time > $&tbreak
    resume
  end
end
.endc
