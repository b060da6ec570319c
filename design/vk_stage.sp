* vk_stage
.subckt vk_stage VDD VSS VBI VB INP INN OUTP OUTN

* STARVE DEVICES
* shared by both inverters, so the pair behaves as a differential stage; they must stay in
* saturation, because the common-mode loop through two stages is regenerative when they do not
XMPS SP VBI VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16  ; 8x the bias diode
XMNS SN VB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8    ; 3.2x the VB diode, matches the PMOS current

* INVERTERS
XMPA OUTN INP SP VDD sg13_lv_pmos w=8u l=0.13u ng=4   ; 2:1 for a mid-rail trip point
XMNA OUTN INP SN VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMPB OUTP INN SP VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMNB OUTP INN SN VSS sg13_lv_nmos w=4u l=0.13u ng=2

* SHUNT-SHUNT FEEDBACK
* about 8.5 kohm; 4 kohm and below starved the loop gain at 4 GHz
XRA OUTN INP VSS rppd w=0.5u l=16u b=0
XRB OUTP INN VSS rppd w=0.5u l=16u b=0
.ends vk_stage
