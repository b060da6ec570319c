.subckt vk_bufin VDD VSS EN ENB IN MID

* TRANSCONDUCTOR
* The input is DC coupled, so a ring common mode away from VDD/2 shifts OUT by about 3.7 kohm
* times the offset current. A coupling capacitor was tried and dropped because its bias resistor
* loaded the ring node and cost amplitude at slow_cold.
XP1 MID IN PS VDD sg13_lv_pmos w=5u l=0.13u ng=2     ; 2:1 puts the trip point at VDD/2, as in the ring
XN1 MID IN NS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1   ; 13 fF on the ring node at typ, gain at slow_cold sets it

* ENABLE
XPE PS ENB VDD VDD sg13_lv_pmos w=25u l=0.13u ng=10  ; 5x XP1, so it barely degenerates the gm
XNE NS EN VSS VSS sg13_lv_nmos w=12.5u l=0.13u ng=5  ; 5x XN1, same reason

* CLAMP
XNC MID ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1   ; MID is below 50 mV within 80 ps of EN falling

.ends vk_bufin
