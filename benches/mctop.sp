* mctop: one 8 ns pulse at the top of the tuning range, VC = 1.1 V, VCF at mid-scale, under mismatch
.include fixture.sp

VCLK clkb 0 0
VB0 b0s 0 0
VB1 b1s 0 0
VRST rsts 0 PWL(0 0 0.5n 0 0.5625n {vdd})

.control
alterparam tune = 1
alterparam vcset = 1.1
reset
tran 2p 9.5n 0 5p
let clk = v(clk)
let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
linearize clk ip in qp qn
set wr_singlescale
set wr_vecnames
wrdata mctop.txt clk ip in qp qn
.endc
.end
