* duty loop search on the RTL's schedule: for 8'h55 then 8'hAA, five successive-approximation steps
* from code 0, most significant bit first, then the result c checked twice at c - 1 and once at c + 2
* (31 for c = 30). The detector's null lies between c and c + 1, so c + 2 keeps a code of margin as
* c - 1 does, and two strobes in a row that want the same answer catch a detector that alternates.
* Needs the sources VTRIM0 to VTRIM4, VSTROBE (DCD_CLK), VEQUALISE (DCD_EQ), VEVENP and VEVENN (the
* training byte), the node DCD_OUT, and the vectors trim_level (the supply), cycle (CK312), wait_cycles,
* equalise, strobe_cycles, pattern_delay, check_wait, settle and window (.csparam).
* Every trial starts on a TRIM step, with DCD_EQ high for equalise cycles. DCD_CLK rises wait_cycles
* after the step and stays high strobe_cycles, and TRIM moves one cycle after it falls, where the
* decision is read. The 8'hAA byte reaches the multiplexers pattern_delay cycles after its first TRIM
* step, as the logic's D passes the word capture and the serialiser. With check_wait above zero each
* trial strobes again check_wait cycles after its step and records that settled answer beside the one
* that the search uses.
* A result of 0 or 31 raises failed and is not checked: its three check strobes still come, on the
* fixed schedule, but the trim stays at the result and their answers are not read.
.control
let results = vector(2)
let trials = vector(16)
let readings = vector(16)
let answers = vector(16)
let settled = vector(16)
let code = 16
let check_failed = 0

* schedule
let ramp = 100p
let last_strobe = wait_cycles
if check_wait gt 0
  let last_strobe = check_wait
end
let span = (last_strobe + strobe_cycles + 1) * cycle
let starts = span * vector(17)
let decided = starts[0,15] + (wait_cycles + strobe_cycles + 1) * cycle
let flip_aa = starts[8] + pattern_delay * cycle
let window_aa = starts[16] + settle
let flip_55 = window_aa + window
let window_55 = flip_55 + 2n
let stop = window_55 + window

* DCD_CLK and DCD_EQ
let strobes = 1 + (check_wait gt 0)
let clock_points = vector(4 + 128 * strobes)
let equalise_points = vector(4 + 128)
let clock_points[1] = 0
let clock_points[2] = 1p
let clock_points[3] = 0
let equalise_points[1] = 0
let equalise_points[2] = 1p
let equalise_points[3] = 0
let index = 0
let point = 4
while index lt 16
  let rise = starts[index] + wait_cycles * cycle
  foreach pulse 1 2
    if $pulse le strobes
      let clock_points[point] = rise
      let clock_points[point + 1] = 0
      let clock_points[point + 2] = rise + ramp
      let clock_points[point + 3] = trim_level
      let clock_points[point + 4] = rise + strobe_cycles * cycle
      let clock_points[point + 5] = trim_level
      let clock_points[point + 6] = rise + strobe_cycles * cycle + ramp
      let clock_points[point + 7] = 0
      let point = point + 8
      let rise = starts[index] + check_wait * cycle
    end
  end
  let equalise_points[4 + 8 * index] = starts[index] + 2p
  let equalise_points[5 + 8 * index] = 0
  let equalise_points[6 + 8 * index] = starts[index] + 2p + ramp
  let equalise_points[7 + 8 * index] = trim_level * (equalise gt 0)
  let equalise_points[8 + 8 * index] = starts[index] + equalise * cycle
  let equalise_points[9 + 8 * index] = trim_level * (equalise gt 0)
  let equalise_points[10 + 8 * index] = starts[index] + equalise * cycle + ramp
  let equalise_points[11 + 8 * index] = 0
  let index = index + 1
end
alter @vstrobe[pwl] = clock_points
alter @vequalise[pwl] = equalise_points

* training byte, 8'h55 (even bits high), 8'hAA from the second search to the first window, then 8'h55
let low = trim_level - swing
let even_points = vector(10)
let even_points[0] = 0
let even_points[1] = trim_level
let even_points[2] = flip_aa
let even_points[3] = trim_level
let even_points[4] = flip_aa + edge
let even_points[5] = low
let even_points[6] = flip_55
let even_points[7] = low
let even_points[8] = flip_55 + edge
let even_points[9] = trim_level
let odd_points = even_points
foreach index 1 3 5 7 9
  let odd_points[$index] = trim_level + low - even_points[$index]
end
alter @vevenp[pwl] = even_points
alter @vevenn[pwl] = odd_points

foreach bit 0 1 2 3
  alter vtrim$bit dc = 0
end
alter vtrim4 dc = $&trim_level
let trial = 0
let reading = decided[0]
stop when time = $&reading
tran 2p $&stop 0 10p

foreach pattern 0 1
  let code = 0
  foreach bit 4 3 2 1 0 9 9 8
    * bits 9 and 8 stand for the checks below and above the result
    if $bit lt 5
      let weight = 2^$bit
      let code = code + weight
      let probe = code
    else
      let inside = (code gt 0) * (code lt 31)
      let probe = code + inside * (3 * (9 - $bit) - 1)
      let probe = probe - (probe gt 31)
    end

    * apply the trial code on its TRIM step
    if $pattern = 0 and $bit = 4
      * the first trial of 8'h55 runs from the operating point
    else
      foreach level 0 1 2 3 4
        let set = floor(probe / 2^$level) - 2 * floor(probe / 2^($level + 1))
        let value = trim_level * set
        alter vtrim$level dc = $&value
      end
      let reading = decided[trial]
      stop when time = $&reading
      resume
    end

    * read the decision and the code that the trim inputs really hold
    let applied = 0
    foreach level 0 1 2 3 4
      let applied = applied + 2^$level * (v(trim$level)[length(v(trim$level)) - 1] gt trim_level / 2)
    end
    let trials[trial] = applied
    let last = length(v(dcd_out)) - 1
    let high = v(dcd_out)[last] gt trim_level / 2
    let answers[trial] = high
    let settled[trial] = high
    let readings[trial] = starts[trial + 1]
    if check_wait gt 0
      let reading = starts[trial + 1]
      stop when time = $&reading
      resume
      let last = length(v(dcd_out)) - 1
      let settled[trial] = v(dcd_out)[last] gt trim_level / 2
    end
    let trial = trial + 1
    if $pattern = 0
      let up = 1 - high
    else
      let up = high
    end
    if $bit lt 5
      if up = 0
        let code = code - weight
      end
    else
      * below the result the detector must ask for a higher code, above it for a lower one
      let wrong = inside * (up ne ($bit - 8))
      if wrong = 1
        let check_failed = 1
      end
    end
  end
  let results[$pattern] = code
end

* trained code and the end-of-range flag
let code_55 = results[0]
let code_aa = results[1]
let code = floor((code_55 + code_aa + 1) / 2)
let failed = 0
if code_55 = 0 or code_55 = 31 or code_aa = 0 or code_aa = 31
  let failed = 1
end
foreach level 0 1 2 3 4
  let set = floor(code / 2^$level) - 2 * floor(code / 2^($level + 1))
  let value = trim_level * set
  alter vtrim$level dc = $&value
end
resume
.endc
