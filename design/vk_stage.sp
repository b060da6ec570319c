* vk_stage
.subckt vk_stage VDD VSS VBI VB CLKS INP INN OUTP OUTN

* STARVE DEVICES
* One pair is shared by both inverters, so that the stage steers a common-mode current like a
* differential pair. They are wide because at ss, 1.08 V, -20 C every 10 mV they drop comes out of
* the inverters' overdrive: with 16u/32u inverters, 48u/96u starve devices ran 0.34 GHz slower
* there than 64u/128u.
* Their gates are bias lines, so fingers of 16 and 18 um cost nothing there, and half as many
* fingers make the extracted core faster to simulate.
XMPS SP VBI VDD VDD sg13_lv_pmos w=256u l=0.13u ng=16  ; twice the VBI diode
XMNS SN VB VSS VSS sg13_lv_nmos w=180u l=0.13u ng=10   ; 2.8x the VB diode

* INVERTERS
* A PMOS/NMOS ratio of 1.5 rather than 2 was faster at slow_cold (4.87 against 4.54 GHz), and the
* common mode still rests near VDD/2 there
* Fingers of 4.8 and 4.25 um as drawn: fewer fingers carry less finger metal and gate poly on the
* ring nodes, and the gate resistance stays under 10 ohm.
XMPA OUTN INP SP VDD sg13_lv_pmos w=48u l=0.13u ng=10
XMNA OUTN INP SN VSS sg13_lv_nmos w=34u l=0.13u ng=8
XMPB OUTP INN SP VDD sg13_lv_pmos w=48u l=0.13u ng=10
XMNB OUTP INN SN VSS sg13_lv_nmos w=34u l=0.13u ng=8

* IDLE HOLD
* While CLK is low the NMOS starve device is off and SN would float up through the inverters,
* whose gates sit at VDD. SN is held at VDD instead, so the start state does not depend on how long
* the clock was low.
* SN carries 24 fF of wiring and 50 um2 of junction. It must reach VDD within the 2 ns gap, or the
* levels that the two stages' SN nodes keep from the last carrier period start the next pulse, and
* a symbol then depends on the one before: with nominal devices 1u left the steps of the sequence
* 00 10 11 01 2.8 deg low at slow_cold and 4u 1.1 deg (before TN's junction matched TP's); 8u no less.
XMSN SN CLKS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* SHUNT-SHUNT FEEDBACK
* about 8.5 kohm; 4 to 10 kohm gave the same frequency, the swing is set by the latch
XRA OUTN INP VSS rppd w=0.5u l=16u b=0
XRB OUTP INN VSS rppd w=0.5u l=16u b=0
.ends vk_stage
