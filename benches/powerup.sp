* powerup: supply ramp with the clock running, CLK held low for 30 ns, then one more pulse
.include fixture.sp
.include vcsearch.sp

* STIMULUS
* the supply ramps over the first 6 ns, through the pulses at 1 and 5 ns; the first pulse
* after the ramp rises at 9 ns, and the last at 45 ns after 30 ns of CLK low
VCLK clkb clkc PULSE(0 {vdd*(1-tune)} 1n 62.5p 62.5p 1.9375n 4n 4)
VCLKL clkc 0 PULSE(0 {vdd*(1-tune)} 45n 62.5p 62.5p 1.9375n 100n 1)
VB0 b0s 0 0
VB1 b1s 0 0
VRST rsts 0 PWL(0 0 6n 0 6.0625n {vdd})

.control
alterparam rampfrom = 0
alterparam tramp = 6n
reset
tran 2p 49n 0 5p
let clk = v(clk)
let b0 = v(b0)
let b1 = v(b1)
let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
let idd = -i(vddm)
linearize clk b0 b1 ip in qp qn idd
set wr_singlescale
set wr_vecnames
wrdata powerup.txt clk b0 b1 ip in qp qn idd
.endc
.end
