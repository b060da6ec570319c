* vk_core_ring: ring frequency of the drawn core at VC = 1.1 V, VCF = 0.6 V, one 8 ns CLK pulse
.include ../design/vk_startup.sp
.include ../design/vk_symreg.sp
.include ../design/vk_buf.sp
.include ../design/vk_bufin.sp
.include ../design/vk_bufout.sp
.param vcset=1.1 vcf=0.6 vdt=1.03
.option method=gear reltol=1e-4

* MACRO
* velkick's own netlist with the extracted vk_core; its neighbours and top-level wires stay schematic
XSTART vdd 0 clk vdt bit0 bit0b bit1 bit1b clks clksb clkoff ckip ckin ckqp ckqn vk_startup
XREG vdd 0 clkoff b0 b1 rstn bit0 bit0b bit1 bit1b vk_symreg
XCORE vdd 0 vc vcf clks clksb ckip ckin ckqp ckqn ip_r in_r qp_r qn_r vk_core
XBIP vdd 0 clks clksb ip_r ip vk_buf
XBIN vdd 0 clks clksb in_r in vk_buf
XBQP vdd 0 clks clksb qp_r qp vk_buf
XBQN vdd 0 clks clksb qn_r qn vk_buf
XWBIP ip_r 0 cparasitic c=4f
XWBIN in_r 0 cparasitic c=4f
XWBQP qp_r 0 cparasitic c=4f
XWBQN qn_r 0 cparasitic c=4f
XWOIP ip 0 cparasitic c=5f
XWOIN in 0 cparasitic c=5f
XWOQP qp 0 cparasitic c=5f
XWOQN qn 0 cparasitic c=5f
XCDEC1 vdd 0 cap_cmim w=30u l=30u
XCDEC2 vdd 0 cap_cmim w=30u l=30u
XCDEC3 vdd 0 cap_cmim w=30u l=30u
XCDEC4 vdd 0 cap_cmim w=30u l=30u

* SOURCES
* as in benches/fixture.sp, with the supply already up and symbol 00
VDDM vdd 0 {vdd}
VDDL vddl 0 {vdd}
VCLK clks_pin 0 PULSE(0 {vdd} 1n 62.5p 62.5p 7.9375n 100n)
RCLK clks_pin clk 100
RB0 0 b0 100
RB1 0 b1 100
VRST rsts 0 PWL(0 0 0.5n 0 0.5625n {vdd})
RRST rsts rstn 100
VVC vcs 0 {vcset}
RVC vcs vc 10k
VVCF vcfs 0 {vcf}
RVCF vcfs vcf 10k
VVDT vdts 0 {vdt}
RVDT vdts vdt 10k

* LOADS
XLNIP lip ip 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
XLPIP lip ip vddl vddl sg13_lv_pmos w=16u l=0.13u ng=8
CLIP ip 0 30f
XLNIN lin in 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
XLPIN lin in vddl vddl sg13_lv_pmos w=16u l=0.13u ng=8
CLIN in 0 30f
XLNQP lqp qp 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
XLPQP lqp qp vddl vddl sg13_lv_pmos w=16u l=0.13u ng=8
CLQP qp 0 30f
XLNQN lqn qn 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
XLPQN lqn qn vddl vddl sg13_lv_pmos w=16u l=0.13u ng=8
CLQN qn 0 30f

.save v(clk) v(ip) v(in) v(qp) v(qn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 9.5n 0 5p
let clk = v(clk)
let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
linearize clk ip in qp qn
wrdata ring.txt clk ip in qp qn
.endc
.end
