.subckt vk_bufout VDD VSS EN ENB MID OUT FB

* OUTPUT INVERTER
XP2 OUT MID PS VDD sg13_lv_pmos w=12u l=0.13u
XN2 OUT MID NS VSS sg13_lv_nmos w=6u l=0.13u

* ENABLE
XPE PS ENB VDD VDD sg13_lv_pmos w=12u l=0.13u
XNE NS EN VSS VSS sg13_lv_nmos w=6u l=0.13u

* FEEDBACK
XRF OUT FB VSS rppd w=0.5u l=1.7u b=0

* CLAMP
XNC OUT ENB VSS VSS sg13_lv_nmos w=2u l=0.13u

.ends vk_bufout
