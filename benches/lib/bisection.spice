* Threshold bisection
* One transient, one conversion for each step. The run stops in the track phase of each
* conversion, reads the decision just made, and moves the input and the code for the next.
* A search whose decisions all fell on one side has not bracketed its threshold, so its
* window moves by its own width toward that side and the search starts again, at most
* three times. A code still not bracketed is written as "code below|above volts", with the
* last input tried, which the post refuses.
.control
set num_threads=1
let shifts_allowed = 3
let code = first_code
let new_code = 1
let conversion = 0
shell rm -f bisection.txt

* stop time for the longest search, every code shifted to its limit
let total = (last_code - first_code + 1)*steps*(shifts_allowed + 1)
let tstop = 5e-9 + (total + 2)*5e-9

while code <= last_code
  * start a code at its programmed threshold
  if new_code = 1
    let base = 0.025*(code-16) - window/2
    let lo = base
    let hi = base + window
    let step = 0
    let shift = 0
    let found_low = 0
    let found_high = 0
    let highest_low = 0
    let lowest_high = 0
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
    let new_code = 0
  end

  * set the input to the middle of the bracket, then run to the next track phase
  * The first conversion is a warm-up at the same input, so every judged one follows another.
  let mid = (lo+hi)/2
  let input = vcm_level + mid
  alter vsrc dc = $&input
  let conversion = conversion + 1
  let tbreak = 5e-9 + conversion*5e-9 + 3e-9
  if conversion = 1
    stop when time > $&tbreak
    * 25 ps step ceiling
    tran 25p $&tstop 0 25p
  else
    delete all
    stop when time > $&tbreak
    resume
  end

  * read the decision just made
  let decision = v(Q)[length(v(Q))-1]
  if decision > vdd_level/2
    let hi = mid
    if found_high = 0 or mid < lowest_high
      let lowest_high = mid
    end
    let found_high = 1
  else
    let lo = mid
    if found_low = 0 or mid > highest_low
      let highest_low = mid
    end
    let found_low = 1
  end
  let step = step + 1

  * close the code, or shift its window toward the side not yet seen
  if step = steps
    if found_low = 1 and found_high = 1
      echo "$&code $&highest_low $&lowest_high" >> bisection.txt
      let code = code + 1
      let new_code = 1
    else
      if shift < shifts_allowed
        if found_low = 0
          let base = base - window
        else
          let base = base + window
        end
        let lo = base
        let hi = base + window
        let step = 0
        let shift = shift + 1
      else
        if found_low = 0
          echo "$&code below $&lowest_high" >> bisection.txt
        else
          echo "$&code above $&highest_low" >> bisection.txt
        end
        let code = code + 1
        let new_code = 1
      end
    end
  end
end
.endc
