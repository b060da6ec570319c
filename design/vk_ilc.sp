* vk_ilc
.subckt vk_ilc VDD VDDL VSS CLKS OUTP OUTN CKP CKN
* The PMOS sources sit on VDDL, a strap of their own, so that the latch's supply current can be
* told apart from the stage's. Their well is the stage's, on VDD.

* CROSS-COUPLED PAIRS
* The latch damps the common mode of the two-stage loop, which is regenerative through the
* crossed return, and a weaker latch lets that loop latch up (all four ring nodes near VDD) at
* slow_cold with VC = 1.1 V. Half the stage NMOS width: 14u ran 0.1 GHz faster but latched up
* with another fingering of the starve devices, 18u ran 0.2 GHz slower.
XMN1 OUTP OUTN TP VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMN2 OUTN OUTP TN VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMP1 OUTP OUTN VDDL VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMP2 OUTN OUTP VDDL VDD sg13_lv_pmos w=16u l=0.13u ng=4

* SWITCHED TAILS
* CKP switches OUTP's side. A tail under the latch width limits the NMOS half, and the ring
* then latched up at slow_cold with VC = 1.1 V.
* Four 6 um fingers, so the tails interleave finger for finger under the latch. About 25 ohm of
* gate against 30 fF is under 1 ps on the tail edge.
XMT1 TP CKP VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4
XMT2 TN CKN VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4

* TAIL HOLD
* holds the tail nodes at VDD while CLKS is low, for the same reason as the reset below
XMTR1 TP CLKS VDDL VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMTR2 TN CLKS VDDL VDD sg13_lv_pmos w=1u l=0.13u ng=1

* RING RESET
* holds both ring nodes at VDD while CLKS is low, so every pulse starts from one state
XMR1 OUTP CLKS VDDL VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMR2 OUTN CLKS VDDL VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends vk_ilc
