* Threshold bisection
* One transient, one conversion for each step. The run stops in the track phase of each
* conversion, reads the decision just made, and moves the input and the code for the next.
* A deck either searches first_code to last_code about their programmed thresholds, or sets
* listed_search and gives the vectors search_codes and search_centres, and each code is then
* searched once in a window about its own centre (volts from VCM).
* A window whose decisions all fell on one side has not bracketed its threshold. In a search
* of first_code to last_code the window then moves by its own width toward that side and the
* search starts again, at most three times.
* With follow_window above zero, each code after the first is searched first in a window of
* follow_window and follow_steps whose low edge lies 25 mV less half that width above the low
* end of the previous bracket, which centres it within half a grid step of 25 mV above the
* previous threshold. A following window that does not bracket its threshold is dropped with
* its decisions, and the code is searched about its programmed threshold as without
* following, so following can never lose a threshold.
* A code still not bracketed is written as "code below|above volts", with the last input
* tried.
.control
set num_threads=1
shell rm -f bisection.txt

* codes, the middles of their first windows, and the shifts allowed
* Every list carries one spare entry at its end, because ngspice cannot index a vector of
* length one, and a search of one code would stop.
if $?listed_search
  let shifts_allowed = 0
  let follow_window = 0
  let count = length(search_codes) - 1
else
  let count = last_code - first_code + 1
  let search_codes = first_code + vector(count + 1)
  let search_centres = 0.025*(search_codes - 16)
  let shifts_allowed = 3
end

* stop time for the longest search, every code shifted to its limit, with a warm-up for
* each listed code
let total = count*steps*(shifts_allowed + 1) + count
if follow_window > 0
  let total = total + (count - 1)*follow_steps
end
let tstop = 5e-9 + (total + 2)*5e-9

let index = 0
let new_code = 1
let conversion = 0
let started = 0
let warm = 0
let follow_ready = 0
let previous_low = 0

while index < count
  * start a code in its following window or its first window
  if new_code = 1
    let code = search_codes[index]
    let centre = search_centres[index]
    if follow_ready = 1
      let width = follow_window
      let width_steps = follow_steps
      let base = previous_low + 0.025 - follow_window/2
      let following = 1
    else
      let width = window
      let width_steps = steps
      let base = centre - window/2
      let following = 0
    end
    let lo = base
    let hi = base + width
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

    * Warm up at a listed code's first input, which lies within millivolts of its threshold,
    * because the track settling of the previous input would otherwise turn that decision
    if $?listed_search
      if index > 0
        let warm = 1
      end
    end
  end

  * set the input to the middle of the bracket, then run to the next track phase
  * The first conversion is a warm-up at the same input, so every judged one follows another.
  let mid = (lo+hi)/2
  let input = vcm_level + mid
  alter vsrc dc = $&input
  let conversion = conversion + 1 + warm
  let warm = 0
  let tbreak = 5e-9 + conversion*5e-9 + 3e-9
  if started = 0
    let started = 1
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

  * close the code, fall back from a following window, or shift the window
  if step = width_steps
    if found_low = 1 and found_high = 1
      echo "$&code $&highest_low $&lowest_high" >> bisection.txt
      let previous_low = highest_low
      if follow_window > 0
        let follow_ready = 1
      end
      let index = index + 1
      let new_code = 1
    else
      if following = 1
        let width = window
        let width_steps = steps
        let base = centre - window/2
        let lo = base
        let hi = base + width
        let step = 0
        let found_low = 0
        let found_high = 0
        let following = 0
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
          let follow_ready = 0
          let index = index + 1
          let new_code = 1
        end
      end
    end
  end
end
.endc
