* duty loop search: for 8'h55 then 8'hAA, five successive-approximation steps from code 0, most
* significant bit first. Needs the sources VTRIM0 to VTRIM4, the node DCD_OUT and the vectors
* trim_level (the supply), wait4 to wait0, read and stop (.csparam). The trial of bit b is strobed
* wait<b> after the previous reading, or after time 0 for the first one, and read at read after it.
.control
let results = vector(2)
let trials = vector(10)
let strobes = vector(10)
let trial = 0
let reading = wait4 + read
let code = 16
foreach bit 0 1 2 3
  alter vtrim$bit dc = 0
end
alter vtrim4 dc = $&trim_level
stop when time = $&reading
tran 2p $&stop 0 10p

foreach pattern 0 1
  let code = 0
  foreach bit 4 3 2 1 0
    let weight = 2^$bit
    let code = code + weight

    * apply the trial code
    foreach level 0 1 2 3 4
      let set = floor(code / 2^$level) - 2 * floor(code / 2^($level + 1))
      let value = trim_level * set
      alter vtrim$level dc = $&value
    end
    if $pattern = 0 and $bit = 4
      * the first trial of 8'h55 runs from the operating point
    else
      let reading = reading + wait$bit + read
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
    let trial = trial + 1
    let last = length(v(dcd_out)) - 1
    let high = v(dcd_out)[last] gt trim_level / 2
    if $pattern = 0
      let up = 1 - high
    else
      let up = high
    end
    if up = 0
      let code = code - weight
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
