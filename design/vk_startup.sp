.subckt vk_startup VDD VSS CLK VDT b0 b0b b1 b1b CLKS CLKSB CLKOFF CKIP CKIN CKQP CKQN

* SHARPENING INVERTERS
* CLKSB starts the bias: it turns the bias supply switch on and releases VB and VBI. CLKS then
* releases the ring reset and the tail holds, and kicks VB up. CLKS rises with the early tail lines,
* level with them at slow_cold and 8 ps after them at fast_hot. At slow_cold, where the stage
* starve devices run nearest their threshold, an earlier bias narrows the spread of the steps under
* mismatch, but at typ and the fast corners it lifts the steps and spreads them more: XSBN at 40u
* narrowed the spread of the steps 10 and 01 at slow_cold from 2.7 to 1.9 deg (standard deviation
* over 20 samples), and one of 20 samples at typ then read 9.0 deg. 48u put one of 20 samples at
* fast_hot over 8 deg.
XSBN CLKSB CLK VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8   ; CLKSB must fall early: the bias starts from it, ahead of the tails
XSBP CLKSB CLK VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8   ; turns the buffers and the bias supply switch off
XSN CLKS CLKSB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8   ; turn-off edge; 10u left off_ns at 0.58 ns at the slow corners
XSP CLKS CLKSB VDD VDD sg13_lv_pmos w=54u l=0.13u ng=15  ; CLKS must rise with the early tail lines, see above

* SKEW PAIR
* Both halves are driven straight from the pin and have the same stack. The fixed foot is held
* on by VDD, the other is starved by VDT. VDT sits near the top of the range (1.03 V) so that
* the starved foot stays close to triode and its delay tracks the fixed half over the corners.
XFP clkp_b CLK VDD VDD sg13_lv_pmos w=20u l=0.13u ng=6    ; turn-off edge into the phase chain
XFN clkp_b CLK footp VSS sg13_lv_nmos w=16u l=0.13u ng=4  ; drives the first inverter of its phase chain
XFS footp VDD VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8     ; twice the input width, little stack penalty
XMP clkm_b CLK VDD VDD sg13_lv_pmos w=20u l=0.13u ng=6    ; same as XFP
XMN clkm_b CLK footm VSS sg13_lv_nmos w=16u l=0.13u ng=4  ; same as XFN
XMS footm VDT VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4     ; sets the skew of the tail lines at VDT = 1.03 V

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

* CLOCK PHASE DRIVERS
* One chain a clock phase, shared by the two latches, so that the early lines of I and Q take
* their edge from one device and only the transmission gates below lie apart in each line's path.
* The chain is three inverters so that the tails fire after VB and VBI have risen: with one, the
* first carrier period at VC = 1.1 V runs to more than twice the settled envelope at typ and the
* slow corners. Its first inverter loads each skew half with the 54u that keeps the tail lines 23
* to 32 ps apart.
XDP1 clkp_c clkp_b VDD VDD sg13_lv_pmos w=36u l=0.13u ng=12
XDN1 clkp_c clkp_b VSS VSS sg13_lv_nmos w=18u l=0.13u ng=6
XDP2 clkp_d clkp_c VDD VDD sg13_lv_pmos w=72u l=0.13u ng=24  ; tapered by two
XDN2 clkp_d clkp_c VSS VSS sg13_lv_nmos w=36u l=0.13u ng=12
XCPP CLKP clkp_d VDD VDD sg13_lv_pmos w=96u l=0.13u ng=24    ; 48u for each tail gate it drives
XCPN CLKP clkp_d VSS VSS sg13_lv_nmos w=48u l=0.13u ng=12    ; and the drains of four TGs
XEP1 clkm_c clkm_b VDD VDD sg13_lv_pmos w=36u l=0.13u ng=12  ; the same for CLK-
XEN1 clkm_c clkm_b VSS VSS sg13_lv_nmos w=18u l=0.13u ng=6
XEP2 clkm_d clkm_c VDD VDD sg13_lv_pmos w=72u l=0.13u ng=24
XEN2 clkm_d clkm_c VSS VSS sg13_lv_nmos w=36u l=0.13u ng=12
XCMP CLKM clkm_d VDD VDD sg13_lv_pmos w=96u l=0.13u ng=24
XCMN CLKM clkm_d VSS VSS sg13_lv_nmos w=48u l=0.13u ng=12

* MULTIPLEXERS
* Each tail line always carries CLK+ or CLK-. While CLK is low both phases sit at VSS, so a select
* change cannot lift a tail line. With 30 to 40 fF of tail gate behind it, a TG's on-resistance
* adds a few picoseconds, so its mismatch moves its line by a small part of that.
XIPAN CKIP sel0 CLKP VSS sg13_lv_nmos w=12u l=0.13u ng=4      ; carries the turn-off edge
XIPAP CKIP sel0b CLKP VDD sg13_lv_pmos w=24u l=0.13u ng=8    ; carries the rising edge that starts the pulse
XIPBN CKIP sel0b CLKM VSS sg13_lv_nmos w=12u l=0.13u ng=4
XIPBP CKIP sel0 CLKM VDD sg13_lv_pmos w=24u l=0.13u ng=8
XINAN CKIN sel0b CLKP VSS sg13_lv_nmos w=12u l=0.13u ng=4
XINAP CKIN sel0 CLKP VDD sg13_lv_pmos w=24u l=0.13u ng=8
XINBN CKIN sel0 CLKM VSS sg13_lv_nmos w=12u l=0.13u ng=4
XINBP CKIN sel0b CLKM VDD sg13_lv_pmos w=24u l=0.13u ng=8
XQPAN CKQP sel1 CLKP VSS sg13_lv_nmos w=12u l=0.13u ng=4
XQPAP CKQP sel1b CLKP VDD sg13_lv_pmos w=24u l=0.13u ng=8
XQPBN CKQP sel1b CLKM VSS sg13_lv_nmos w=12u l=0.13u ng=4
XQPBP CKQP sel1 CLKM VDD sg13_lv_pmos w=24u l=0.13u ng=8
XQNAN CKQN sel1b CLKP VSS sg13_lv_nmos w=12u l=0.13u ng=4
XQNAP CKQN sel1 CLKP VDD sg13_lv_pmos w=24u l=0.13u ng=8
XQNBN CKQN sel1 CLKM VSS sg13_lv_nmos w=12u l=0.13u ng=4
XQNBP CKQN sel1b CLKM VDD sg13_lv_pmos w=24u l=0.13u ng=8
.ends vk_startup
