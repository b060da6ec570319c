* mc: the corner's VC for 4.0 GHz, two lead-in pulses of 00, then 00 10 11 01, under mismatch
.include fixture.sp

* CORNER
* A sample is not trimmed. VC is the corner's value for 4.0 GHz with nominal devices, as the typ
* bench's own search finds it at that corner, and the corner is told by its supply and temperature.
* The table must follow the design. A supply or temperature outside it runs nothing.
BTEMP tsense 0 V=temper
BVDD vsense 0 V={vdd}
.save v(tsense) v(vsense)

* STIMULUS
VCLK clkb 0 PULSE(0 {vdd*(1-tune)} 1n 62.5p 62.5p 1.9375n 4n 6)
VB0 b0s 0 PWL(0 0 10n 0 10.0625n {vdd} 18n {vdd} 18.0625n 0)
VB1 b1s 0 PWL(0 0 14n 0 14.0625n {vdd})
VRST rsts 0 PWL(0 0 0.5n 0 0.5625n {vdd})

.control
tran 1p 2p
let celsius = v(tsense)[0]
let supply = v(vsense)[0]
let vcpick = 0
if abs(supply - 1.2) < 0.005 & abs(celsius - 27) < 0.5
  let vcpick = 0.6246
end
if abs(supply - 1.08) < 0.005 & abs(celsius - 85) < 0.5
  let vcpick = 0.8108
end
if abs(supply - 1.08) < 0.005 & abs(celsius + 20) < 0.5
  let vcpick = 0.8579
end
if abs(supply - 1.32) < 0.005 & abs(celsius - 85) < 0.5
  let vcpick = 0.4154
end
if abs(supply - 1.32) < 0.005 & abs(celsius + 20) < 0.5
  let vcpick = 0.5263
end
if vcpick = 0
  echo "Error: mc has no VC for a supply of $&supply V at $&celsius C"
else
  set vcpick = "$&vcpick"
  echo "vc_v = $vcpick"
  alterparam vcset = $vcpick
  reset
  tran 2p 25n 0 5p
  let clk = v(clk)
  let b0 = v(b0)
  let b1 = v(b1)
  let ip = v(ip)
  let in = v(in)
  let qp = v(qp)
  let qn = v(qn)
  linearize clk b0 b1 ip in qp qn
  set wr_singlescale
  set wr_vecnames
  wrdata mc.txt clk b0 b1 ip in qp qn
end
.endc
.end
