* fixture: the macro with its bench sources and loads
.include ../design/velkick.sp
.param vcset=0.6 vcf=0.6 vdt=1.03 tune=0 rampfrom=1 tramp=10n rvc=10k
.option method=gear reltol=1e-4

* SUPPLIES
* the load inverters sit on their own supply, so VDDM carries the macro's current alone
VDDM vddm 0 PWL(0 {vdd*rampfrom} {tramp} {vdd})
VDDL vddl 0 {vdd}

* CLOCK
* a single 8 ns pulse for the VC search and the tuning figures, in series with the bench's own
* clock on clkb, each silenced by tune
VCLKT clks clkb PULSE(0 {vdd*tune} 1n 62.5p 62.5p 7.9375n 100n)
RCLK clks clk 100

* DATA AND CONTROL
RB0 b0s b0 100
RB1 b1s b1 100
RRST rsts rstn 100
VVC vcs 0 {vcset}
RVC vcs vc {rvc}
VVCF vcfs 0 {vcf}
RVCF vcfs vcf 10k
VVDT vdts 0 {vdt}
RVDT vdts vdt 10k

* The macro's body, each supply strap on the bench supply through its own current probe
XDUT vddm vddm vddm vddm vddm 0 clk b0 b1 rstn vc vcf vdt ip in qp qn velkick_domains
.probe i(xdut, 1) i(xdut, 2) i(xdut, 3) i(xdut, 4) i(xdut, 5)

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

.save v(clk) v(b0) v(b1) v(ip) v(in) v(qp) v(qn) i(vddm) v(vc) v(vcf) v(xdut.xcore.vbi) v(xdut.xcore.vb)
