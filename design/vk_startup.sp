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
* The muxes pass the inverted clocks and the line drivers below restore the polarity. While CLK is
* low every mux node sits at VDD, so a select change cannot lift a tail line. The TGs are twice
* the width that speed alone needs, to hold the tail timing against mismatch.
XIPAN ckip_b sel0 clkp_b VSS sg13_lv_nmos w=12u l=0.13u ng=4      ; carries the falling edge that starts the pulse
XIPAP ckip_b sel0b clkp_b VDD sg13_lv_pmos w=24u l=0.13u ng=8    ; carries the turn-off edge
XIPBN ckip_b sel0b clkm_b VSS sg13_lv_nmos w=12u l=0.13u ng=4
XIPBP ckip_b sel0 clkm_b VDD sg13_lv_pmos w=24u l=0.13u ng=8
XINAN ckin_b sel0b clkp_b VSS sg13_lv_nmos w=12u l=0.13u ng=4
XINAP ckin_b sel0 clkp_b VDD sg13_lv_pmos w=24u l=0.13u ng=8
XINBN ckin_b sel0 clkm_b VSS sg13_lv_nmos w=12u l=0.13u ng=4
XINBP ckin_b sel0b clkm_b VDD sg13_lv_pmos w=24u l=0.13u ng=8
XQPAN ckqp_b sel1 clkp_b VSS sg13_lv_nmos w=12u l=0.13u ng=4
XQPAP ckqp_b sel1b clkp_b VDD sg13_lv_pmos w=24u l=0.13u ng=8
XQPBN ckqp_b sel1b clkm_b VSS sg13_lv_nmos w=12u l=0.13u ng=4
XQPBP ckqp_b sel1 clkm_b VDD sg13_lv_pmos w=24u l=0.13u ng=8
XQNAN ckqn_b sel1b clkp_b VSS sg13_lv_nmos w=12u l=0.13u ng=4
XQNAP ckqn_b sel1 clkp_b VDD sg13_lv_pmos w=24u l=0.13u ng=8
XQNBN ckqn_b sel1 clkm_b VSS sg13_lv_nmos w=12u l=0.13u ng=4
XQNBP ckqn_b sel1b clkm_b VDD sg13_lv_pmos w=24u l=0.13u ng=8

* TAIL LINE DRIVERS
* One inverter a line, drawn wide, because the drive of each tail line is what mismatch moves: a
* tapered chain of three inverters spread the phase steps over 3.4 to 16 degrees in 20 samples,
* with these drivers and muxes they gave 1.1 to 8.1 degrees.
XIPP CKIP ckip_b VDD VDD sg13_lv_pmos w=48u l=0.13u ng=12  ; tail gates of 24u
XIPN CKIP ckip_b VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6   ; half width, the fall is less critical
XINP CKIN ckin_b VDD VDD sg13_lv_pmos w=48u l=0.13u ng=12
XINN CKIN ckin_b VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
XQPP CKQP ckqp_b VDD VDD sg13_lv_pmos w=48u l=0.13u ng=12
XQPN CKQP ckqp_b VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
XQNP CKQN ckqn_b VDD VDD sg13_lv_pmos w=48u l=0.13u ng=12
XQNN CKQN ckqn_b VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
.ends vk_startup
