* mc: VC search, two lead-in pulses of 00, then 00 10 11 01, under mismatch
.include fixture.sp
.include vcsearch.sp

* STIMULUS
VCLK clkb 0 PULSE(0 {vdd*(1-tune)} 1n 62.5p 62.5p 1.9375n 4n 6)
VB0 b0s 0 PWL(0 0 10n 0 10.0625n {vdd} 18n {vdd} 18.0625n 0)
VB1 b1s 0 PWL(0 0 14n 0 14.0625n {vdd})
VRST rsts 0 PWL(0 0 0.5n 0 0.5625n {vdd})

.control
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
.endc
.end
