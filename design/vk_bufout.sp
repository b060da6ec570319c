.subckt vk_bufout VDD VSS EN ENB MID OUT FB

* OUTPUT INVERTER
* Fingers stay under 3 um. A 24u/48u inverter drawn as single fingers tripped at 0.47 V, not 0.60 V.
XP2 OUT MID PS VDD sg13_lv_pmos w=16u l=0.13u ng=6   ; wider gave no amplitude at slow_cold, only MID load
XN2 OUT MID NS VSS sg13_lv_nmos w=8u l=0.13u ng=3    ; 2:1, OUT rests at VDD/2 for the widest swing

* ENABLE
XPE PS ENB VDD VDD sg13_lv_pmos w=48u l=0.13u ng=20  ; 3x XP2, wider adds EN load for under 5% amplitude
XNE NS EN VSS VSS sg13_lv_nmos w=24u l=0.13u ng=10   ; 3x XN2

* FEEDBACK
* About 3.7 kohm. A larger value gains little at slow_cold, and the stage-1 offset current at the
* low end of the ring's common-mode range then drives OUT into VSS.
XRF OUT FB VSS rppd w=0.5u l=7u b=0

* CLAMP
XNC OUT ENB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=3   ; discharges the 80 fF load within the turn-off budget

.ends vk_bufout
