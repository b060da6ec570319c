* vcsearch: sets vcset for 4.0 GHz by bisection on 8 ns pulses and a last secant step
.control
set target = 4e9
set vclo = 0.1
set vchi = 1.1
set flo = 0
set fhi = 0
set lotried = 0
set hitried = 0
set step = 0
alterparam tune = 1

* EIGHT STEPS
* f comes from eight periods after the first rising zero crossing past t0 + 1.0 ns. Each step
* holds CLK high for 8 ns but stops at 4.4 ns: a carrier above 4.0 GHz has its ninth crossing by
* 4.28 ns, so a pulse without one by then is too slow, whatever it does later. Any carrier above
* 3.8 GHz is read in full, which covers both ends of the final bracket.
* The ends of the range, 0.1 and 1.1 V, are not run. An end of the final bracket that no step
* has tried is one of them, and then 4.0 GHz lies outside f(0.1 V) to f(1.1 V).
repeat 8
  let vctry = ($vclo + $vchi) / 2
  set vctry = "$&vctry"
  alterparam vcset = $vctry
  reset
  tran 5p 4.4n
  let vi = v(ip) - v(in)
  let tcb = -1
  let tce = -1
  meas tran tcb when vi=0 rise=1 td=2.03n
  meas tran tce when vi=0 rise=9 td=2.03n
  let ftry = 0
  if tcb > 0 & tce > tcb
    let ftry = 8 / (tce - tcb)
  end
  let fast = 0
  if ftry > $target
    let fast = 1
  end
  set ftry = "$&ftry"
  if fast = 1
    set vchi = $vctry
    set fhi = $ftry
    set hitried = 1
  else
    set vclo = $vctry
    set flo = $ftry
    set lotried = 1
  end
  echo "search step $step at vc $vctry: tcb $&tcb tce $&tce f $ftry fast $&fast"
  let step = $step + 1
  set step = "$&step"
end

* SECANT STEP
* The final bracket is 3.9 mV wide, so a straight line between its ends misses the curve by
* far less than the frequency reading resolves.
set bracket = 0
if $lotried = 0
  set bracket = 1
end
if $hitried = 0
  set bracket = 2
end
let vcfound = ($vclo + $vchi) / 2
if $bracket = 0
  if $flo > 0
    let vcfound = $vclo + ($target - $flo) * ($vchi - $vclo) / ($fhi - $flo)
  else
    set bracket = 3
  end
end
set vcfound = "$&vcfound"
if $bracket = 0
  echo "vc_v = $vcfound"
else
  if $bracket = 3
    echo "Error: VC search, no carrier read at the slow end of the final bracket, VC = $vclo V"
  else
    echo "Error: VC search, 4.0 GHz is not inside f(0.1 V) to f(1.1 V) (bracket $bracket: 1 every step too fast, 2 every step too slow)"
  end
end
alterparam tune = 0
alterparam vcset = $vcfound
.endc
