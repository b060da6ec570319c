.subckt vk_bufin VDD VSS EN ENB IN MID

* TRANSCONDUCTOR
* DC coupled, so MID and OUT follow the ring's common mode with the stage gain; AC coupling
* loaded the ring node through the bias resistor and was dropped
XP1 MID IN PS VDD sg13_lv_pmos w=5u l=0.13u ng=2     ; 2:1 puts the trip point at VDD/2, as in the ring
XN1 MID IN NS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1   ; about 10 fF on the ring node, its stand-in load

* ENABLE
* five times the inverter so their on-resistance does not degenerate the transconductance
XPE PS ENB VDD VDD sg13_lv_pmos w=25u l=0.13u ng=10
XNE NS EN VSS VSS sg13_lv_nmos w=12.5u l=0.13u ng=5

* CLAMP
XNC MID ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1   ; pulls MID to VSS in under 0.1 ns

.ends vk_bufin
