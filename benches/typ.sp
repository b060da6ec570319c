* typ: VC search, two lead-in pulses of 00, the 17-symbol de Bruijn QPSK sequence, then 8 ns pulses for the continuous carrier and the tuning slope
.include fixture.sp
.include vcsearch.sp

* STIMULUS
* pulse k (from 0) rises at 1 + 4k ns; its symbol is presented at 4k - 2 ns, mid-high of the pulse
* before, and captured when that pulse falls
* sequence from pulse 2: 00 00 10 00 11 00 01 10 10 11 10 01 11 11 01 01 00
VCLK clkb 0 PULSE(0 {vdd*(1-tune)} 1n 62.5p 62.5p 1.9375n 4n 19)
VB0 b0s 0 PWL(0 0 14n 0 14.0625n {vdd} 18n {vdd} 18.0625n 0 22n 0 22.0625n {vdd} 26n {vdd} 26.0625n 0
+ 34n 0 34.0625n {vdd} 50n {vdd} 50.0625n 0 54n 0 54.0625n {vdd} 62n {vdd} 62.0625n 0)
VB1 b1s 0 PWL(0 0 22n 0 22.0625n {vdd} 26n {vdd} 26.0625n 0 30n 0 30.0625n {vdd} 34n {vdd} 34.0625n 0
+ 42n 0 42.0625n {vdd} 46n {vdd} 46.0625n 0 50n 0 50.0625n {vdd} 70n {vdd} 70.0625n 0)
VRST rsts 0 PWL(0 0 0.5n 0 0.5625n {vdd})

.control
reset
tran 2p 78n 0 5p
let clk = v(clk)
let b0 = v(b0)
let b1 = v(b1)
let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
let idd = -i(vddm)
let idd_stage = i(xdut:vdd)
let idd_latch = i(xdut:vddl)
let idd_bias = i(xdut:vddb)
let idd_start = i(xdut:vdds)
let idd_buf = i(xdut:vddo)
let vbi = v(xdut.xcore.vbi)
let vb = v(xdut.xcore.vb)
let vci = v(vc)
let vcfi = v(vcf)
linearize clk b0 b1 ip in qp qn idd idd_stage idd_latch idd_bias idd_start idd_buf vbi vb vci vcfi
set wr_singlescale
set wr_vecnames
wrdata typ.txt clk b0 b1 ip in qp qn idd idd_stage idd_latch idd_bias idd_start idd_buf vbi vb vci vcfi

* CONTINUOUS CARRIER
* One 8 ns pulse at the same VC, whose late part the pulses are held against. VC is fed through
* 100 ohm here, because the edge's kicks on the 10 kohm source would still be moving the carrier
* at the end of the pulse.
destroy all
alterparam tune = 1
alterparam rvc = 100
reset
tran 2p 9.5n 0 5p
let clk = v(clk)
let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
linearize clk ip in qp qn
wrdata typ_cw.txt clk ip in qp qn

* SLOPE AT 4.0 GHZ
* The two pulses sit 5 mV either side of the VC that the search found. At typical they differ by
* about 150 MHz, against the 0.1 MHz or so to which a frequency reading repeats, and over 60 mV
* around that VC the slope moves by under 1%. The measure code takes VC inside the macro over the
* frequency window, because each edge kicks it up by a few mV through the bench's 10 kohm.
alterparam rvc = 10k
set offset = -0.005
foreach side below above
  destroy all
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
  wrdata typ_{$side}.txt clk ip in qp qn vci
  set offset = 0.005
end
.endc
.end
