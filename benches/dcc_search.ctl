* duty loop search: for 8'h55 then 8'hAA, five successive-approximation steps from code 0, most
* significant bit first, then the result c checked twice at c - 1 and once at c + 2 (31 for c = 30).
* The detector's null lies between c and c + 1, so c + 2 keeps a code of margin as c - 1 does, and
* two strobes in a row that want the same answer catch a detector that alternates. Needs the sources
* VTRIM0 to VTRIM4, the node DCD_OUT and the vectors trim_level (the supply), wait4 to wait0, read
* and stop (.csparam). The trial of bit b is strobed wait<b> after the previous reading, or after
* time 0 for the first one, the checks at c - 1 wait1 and the check at c + 2 wait2 after the
* previous reading, and each is read at read after its strobe.
* A result of 0 or 31 raises failed and is not checked: its three check strobes still come, on the
* fixed strobe schedule, but the trim stays at the result and their answers are not read.
.control
let results = vector(2)
let trials = vector(16)
let strobes = vector(16)
let answers = vector(16)
let trial = 0
let reading = wait4 + read
let code = 16
let check_failed = 0
foreach bit 0 1 2 3
  alter vtrim$bit dc = 0
end
alter vtrim4 dc = $&trim_level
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
      let gap = wait$bit
    else
      let inside = (code gt 0) * (code lt 31)
      let probe = code + inside * (3 * (9 - $bit) - 1)
      let probe = probe - (probe gt 31)
      let gap = wait1 + ($bit = 8) * (wait2 - wait1)
    end

    * apply the trial code
    foreach level 0 1 2 3 4
      let set = floor(probe / 2^$level) - 2 * floor(probe / 2^($level + 1))
      let value = trim_level * set
      alter vtrim$level dc = $&value
    end
    if $pattern = 0 and $bit = 4
      * the first trial of 8'h55 runs from the operating point
    else
      let reading = reading + gap + read
      stop when time = $&reading
      resume
    end

    * read the decision and the code that the trim inputs really hold
    let applied = 0
    foreach level 0 1 2 3 4
      let applied = applied + 2^$level * (v(trim$level)[length(v(trim$level)) - 1] gt trim_level / 2)
    end
    let trials[trial] = applied
    let strobes[trial] = reading - read
    let last = length(v(dcd_out)) - 1
    let high = v(dcd_out)[last] gt trim_level / 2
    let answers[trial] = high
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
