* codesearch: sets the 12-bit tuning code for 4.0 GHz by bisection in CAL, VC following the code as the DAC's would
.control
set target = 4e9
set codelo = 0
set codehi = 4095
set flo = 0
set fhi = 0
set bracket = 0
set step = 0
alterparam cal = 1

* ENDS, THEN TWELVE STEPS
* CAL rises inside the first clock pulse, so the ring runs on from that edge. Each trial starts
* from an operating point at its code, with VC settled, and reads eight periods from 2.5 ns on. A
* carrier too slow for eight periods by 5 ns reads as slow. No carrier at all reads as too fast, so
* that a dead top of the range cannot draw the search into it.
repeat 14
  if $step = 0
    let codetry = 0
  else
    if $step = 1
      let codetry = 4095
    else
      let codetry = floor(($codelo + $codehi) / 2)
    end
  end
  let dctry = floor(codetry / 64)
  let dftry = codetry - 64 * dctry
  set codetry = "$&codetry"
  set dctry = "$&dctry"
  set dftry = "$&dftry"
  alterparam vccode = $codetry
  reset
  tran 5p 5n
  let vi = v(ip) - v(in)
  let tcb = -1
  let tce = -1
  meas tran tcb when vi=0 rise=1 td=2.5n
  meas tran tce when vi=0 rise=9 td=2.5n
  let ftry = 0
  let fast = 1
  if tcb > 0 & tce > tcb
    let ftry = 8 / (tce - tcb)
    if ftry < $target
      let fast = 0
    end
  else
    if tcb > 0
      let fast = 0
    end
  end
  set ftry = "$&ftry"
  if $step = 0
    set flo = $ftry
    if fast = 1
      set bracket = 1
    end
  end
  if $step = 1
    set fhi = $ftry
    if fast = 0
      set bracket = 2
    end
  end
  if $step > 1
    if fast = 1
      set codehi = $codetry
      set fhi = $ftry
    else
      set codelo = $codetry
      set flo = $ftry
    end
  end
  echo "code search step $step at code $codetry (dc $dctry, df $dftry): f $ftry fast $&fast"
  let step = $step + 1
  set step = "$&step"
end

* NEARER END
* The two codes left are neighbours, and both have been read.
let codefound = $codelo
if abs($fhi - $target) < abs($target - $flo)
  let codefound = $codehi
end
if $flo = 0
  set bracket = 3
end
let dcfound = floor(codefound / 64)
let dffound = codefound - 64 * dcfound
set dcfound = "$&dcfound"
set dffound = "$&dffound"
if $bracket = 0
  echo "code = $&codefound"
  echo "dc = $dcfound"
  echo "df = $dffound"
else
  if $bracket = 3
    echo "Error: code search, no carrier read at the slow end of the final bracket, code $codelo"
  else
    echo "Error: code search, 4.0 GHz is not inside f(code 0) to f(code 4095) (bracket $bracket: 1 too fast at code 0, 2 too slow at code 4095)"
  end
end
alterparam cal = 0
alterparam vccode = $&codefound
.endc
