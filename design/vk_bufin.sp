.subckt vk_bufin VDD VSS EN ENB IN MID

* TRANSCONDUCTOR
XP1 MID IN PS VDD sg13_lv_pmos w=4u l=0.13u
XN1 MID IN NS VSS sg13_lv_nmos w=2u l=0.13u

* ENABLE
XPE PS ENB VDD VDD sg13_lv_pmos w=4u l=0.13u
XNE NS EN VSS VSS sg13_lv_nmos w=2u l=0.13u

* CLAMP
XNC MID ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends vk_bufin
