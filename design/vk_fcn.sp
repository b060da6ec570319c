* vk_fcn
.subckt vk_fcn VDD VSS VC VCF CLKS CLKSB VBI VB

* TUNE DEVICES
* The coarse device is drawn at minimum length, where its threshold is highest. Its overdrive at
* VC = 1.1 V is then small enough that it saturates at ss, 1.32 V, -20 C, so the top of the range
* stops following the supply there and stays out of the common-mode latch-up. As drawn, 23 um
* latched at that crossing, and 21 um keeps 4.54 GHz at slow_cold.
* The fine device keeps a fifteenth of its width.
XMC TUNE VC VSS VSS sg13_lv_nmos w=21u l=0.13u ng=2
XMF TUNE VCF VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
* The short device is off below about 0.5 V at ss, -20 C. This long one, with its much lower
* threshold, keeps the curve rising from VC = 0.1 V.
XMCL TUNE VC VSS VSS sg13_lv_nmos w=3u l=1u ng=1
* Floor current, about 0.95 kohm. It keeps the ring running at VC = 0.1 V at the slow corners, with
* the quadrature held there.
XRFLOOR TUNE VSS VSS rppd w=1u l=3.6u b=0

* SWITCH AND MIRRORS
* The tune switch sits above the tune devices, so their terminals stay near VSS between pulses.
* The diode is a quarter of the two PMOS starve devices it drives, so that about 1 pF of gate on
* VBI settles within the first 0.6 ns even at fast_hot, where the diode runs near threshold. The
* carrier otherwise chirps through the window where the phase is taken: each pulse's frequency,
* read from three or four crossings, then depends on where they fall, and at half this width the
* phase error at fast_hot was 9.7 degrees. The VB branch carries the diode current 1:1.
XMSW VBI CLKS TUNE VSS sg13_lv_nmos w=96u l=0.13u ng=6
XMPD VBI VBI PS VDD sg13_lv_pmos w=128u l=0.13u ng=8
XMPM VB VBI PS VDD sg13_lv_pmos w=128u l=0.13u ng=8
XMND VB VB VSS VSS sg13_lv_nmos w=64u l=0.13u ng=4
* The diode and the mirror hang from one supply switch, so that VBI can rest at VSS with no
* static current and the mirror ratio does not depend on the switch drop
XMSP PS CLKSB VDD VDD sg13_lv_pmos w=256u l=0.13u ng=16

* PRECHARGE AND DISCHARGE
* VBI rests at VSS, not at VDD. The diode then charges it up with its full current at the edge,
* where the tune current alone took 2 to 6 ns to pull 0.5 pF of starve gates down from VDD at
* low VC. The starve PMOS is on while CLK is low, so SP rests at VDD.
XMPRE VBI CLKSB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMDIS VB CLKSB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2
* The supply switch's drain would sink slowly through the diode while CLK is low, and its level at
* the edge moved the first pulse after 30 ns of idle by 6 degrees at typical.
XMPSD PS CLKSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* VB START
* At the edge the clock lifts VB by about 0.2 V through this capacitor, so the NMOS starve devices
* pull their source node down from VDD within the first carrier period. Without it the first
* period was slow and large, up to twice the settled envelope at the top of the range.
XCKB VB CLKS cap_cmim w=14u l=14u

* DECOUPLING
* Each edge kicks a few fC into VC through the coarse device as TUNE rises. In a continuous run the
* kicks pile up on the DAC's 10 kohm, and after a long idle they have drained away. About 2.4 pF
* (24 ns) holds each kick on VC to a few mV. VCF has a device 15 times smaller.
XCVC VC VSS cap_cmim w=40u l=40u
XCVCF VCF VSS cap_cmim w=20u l=20u
.ends vk_fcn
