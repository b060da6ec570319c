* vk_ilc
.subckt vk_ilc VDD VSS CLKS OUTP OUTN CKP CKN

* CROSS-COUPLED PAIRS
* a quarter of the stage inverters; at 1 um the ring no longer oscillated
XMN1 OUTP OUTN TP VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN2 OUTN OUTP TN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP1 OUTP OUTN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP2 OUTN OUTP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* SWITCHED TAILS
* CKP switches OUTP's side; twice the latch width so the tail is a switch, not a limit
XMT1 TP CKP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMT2 TN CKN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* RING RESET
* holds both ring nodes at VDD while CLKS is low, so every pulse starts from one state
XMR1 OUTP CLKS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMR2 OUTN CLKS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends vk_ilc
