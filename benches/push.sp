* push: carrier change of one 8 ns pulse at the VC for 4.0 GHz when the supply steps 100 mV towards mid-range
.include fixture.sp
.include vcsearch.sp
.save v(vddm)

VCLK clkb 0 0
VB0 b0s 0 0
VB1 b1s 0 0
VRST rsts 0 PWL(0 0 0.5n 0 0.5625n {vdd})

.control
set wr_singlescale
set wr_vecnames
alterparam tune = 1

* CORNER SUPPLY
reset
tran 2p 9.5n 0 5p
let clk = v(clk)
let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
let vdd = v(vddm)
linearize clk ip in qp qn vdd
wrdata push.txt clk ip in qp qn vdd

* STEPPED SUPPLY
* vdd feeds the macro, the load inverters, the clock and the reset alike, so all of them step.
* 1.2 V itself steps up.
let supply = vdd[0] + 0.1
if vdd[0] > 1.2001
  let supply = vdd[0] - 0.1
end
set supply = "$&supply"
echo "stepped supply $supply V"
destroy all
alterparam vdd = $supply
reset
tran 2p 9.5n 0 5p
let clk = v(clk)
let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
let vdd = v(vddm)
linearize clk ip in qp qn vdd
wrdata push_step.txt clk ip in qp qn vdd
.endc
.end
