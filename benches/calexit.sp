* calexit: the tuning code for 4.0 GHz by the bench's own search in CAL, then CAL for two clock pulses and the 17-symbol sequence of typ at that code
.include fixture.sp

* STIMULUS
* As in typ. CAL holds the first two pulses and falls at 7.5 ns with CLK low, so pulse 2, the
* first of the sequence, is the first pulse after calibration.
VCLK clkb 0 PULSE(0 {vdd} 1n 62.5p 62.5p 1.9375n 4n 19)
VB0 b0s 0 PWL(0 0 14n 0 14.0625n {vdd} 18n {vdd} 18.0625n 0 22n 0 22.0625n {vdd} 26n {vdd} 26.0625n 0
+ 34n 0 34.0625n {vdd} 50n {vdd} 50.0625n 0 54n 0 54.0625n {vdd} 62n {vdd} 62.0625n 0)
VB1 b1s 0 PWL(0 0 22n 0 22.0625n {vdd} 26n {vdd} 26.0625n 0 30n 0 30.0625n {vdd} 34n {vdd} 34.0625n 0
+ 42n 0 42.0625n {vdd} 46n {vdd} 46.0625n 0 50n 0 50.0625n {vdd} 70n {vdd} 70.0625n 0)
VRST rsts 0 PWL(0 0 0.5n 0 0.5625n {vdd})

.include codesearch.sp

.control
alterparam cal = 1
alterparam tcal = 7.5n
reset
tran 2p 78n 0 5p
let clk = v(clk)
let b0 = v(b0)
let b1 = v(b1)
let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
let cal = v(cal)
let vci = v(vc)
linearize clk b0 b1 ip in qp qn cal vci
set wr_singlescale
set wr_vecnames
wrdata calexit.txt clk b0 b1 ip in qp qn cal vci
.endc
.end
