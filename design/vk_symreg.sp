.subckt vk_symreg VDD VSS CLKOFF D0 D1 RST_N b0 b0b b1 b1b
* The data inputs are named D0 and D1 because ngspice folds case. Inputs named B0 and B1 would
* merge with the outputs b0 and b1.

* REGISTER
XFF0 b0 CLKOFF D0 RST_N VDD VSS sg13g2_dfrbpq_1
XFF1 b1 CLKOFF D1 RST_N VDD VSS sg13g2_dfrbpq_1

* COMPLEMENTS
XI0N b0b b0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u           ; twice the flip-flop output stage, so bb
XI0P b0b b0 VDD VDD sg13_lv_pmos w=2.24u l=0.13u          ; trails b by one short gate delay
XI1N b1b b1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XI1P b1b b1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u

.ends vk_symreg
