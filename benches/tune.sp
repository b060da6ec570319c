* tune: carrier frequency at VC = 0.1 to 1.1 V in steps of 0.2 V with VCF at mid-scale, and the slope at the VC for 4.0 GHz, one 8 ns pulse each
.include fixture.sp
.include vcsearch.sp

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

* SLOPE AT 4.0 GHZ
* The two pulses sit 5 mV either side of the VC that the search found. At typical they differ by
* about 150 MHz, against the 0.1 MHz or so to which a frequency reading repeats, and over 60 mV
* around that VC the slope moves by under 1%. The measure code takes VC inside the macro over the
* frequency window, because each edge kicks it up by about 5 mV through the bench's 10 kohm.
set offset = -0.005
foreach side below above
  let vcslope = $vcfound + ($offset)
  set vcslope = "$&vcslope"
  alterparam vcset = $vcslope
  reset
  tran 2p 9.5n 0 5p
  let clk = v(clk)
  let ip = v(ip)
  let in = v(in)
  let qp = v(qp)
  let qn = v(qn)
  let vci = v(vc)
  linearize clk ip in qp qn vci
  wrdata tune_{$side}.txt clk ip in qp qn vci
  destroy all
  set offset = 0.005
end
.endc
.end
