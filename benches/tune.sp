* tune: carrier frequency at VC = 0.1 to 1.1 V in steps of 0.2 V with VCF at mid-scale, one 8 ns pulse each
.include fixture.sp

VCLK clkb 0 0
VB0 b0s 0 0
VB1 b1s 0 0
VRST rsts 0 PWL(0 0 0.5n 0 0.5625n {vdd})

.control
set wr_singlescale
set wr_vecnames
alterparam tune = 1
foreach point 010 030 050 070 090 110
  let vc = $point / 100
  set vc = "$&vc"
  alterparam vcset = $vc
  reset
  tran 2p 9.5n 0 5p
  let clk = v(clk)
  let ip = v(ip)
  let in = v(in)
  let qp = v(qp)
  let qn = v(qn)
  linearize clk ip in qp qn
  wrdata tune_{$point}.txt clk ip in qp qn
  destroy all
end
.endc
.end
