.subckt vk_startup VDD VSS CLK VDT b0 b0b b1 b1b CLKS CLKSB CLKOFF CKIP CKIN CKQP CKQN

* SHARPENING INVERTERS
XSBN CLKSB CLK VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8   ; CLKSB must fall early: the bias starts from it, ahead of the tails
XSBP CLKSB CLK VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8   ; turns the buffers and the bias supply switch off
XSN CLKS CLKSB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8   ; turn-off edge; 10u left off_ns at 0.58 ns at the slow corners
XSP CLKS CLKSB VDD VDD sg13_lv_pmos w=36u l=0.13u ng=10  ; CLKS must rise ahead of the first tail line

* SKEW PAIR
* Both halves are driven straight from the pin and have the same stack. The fixed foot is held
* on by VDD, the other is starved by VDT. VDT sits near the top of the range (1.03 V) so that
* the starved foot stays close to triode and its delay tracks the fixed half over the corners.
XFP clkp_b CLK VDD VDD sg13_lv_pmos w=20u l=0.13u ng=6    ; pulls the mux inputs up on the falling edge
XFN clkp_b CLK footp VSS sg13_lv_nmos w=16u l=0.13u ng=4  ; drives two TGs and two line buffers
XFS footp VDD VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8     ; twice the input width, little stack penalty
XMP clkm_b CLK VDD VDD sg13_lv_pmos w=20u l=0.13u ng=6    ; same as XFP
XMN clkm_b CLK footm VSS sg13_lv_nmos w=16u l=0.13u ng=4  ; same as XFN
XMS footm VDT VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4     ; sets 24 to 35 ps of skew at VDT = 1.03 V

* VDT DECOUPLING
XCDT VDT VSS cap_cmim w=20u l=20u                         ; about 0.6 pF, holds the edge kicks on VDT to a few mV

* CLKOFF
* NAND of the inverted clocks, equal to NOR(CLK+, CLK-).
XOAN nand_mid clkp_b VSS VSS sg13_lv_nmos w=1u l=0.13u    ; light load on the skew pair
XOBN clkoff_b clkm_b nand_mid VSS sg13_lv_nmos w=1u l=0.13u
XOAP clkoff_b clkp_b VDD VDD sg13_lv_pmos w=1u l=0.13u
XOBP clkoff_b clkm_b VDD VDD sg13_lv_pmos w=1u l=0.13u
XOIN CLKOFF clkoff_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; drives two flip-flop clock pins
XOIP CLKOFF clkoff_b VDD VDD sg13_lv_pmos w=1u l=0.13u

* SELECT DRIVERS
* The TG channels kick their gate lines by about 0.4 V at each clock edge when the gates hang
* on the register outputs alone. Local drivers with MIM decoupling hold them within 0.1 V.
XS0N sel0b b0 VSS VSS sg13_lv_nmos w=3u l=0.13u           ; settles 0.1 pF in well under 1 ns at slow
XS0P sel0b b0 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XR0N sel0 b0b VSS VSS sg13_lv_nmos w=3u l=0.13u
XR0P sel0 b0b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XS1N sel1b b1 VSS VSS sg13_lv_nmos w=3u l=0.13u
XS1P sel1b b1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XR1N sel1 b1b VSS VSS sg13_lv_nmos w=3u l=0.13u
XR1P sel1 b1b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XC0A sel0 VSS cap_cmim w=8u l=8u                          ; about 0.1 pF, five times the TG gate load
XC0B sel0b VSS cap_cmim w=8u l=8u
XC1A sel1 VSS cap_cmim w=8u l=8u
XC1B sel1b VSS cap_cmim w=8u l=8u

* MULTIPLEXERS
* The muxes pass the inverted clocks and the line drivers below restore the polarity. While CLK is low every mux node sits at VDD, so a select change cannot lift a
* tail line.
XIPAN ckip_b sel0 clkp_b VSS sg13_lv_nmos w=3u l=0.13u    ; carries the falling edge that starts the pulse
XIPAP ckip_b sel0b clkp_b VDD sg13_lv_pmos w=6u l=0.13u ng=2  ; carries the turn-off edge
XIPBN ckip_b sel0b clkm_b VSS sg13_lv_nmos w=3u l=0.13u
XIPBP ckip_b sel0 clkm_b VDD sg13_lv_pmos w=6u l=0.13u ng=2
XINAN ckin_b sel0b clkp_b VSS sg13_lv_nmos w=3u l=0.13u
XINAP ckin_b sel0 clkp_b VDD sg13_lv_pmos w=6u l=0.13u ng=2
XINBN ckin_b sel0 clkm_b VSS sg13_lv_nmos w=3u l=0.13u
XINBP ckin_b sel0b clkm_b VDD sg13_lv_pmos w=6u l=0.13u ng=2
XQPAN ckqp_b sel1 clkp_b VSS sg13_lv_nmos w=3u l=0.13u
XQPAP ckqp_b sel1b clkp_b VDD sg13_lv_pmos w=6u l=0.13u ng=2
XQPBN ckqp_b sel1b clkm_b VSS sg13_lv_nmos w=3u l=0.13u
XQPBP ckqp_b sel1 clkm_b VDD sg13_lv_pmos w=6u l=0.13u ng=2
XQNAN ckqn_b sel1b clkp_b VSS sg13_lv_nmos w=3u l=0.13u
XQNAP ckqn_b sel1 clkp_b VDD sg13_lv_pmos w=6u l=0.13u ng=2
XQNBN ckqn_b sel1 clkm_b VSS sg13_lv_nmos w=3u l=0.13u
XQNBP ckqn_b sel1b clkm_b VDD sg13_lv_pmos w=6u l=0.13u ng=2

* TAIL LINE DRIVERS
* Three inverters, tapered by about 2.5, drive the 24u tail gates. The two extra stages also hold
* the tails back by about 50 ps at typical, so the bias nodes are further up when the latches fire.
* With one driver the first half period at VC = 1.1 V was slow and reached the outputs at twice the
* carrier's amplitude.
XIPP1 ip_a ckip_b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XIPP2 ip_c ip_a VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4
XIPP3 CKIP ip_c VDD VDD sg13_lv_pmos w=36u l=0.13u ng=9
XIPN1 ip_a ckip_b VSS VSS sg13_lv_nmos w=3u l=0.13u
XIPN2 ip_c ip_a VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2
XIPN3 CKIP ip_c VSS VSS sg13_lv_nmos w=18u l=0.13u ng=5
XINP1 in_a ckin_b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XINP2 in_c in_a VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4
XINP3 CKIN in_c VDD VDD sg13_lv_pmos w=36u l=0.13u ng=9
XINN1 in_a ckin_b VSS VSS sg13_lv_nmos w=3u l=0.13u
XINN2 in_c in_a VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2
XINN3 CKIN in_c VSS VSS sg13_lv_nmos w=18u l=0.13u ng=5
XQPP1 qp_a ckqp_b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XQPP2 qp_c qp_a VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4
XQPP3 CKQP qp_c VDD VDD sg13_lv_pmos w=36u l=0.13u ng=9
XQPN1 qp_a ckqp_b VSS VSS sg13_lv_nmos w=3u l=0.13u
XQPN2 qp_c qp_a VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2
XQPN3 CKQP qp_c VSS VSS sg13_lv_nmos w=18u l=0.13u ng=5
XQNP1 qn_a ckqn_b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XQNP2 qn_c qn_a VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4
XQNP3 CKQN qn_c VDD VDD sg13_lv_pmos w=36u l=0.13u ng=9
XQNN1 qn_a ckqn_b VSS VSS sg13_lv_nmos w=3u l=0.13u
XQNN2 qn_c qn_a VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2
XQNN3 CKQN qn_c VSS VSS sg13_lv_nmos w=18u l=0.13u ng=5

.ends vk_startup
