.subckt vk_dac VDD VSS TSEL DC0 DC1 DC2 DC3 DC4 DC5 DF0 DF1 DF2 DF3 DF4 DF5 VCPIN VCFPIN VC VCF

* SELECT
XT1 TSELB TSEL VDD VSS sg13g2_inv_1
XT2 SEL TSELB VDD VSS sg13g2_inv_4
XT3 SELB SEL VDD VSS sg13g2_inv_4

* SUPPLY SWITCH
XMSUP STOP SELB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4  ; 8 to 10 mV below VDD, under 1%

* COARSE STRING
* The unit is 164 ohm at typ, so the string draws 114 uA and a middle tap sees 2.6 kohm. With
* about 3.3 kohm from the middle of the fine string and the switches, the output resistance is
* 5.9 kohm at mid-scale at typ and 7.2 kohm at slow_cold, against 10 kohm.
XRC0 T1 VSS VSS rppd w=2u l=1u b=0  ; unit, 64 across the supply
XRC1 T2 T1 VSS rppd w=2u l=1u b=0
XRC2 T3 T2 VSS rppd w=2u l=1u b=0
XRC3 T4 T3 VSS rppd w=2u l=1u b=0
XRC4 T5 T4 VSS rppd w=2u l=1u b=0
XRC5 T6 T5 VSS rppd w=2u l=1u b=0
XRC6 T7 T6 VSS rppd w=2u l=1u b=0
XRC7 T8 T7 VSS rppd w=2u l=1u b=0
XRC8 T9 T8 VSS rppd w=2u l=1u b=0
XRC9 T10 T9 VSS rppd w=2u l=1u b=0
XRC10 T11 T10 VSS rppd w=2u l=1u b=0
XRC11 T12 T11 VSS rppd w=2u l=1u b=0
XRC12 T13 T12 VSS rppd w=2u l=1u b=0
XRC13 T14 T13 VSS rppd w=2u l=1u b=0
XRC14 T15 T14 VSS rppd w=2u l=1u b=0
XRC15 T16 T15 VSS rppd w=2u l=1u b=0
XRC16 T17 T16 VSS rppd w=2u l=1u b=0
XRC17 T18 T17 VSS rppd w=2u l=1u b=0
XRC18 T19 T18 VSS rppd w=2u l=1u b=0
XRC19 T20 T19 VSS rppd w=2u l=1u b=0
XRC20 T21 T20 VSS rppd w=2u l=1u b=0
XRC21 T22 T21 VSS rppd w=2u l=1u b=0
XRC22 T23 T22 VSS rppd w=2u l=1u b=0
XRC23 T24 T23 VSS rppd w=2u l=1u b=0
XRC24 T25 T24 VSS rppd w=2u l=1u b=0
XRC25 T26 T25 VSS rppd w=2u l=1u b=0
XRC26 T27 T26 VSS rppd w=2u l=1u b=0
XRC27 T28 T27 VSS rppd w=2u l=1u b=0
XRC28 T29 T28 VSS rppd w=2u l=1u b=0
XRC29 T30 T29 VSS rppd w=2u l=1u b=0
XRC30 T31 T30 VSS rppd w=2u l=1u b=0
XRC31 T32 T31 VSS rppd w=2u l=1u b=0
XRC32 T33 T32 VSS rppd w=2u l=1u b=0
XRC33 T34 T33 VSS rppd w=2u l=1u b=0
XRC34 T35 T34 VSS rppd w=2u l=1u b=0
XRC35 T36 T35 VSS rppd w=2u l=1u b=0
XRC36 T37 T36 VSS rppd w=2u l=1u b=0
XRC37 T38 T37 VSS rppd w=2u l=1u b=0
XRC38 T39 T38 VSS rppd w=2u l=1u b=0
XRC39 T40 T39 VSS rppd w=2u l=1u b=0
XRC40 T41 T40 VSS rppd w=2u l=1u b=0
XRC41 T42 T41 VSS rppd w=2u l=1u b=0
XRC42 T43 T42 VSS rppd w=2u l=1u b=0
XRC43 T44 T43 VSS rppd w=2u l=1u b=0
XRC44 T45 T44 VSS rppd w=2u l=1u b=0
XRC45 T46 T45 VSS rppd w=2u l=1u b=0
XRC46 T47 T46 VSS rppd w=2u l=1u b=0
XRC47 T48 T47 VSS rppd w=2u l=1u b=0
XRC48 T49 T48 VSS rppd w=2u l=1u b=0
XRC49 T50 T49 VSS rppd w=2u l=1u b=0
XRC50 T51 T50 VSS rppd w=2u l=1u b=0
XRC51 T52 T51 VSS rppd w=2u l=1u b=0
XRC52 T53 T52 VSS rppd w=2u l=1u b=0
XRC53 T54 T53 VSS rppd w=2u l=1u b=0
XRC54 T55 T54 VSS rppd w=2u l=1u b=0
XRC55 T56 T55 VSS rppd w=2u l=1u b=0
XRC56 T57 T56 VSS rppd w=2u l=1u b=0
XRC57 T58 T57 VSS rppd w=2u l=1u b=0
XRC58 T59 T58 VSS rppd w=2u l=1u b=0
XRC59 T60 T59 VSS rppd w=2u l=1u b=0
XRC60 T61 T60 VSS rppd w=2u l=1u b=0
XRC61 T62 T61 VSS rppd w=2u l=1u b=0
XRC62 T63 T62 VSS rppd w=2u l=1u b=0
XRC63 STOP T63 VSS rppd w=2u l=1u b=0

* FINE STRING
* 63 fine units hang between the two taps of the selected coarse segment, so fine code 0 sits on
* the lower tap and fine code 63 on the upper one, each through its coarse switch path. The fine
* unit is the coarse unit plus the drop of two such paths at about 20 ohm each (the fast corners in
* the middle groups, where a coarse step moves the carrier most). The step from fine code 63 to the
* next coarse code is then one fine step. It grows with the path resistance elsewhere, to about
* 1.5 fine steps at typ in the middle groups and to several near the rails and at the slow corners,
* and it stays positive because both the loading of the segment and the drops only widen it.
XRF0 F1 FB VSS rppd w=2u l=1.3u b=0  ; coarse unit + 40 ohm
XRF1 F2 F1 VSS rppd w=2u l=1.3u b=0
XRF2 F3 F2 VSS rppd w=2u l=1.3u b=0
XRF3 F4 F3 VSS rppd w=2u l=1.3u b=0
XRF4 F5 F4 VSS rppd w=2u l=1.3u b=0
XRF5 F6 F5 VSS rppd w=2u l=1.3u b=0
XRF6 F7 F6 VSS rppd w=2u l=1.3u b=0
XRF7 F8 F7 VSS rppd w=2u l=1.3u b=0
XRF8 F9 F8 VSS rppd w=2u l=1.3u b=0
XRF9 F10 F9 VSS rppd w=2u l=1.3u b=0
XRF10 F11 F10 VSS rppd w=2u l=1.3u b=0
XRF11 F12 F11 VSS rppd w=2u l=1.3u b=0
XRF12 F13 F12 VSS rppd w=2u l=1.3u b=0
XRF13 F14 F13 VSS rppd w=2u l=1.3u b=0
XRF14 F15 F14 VSS rppd w=2u l=1.3u b=0
XRF15 F16 F15 VSS rppd w=2u l=1.3u b=0
XRF16 F17 F16 VSS rppd w=2u l=1.3u b=0
XRF17 F18 F17 VSS rppd w=2u l=1.3u b=0
XRF18 F19 F18 VSS rppd w=2u l=1.3u b=0
XRF19 F20 F19 VSS rppd w=2u l=1.3u b=0
XRF20 F21 F20 VSS rppd w=2u l=1.3u b=0
XRF21 F22 F21 VSS rppd w=2u l=1.3u b=0
XRF22 F23 F22 VSS rppd w=2u l=1.3u b=0
XRF23 F24 F23 VSS rppd w=2u l=1.3u b=0
XRF24 F25 F24 VSS rppd w=2u l=1.3u b=0
XRF25 F26 F25 VSS rppd w=2u l=1.3u b=0
XRF26 F27 F26 VSS rppd w=2u l=1.3u b=0
XRF27 F28 F27 VSS rppd w=2u l=1.3u b=0
XRF28 F29 F28 VSS rppd w=2u l=1.3u b=0
XRF29 F30 F29 VSS rppd w=2u l=1.3u b=0
XRF30 F31 F30 VSS rppd w=2u l=1.3u b=0
XRF31 F32 F31 VSS rppd w=2u l=1.3u b=0
XRF32 F33 F32 VSS rppd w=2u l=1.3u b=0
XRF33 F34 F33 VSS rppd w=2u l=1.3u b=0
XRF34 F35 F34 VSS rppd w=2u l=1.3u b=0
XRF35 F36 F35 VSS rppd w=2u l=1.3u b=0
XRF36 F37 F36 VSS rppd w=2u l=1.3u b=0
XRF37 F38 F37 VSS rppd w=2u l=1.3u b=0
XRF38 F39 F38 VSS rppd w=2u l=1.3u b=0
XRF39 F40 F39 VSS rppd w=2u l=1.3u b=0
XRF40 F41 F40 VSS rppd w=2u l=1.3u b=0
XRF41 F42 F41 VSS rppd w=2u l=1.3u b=0
XRF42 F43 F42 VSS rppd w=2u l=1.3u b=0
XRF43 F44 F43 VSS rppd w=2u l=1.3u b=0
XRF44 F45 F44 VSS rppd w=2u l=1.3u b=0
XRF45 F46 F45 VSS rppd w=2u l=1.3u b=0
XRF46 F47 F46 VSS rppd w=2u l=1.3u b=0
XRF47 F48 F47 VSS rppd w=2u l=1.3u b=0
XRF48 F49 F48 VSS rppd w=2u l=1.3u b=0
XRF49 F50 F49 VSS rppd w=2u l=1.3u b=0
XRF50 F51 F50 VSS rppd w=2u l=1.3u b=0
XRF51 F52 F51 VSS rppd w=2u l=1.3u b=0
XRF52 F53 F52 VSS rppd w=2u l=1.3u b=0
XRF53 F54 F53 VSS rppd w=2u l=1.3u b=0
XRF54 F55 F54 VSS rppd w=2u l=1.3u b=0
XRF55 F56 F55 VSS rppd w=2u l=1.3u b=0
XRF56 F57 F56 VSS rppd w=2u l=1.3u b=0
XRF57 F58 F57 VSS rppd w=2u l=1.3u b=0
XRF58 F59 F58 VSS rppd w=2u l=1.3u b=0
XRF59 F60 F59 VSS rppd w=2u l=1.3u b=0
XRF60 F61 F60 VSS rppd w=2u l=1.3u b=0
XRF61 F62 F61 VSS rppd w=2u l=1.3u b=0
XRF62 FT F62 VSS rppd w=2u l=1.3u b=0

* CODE COMPLEMENTS
XIC0 DC0B DC0 VDD VSS sg13g2_inv_1
XIC1 DC1B DC1 VDD VSS sg13g2_inv_1
XIC2 DC2B DC2 VDD VSS sg13g2_inv_1
XIC3 DC3B DC3 VDD VSS sg13g2_inv_1
XIC4 DC4B DC4 VDD VSS sg13g2_inv_1
XIC5 DC5B DC5 VDD VSS sg13g2_inv_1
XIF0 DF0B DF0 VDD VSS sg13g2_inv_1
XIF1 DF1B DF1 VDD VSS sg13g2_inv_1
XIF2 DF2B DF2 VDD VSS sg13g2_inv_1
XIF3 DF3B DF3 VDD VSS sg13g2_inv_1
XIF4 DF4B DF4 VDD VSS sg13g2_inv_1
XIF5 DF5B DF5 VDD VSS sg13g2_inv_1

* PREDECODE
* One line of eight for the low three and for the high three bits of each code, a NOR of the
* complements and an inverter. A switch gate is at most three gates from a code pin, because
* deeper chains made each code change cost ngspice several hundred iterations. The fine group
* lines also take TSELB, so that TSEL low opens every path from the strings to VC.
XDLC0 LC0 DC0 DC1 DC2 VDD VSS sg13g2_nor3_2
XBLC0 LCB0 LC0 VDD VSS sg13g2_inv_2
XDLC1 LC1 DC0B DC1 DC2 VDD VSS sg13g2_nor3_2
XBLC1 LCB1 LC1 VDD VSS sg13g2_inv_2
XDLC2 LC2 DC0 DC1B DC2 VDD VSS sg13g2_nor3_2
XBLC2 LCB2 LC2 VDD VSS sg13g2_inv_2
XDLC3 LC3 DC0B DC1B DC2 VDD VSS sg13g2_nor3_2
XBLC3 LCB3 LC3 VDD VSS sg13g2_inv_2
XDLC4 LC4 DC0 DC1 DC2B VDD VSS sg13g2_nor3_2
XBLC4 LCB4 LC4 VDD VSS sg13g2_inv_2
XDLC5 LC5 DC0B DC1 DC2B VDD VSS sg13g2_nor3_2
XBLC5 LCB5 LC5 VDD VSS sg13g2_inv_2
XDLC6 LC6 DC0 DC1B DC2B VDD VSS sg13g2_nor3_2
XBLC6 LCB6 LC6 VDD VSS sg13g2_inv_2
XDLC7 LC7 DC0B DC1B DC2B VDD VSS sg13g2_nor3_2
XBLC7 LCB7 LC7 VDD VSS sg13g2_inv_2
XDHC0 HC0 DC3 DC4 DC5 VDD VSS sg13g2_nor3_2
XBHC0 HCB0 HC0 VDD VSS sg13g2_inv_2
XDHC1 HC1 DC3B DC4 DC5 VDD VSS sg13g2_nor3_2
XBHC1 HCB1 HC1 VDD VSS sg13g2_inv_2
XDHC2 HC2 DC3 DC4B DC5 VDD VSS sg13g2_nor3_2
XBHC2 HCB2 HC2 VDD VSS sg13g2_inv_2
XDHC3 HC3 DC3B DC4B DC5 VDD VSS sg13g2_nor3_2
XBHC3 HCB3 HC3 VDD VSS sg13g2_inv_2
XDHC4 HC4 DC3 DC4 DC5B VDD VSS sg13g2_nor3_2
XBHC4 HCB4 HC4 VDD VSS sg13g2_inv_2
XDHC5 HC5 DC3B DC4 DC5B VDD VSS sg13g2_nor3_2
XBHC5 HCB5 HC5 VDD VSS sg13g2_inv_2
XDHC6 HC6 DC3 DC4B DC5B VDD VSS sg13g2_nor3_2
XBHC6 HCB6 HC6 VDD VSS sg13g2_inv_2
XDHC7 HC7 DC3B DC4B DC5B VDD VSS sg13g2_nor3_2
XBHC7 HCB7 HC7 VDD VSS sg13g2_inv_2
XDLF0 LF0 DF0 DF1 DF2 VDD VSS sg13g2_nor3_2
XBLF0 LFB0 LF0 VDD VSS sg13g2_inv_2
XDLF1 LF1 DF0B DF1 DF2 VDD VSS sg13g2_nor3_2
XBLF1 LFB1 LF1 VDD VSS sg13g2_inv_2
XDLF2 LF2 DF0 DF1B DF2 VDD VSS sg13g2_nor3_2
XBLF2 LFB2 LF2 VDD VSS sg13g2_inv_2
XDLF3 LF3 DF0B DF1B DF2 VDD VSS sg13g2_nor3_2
XBLF3 LFB3 LF3 VDD VSS sg13g2_inv_2
XDLF4 LF4 DF0 DF1 DF2B VDD VSS sg13g2_nor3_2
XBLF4 LFB4 LF4 VDD VSS sg13g2_inv_2
XDLF5 LF5 DF0B DF1 DF2B VDD VSS sg13g2_nor3_2
XBLF5 LFB5 LF5 VDD VSS sg13g2_inv_2
XDLF6 LF6 DF0 DF1B DF2B VDD VSS sg13g2_nor3_2
XBLF6 LFB6 LF6 VDD VSS sg13g2_inv_2
XDLF7 LF7 DF0B DF1B DF2B VDD VSS sg13g2_nor3_2
XBLF7 LFB7 LF7 VDD VSS sg13g2_inv_2
XDHF0 HF0 DF3 DF4 DF5 TSELB VDD VSS sg13g2_nor4_2
XBHF0 HFB0 HF0 VDD VSS sg13g2_inv_2
XDHF1 HF1 DF3B DF4 DF5 TSELB VDD VSS sg13g2_nor4_2
XBHF1 HFB1 HF1 VDD VSS sg13g2_inv_2
XDHF2 HF2 DF3 DF4B DF5 TSELB VDD VSS sg13g2_nor4_2
XBHF2 HFB2 HF2 VDD VSS sg13g2_inv_2
XDHF3 HF3 DF3B DF4B DF5 TSELB VDD VSS sg13g2_nor4_2
XBHF3 HFB3 HF3 VDD VSS sg13g2_inv_2
XDHF4 HF4 DF3 DF4 DF5B TSELB VDD VSS sg13g2_nor4_2
XBHF4 HFB4 HF4 VDD VSS sg13g2_inv_2
XDHF5 HF5 DF3B DF4 DF5B TSELB VDD VSS sg13g2_nor4_2
XBHF5 HFB5 HF5 VDD VSS sg13g2_inv_2
XDHF6 HF6 DF3 DF4B DF5B TSELB VDD VSS sg13g2_nor4_2
XBHF6 HFB6 HF6 VDD VSS sg13g2_inv_2
XDHF7 HF7 DF3B DF4B DF5B TSELB VDD VSS sg13g2_nor4_2
XBHF7 HFB7 HF7 VDD VSS sg13g2_inv_2

* COARSE SWITCHES
* The low bits connect one tap of every group of eight to that group's bus, and the high bits
* connect one group's bus to the fine string, GB to its lower end and GT to its upper end. The
* widths follow the group's voltage. The middle groups pass 0.4 to 0.7 V, where at slow_cold both
* devices of a gate are near threshold (about 110 kohm um at 0.54 V), and they leak little, since
* their off devices then have a negative gate drive. Near a rail one device of a gate is fully on,
* so the outer groups stay narrow. Their leakage matters: an idle bus of group 0 sits on VSS with
* LC0, and one of group 7 on the string top with LC7, and their bus switches then leak into the
* selected path. With every group as wide as the middle ones, VC fell by 4 mV from code 31,63 to
* 32,0 at fast_hot. A bus switch is three times its group's tap switches, except in groups 0 and 7.
XMNB0 VSS LC0 GB0 VSS sg13_lv_nmos w=4u l=0.13u ng=1  ; group 0
XMPB0 VSS LCB0 GB0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNT0 T1 LC0 GT0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPT0 T1 LCB0 GT0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNB1 T1 LC1 GB0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPB1 T1 LCB1 GB0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNT1 T2 LC1 GT0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPT1 T2 LCB1 GT0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNB2 T2 LC2 GB0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPB2 T2 LCB2 GB0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNT2 T3 LC2 GT0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPT2 T3 LCB2 GT0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNB3 T3 LC3 GB0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPB3 T3 LCB3 GB0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNT3 T4 LC3 GT0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPT3 T4 LCB3 GT0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNB4 T4 LC4 GB0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPB4 T4 LCB4 GB0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNT4 T5 LC4 GT0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPT4 T5 LCB4 GT0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNB5 T5 LC5 GB0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPB5 T5 LCB5 GB0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNT5 T6 LC5 GT0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPT5 T6 LCB5 GT0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNB6 T6 LC6 GB0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPB6 T6 LCB6 GB0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNT6 T7 LC6 GT0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPT6 T7 LCB6 GT0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNB7 T7 LC7 GB0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPB7 T7 LCB7 GB0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNT7 T8 LC7 GT0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPT7 T8 LCB7 GT0 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNB8 T8 LC0 GB1 VSS sg13_lv_nmos w=24u l=0.13u ng=2  ; group 1
XMPB8 T8 LCB0 GB1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNT8 T9 LC0 GT1 VSS sg13_lv_nmos w=24u l=0.13u ng=2
XMPT8 T9 LCB0 GT1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNB9 T9 LC1 GB1 VSS sg13_lv_nmos w=24u l=0.13u ng=2
XMPB9 T9 LCB1 GB1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNT9 T10 LC1 GT1 VSS sg13_lv_nmos w=24u l=0.13u ng=2
XMPT9 T10 LCB1 GT1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNB10 T10 LC2 GB1 VSS sg13_lv_nmos w=24u l=0.13u ng=2
XMPB10 T10 LCB2 GB1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNT10 T11 LC2 GT1 VSS sg13_lv_nmos w=24u l=0.13u ng=2
XMPT10 T11 LCB2 GT1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNB11 T11 LC3 GB1 VSS sg13_lv_nmos w=24u l=0.13u ng=2
XMPB11 T11 LCB3 GB1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNT11 T12 LC3 GT1 VSS sg13_lv_nmos w=24u l=0.13u ng=2
XMPT11 T12 LCB3 GT1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNB12 T12 LC4 GB1 VSS sg13_lv_nmos w=24u l=0.13u ng=2
XMPB12 T12 LCB4 GB1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNT12 T13 LC4 GT1 VSS sg13_lv_nmos w=24u l=0.13u ng=2
XMPT12 T13 LCB4 GT1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNB13 T13 LC5 GB1 VSS sg13_lv_nmos w=24u l=0.13u ng=2
XMPB13 T13 LCB5 GB1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNT13 T14 LC5 GT1 VSS sg13_lv_nmos w=24u l=0.13u ng=2
XMPT13 T14 LCB5 GT1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNB14 T14 LC6 GB1 VSS sg13_lv_nmos w=24u l=0.13u ng=2
XMPB14 T14 LCB6 GB1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNT14 T15 LC6 GT1 VSS sg13_lv_nmos w=24u l=0.13u ng=2
XMPT14 T15 LCB6 GT1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNB15 T15 LC7 GB1 VSS sg13_lv_nmos w=24u l=0.13u ng=2
XMPB15 T15 LCB7 GB1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNT15 T16 LC7 GT1 VSS sg13_lv_nmos w=24u l=0.13u ng=2
XMPT15 T16 LCB7 GT1 VDD sg13_lv_pmos w=24u l=0.13u ng=2
XMNB16 T16 LC0 GB2 VSS sg13_lv_nmos w=48u l=0.13u ng=5  ; group 2
XMPB16 T16 LCB0 GB2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT16 T17 LC0 GT2 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT16 T17 LCB0 GT2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB17 T17 LC1 GB2 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPB17 T17 LCB1 GB2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT17 T18 LC1 GT2 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT17 T18 LCB1 GT2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB18 T18 LC2 GB2 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPB18 T18 LCB2 GB2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT18 T19 LC2 GT2 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT18 T19 LCB2 GT2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB19 T19 LC3 GB2 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPB19 T19 LCB3 GB2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT19 T20 LC3 GT2 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT19 T20 LCB3 GT2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB20 T20 LC4 GB2 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPB20 T20 LCB4 GB2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT20 T21 LC4 GT2 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT20 T21 LCB4 GT2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB21 T21 LC5 GB2 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPB21 T21 LCB5 GB2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT21 T22 LC5 GT2 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT21 T22 LCB5 GT2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB22 T22 LC6 GB2 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPB22 T22 LCB6 GB2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT22 T23 LC6 GT2 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT22 T23 LCB6 GT2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB23 T23 LC7 GB2 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPB23 T23 LCB7 GB2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT23 T24 LC7 GT2 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT23 T24 LCB7 GT2 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB24 T24 LC0 GB3 VSS sg13_lv_nmos w=100u l=0.13u ng=10  ; group 3
XMPB24 T24 LCB0 GB3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT24 T25 LC0 GT3 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT24 T25 LCB0 GT3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB25 T25 LC1 GB3 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPB25 T25 LCB1 GB3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT25 T26 LC1 GT3 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT25 T26 LCB1 GT3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB26 T26 LC2 GB3 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPB26 T26 LCB2 GB3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT26 T27 LC2 GT3 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT26 T27 LCB2 GT3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB27 T27 LC3 GB3 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPB27 T27 LCB3 GB3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT27 T28 LC3 GT3 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT27 T28 LCB3 GT3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB28 T28 LC4 GB3 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPB28 T28 LCB4 GB3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT28 T29 LC4 GT3 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT28 T29 LCB4 GT3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB29 T29 LC5 GB3 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPB29 T29 LCB5 GB3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT29 T30 LC5 GT3 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT29 T30 LCB5 GT3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB30 T30 LC6 GB3 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPB30 T30 LCB6 GB3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT30 T31 LC6 GT3 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT30 T31 LCB6 GT3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB31 T31 LC7 GB3 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPB31 T31 LCB7 GB3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT31 T32 LC7 GT3 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT31 T32 LCB7 GT3 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB32 T32 LC0 GB4 VSS sg13_lv_nmos w=100u l=0.13u ng=10  ; group 4
XMPB32 T32 LCB0 GB4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT32 T33 LC0 GT4 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT32 T33 LCB0 GT4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB33 T33 LC1 GB4 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPB33 T33 LCB1 GB4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT33 T34 LC1 GT4 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT33 T34 LCB1 GT4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB34 T34 LC2 GB4 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPB34 T34 LCB2 GB4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT34 T35 LC2 GT4 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT34 T35 LCB2 GT4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB35 T35 LC3 GB4 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPB35 T35 LCB3 GB4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT35 T36 LC3 GT4 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT35 T36 LCB3 GT4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB36 T36 LC4 GB4 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPB36 T36 LCB4 GB4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT36 T37 LC4 GT4 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT36 T37 LCB4 GT4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB37 T37 LC5 GB4 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPB37 T37 LCB5 GB4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT37 T38 LC5 GT4 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT37 T38 LCB5 GT4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB38 T38 LC6 GB4 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPB38 T38 LCB6 GB4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT38 T39 LC6 GT4 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT38 T39 LCB6 GT4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB39 T39 LC7 GB4 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPB39 T39 LCB7 GB4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNT39 T40 LC7 GT4 VSS sg13_lv_nmos w=100u l=0.13u ng=10
XMPT39 T40 LCB7 GT4 VDD sg13_lv_pmos w=100u l=0.13u ng=10
XMNB40 T40 LC0 GB5 VSS sg13_lv_nmos w=48u l=0.13u ng=5  ; group 5
XMPB40 T40 LCB0 GB5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT40 T41 LC0 GT5 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT40 T41 LCB0 GT5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB41 T41 LC1 GB5 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPB41 T41 LCB1 GB5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT41 T42 LC1 GT5 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT41 T42 LCB1 GT5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB42 T42 LC2 GB5 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPB42 T42 LCB2 GB5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT42 T43 LC2 GT5 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT42 T43 LCB2 GT5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB43 T43 LC3 GB5 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPB43 T43 LCB3 GB5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT43 T44 LC3 GT5 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT43 T44 LCB3 GT5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB44 T44 LC4 GB5 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPB44 T44 LCB4 GB5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT44 T45 LC4 GT5 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT44 T45 LCB4 GT5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB45 T45 LC5 GB5 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPB45 T45 LCB5 GB5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT45 T46 LC5 GT5 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT45 T46 LCB5 GT5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB46 T46 LC6 GB5 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPB46 T46 LCB6 GB5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT46 T47 LC6 GT5 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT46 T47 LCB6 GT5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB47 T47 LC7 GB5 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPB47 T47 LCB7 GB5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNT47 T48 LC7 GT5 VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPT47 T48 LCB7 GT5 VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNB48 T48 LC0 GB6 VSS sg13_lv_nmos w=16u l=0.13u ng=2  ; group 6
XMPB48 T48 LCB0 GB6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNT48 T49 LC0 GT6 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPT48 T49 LCB0 GT6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNB49 T49 LC1 GB6 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPB49 T49 LCB1 GB6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNT49 T50 LC1 GT6 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPT49 T50 LCB1 GT6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNB50 T50 LC2 GB6 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPB50 T50 LCB2 GB6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNT50 T51 LC2 GT6 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPT50 T51 LCB2 GT6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNB51 T51 LC3 GB6 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPB51 T51 LCB3 GB6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNT51 T52 LC3 GT6 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPT51 T52 LCB3 GT6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNB52 T52 LC4 GB6 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPB52 T52 LCB4 GB6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNT52 T53 LC4 GT6 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPT52 T53 LCB4 GT6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNB53 T53 LC5 GB6 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPB53 T53 LCB5 GB6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNT53 T54 LC5 GT6 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPT53 T54 LCB5 GT6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNB54 T54 LC6 GB6 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPB54 T54 LCB6 GB6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNT54 T55 LC6 GT6 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPT54 T55 LCB6 GT6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNB55 T55 LC7 GB6 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPB55 T55 LCB7 GB6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNT55 T56 LC7 GT6 VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPT55 T56 LCB7 GT6 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMNB56 T56 LC0 GB7 VSS sg13_lv_nmos w=6u l=0.13u ng=1  ; group 7
XMPB56 T56 LCB0 GB7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNT56 T57 LC0 GT7 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPT56 T57 LCB0 GT7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNB57 T57 LC1 GB7 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPB57 T57 LCB1 GB7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNT57 T58 LC1 GT7 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPT57 T58 LCB1 GT7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNB58 T58 LC2 GB7 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPB58 T58 LCB2 GB7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNT58 T59 LC2 GT7 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPT58 T59 LCB2 GT7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNB59 T59 LC3 GB7 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPB59 T59 LCB3 GB7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNT59 T60 LC3 GT7 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPT59 T60 LCB3 GT7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNB60 T60 LC4 GB7 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPB60 T60 LCB4 GB7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNT60 T61 LC4 GT7 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPT60 T61 LCB4 GT7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNB61 T61 LC5 GB7 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPB61 T61 LCB5 GB7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNT61 T62 LC5 GT7 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPT61 T62 LCB5 GT7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNB62 T62 LC6 GB7 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPB62 T62 LCB6 GB7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNT62 T63 LC6 GT7 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPT62 T63 LCB6 GT7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNB63 T63 LC7 GB7 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPB63 T63 LCB7 GB7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNT63 STOP LC7 GT7 VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPT63 STOP LCB7 GT7 VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNGB0 GB0 HC0 FB VSS sg13_lv_nmos w=4u l=0.13u ng=1  ; group 0
XMPGB0 GB0 HCB0 FB VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNGT0 GT0 HC0 FT VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPGT0 GT0 HCB0 FT VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNGB1 GB1 HC1 FB VSS sg13_lv_nmos w=72u l=0.13u ng=7  ; group 1
XMPGB1 GB1 HCB1 FB VDD sg13_lv_pmos w=72u l=0.13u ng=7
XMNGT1 GT1 HC1 FT VSS sg13_lv_nmos w=72u l=0.13u ng=7
XMPGT1 GT1 HCB1 FT VDD sg13_lv_pmos w=72u l=0.13u ng=7
XMNGB2 GB2 HC2 FB VSS sg13_lv_nmos w=150u l=0.13u ng=15  ; group 2
XMPGB2 GB2 HCB2 FB VDD sg13_lv_pmos w=150u l=0.13u ng=15
XMNGT2 GT2 HC2 FT VSS sg13_lv_nmos w=150u l=0.13u ng=15
XMPGT2 GT2 HCB2 FT VDD sg13_lv_pmos w=150u l=0.13u ng=15
XMNGB3 GB3 HC3 FB VSS sg13_lv_nmos w=300u l=0.13u ng=30  ; group 3
XMPGB3 GB3 HCB3 FB VDD sg13_lv_pmos w=300u l=0.13u ng=30
XMNGT3 GT3 HC3 FT VSS sg13_lv_nmos w=300u l=0.13u ng=30
XMPGT3 GT3 HCB3 FT VDD sg13_lv_pmos w=300u l=0.13u ng=30
XMNGB4 GB4 HC4 FB VSS sg13_lv_nmos w=300u l=0.13u ng=30  ; group 4
XMPGB4 GB4 HCB4 FB VDD sg13_lv_pmos w=300u l=0.13u ng=30
XMNGT4 GT4 HC4 FT VSS sg13_lv_nmos w=300u l=0.13u ng=30
XMPGT4 GT4 HCB4 FT VDD sg13_lv_pmos w=300u l=0.13u ng=30
XMNGB5 GB5 HC5 FB VSS sg13_lv_nmos w=150u l=0.13u ng=15  ; group 5
XMPGB5 GB5 HCB5 FB VDD sg13_lv_pmos w=150u l=0.13u ng=15
XMNGT5 GT5 HC5 FT VSS sg13_lv_nmos w=150u l=0.13u ng=15
XMPGT5 GT5 HCB5 FT VDD sg13_lv_pmos w=150u l=0.13u ng=15
XMNGB6 GB6 HC6 FB VSS sg13_lv_nmos w=48u l=0.13u ng=5  ; group 6
XMPGB6 GB6 HCB6 FB VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNGT6 GT6 HC6 FT VSS sg13_lv_nmos w=48u l=0.13u ng=5
XMPGT6 GT6 HCB6 FT VDD sg13_lv_pmos w=48u l=0.13u ng=5
XMNGB7 GB7 HC7 FB VSS sg13_lv_nmos w=6u l=0.13u ng=1  ; group 7
XMPGB7 GB7 HCB7 FB VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMNGT7 GT7 HC7 FT VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMPGT7 GT7 HCB7 FT VDD sg13_lv_pmos w=6u l=0.13u ng=1

* FINE SWITCHES
* The fine taps lie within one coarse step of each other and of VC, so their off devices see a few
* millivolts at most, and the widths can serve slow_cold at mid-scale: about 1.2 kohm for the two
* in series there.
XMNF0 FB LF0 GF0 VSS sg13_lv_nmos w=120u l=0.13u ng=12  ; fine tap to its group bus
XMPF0 FB LFB0 GF0 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF1 F1 LF1 GF0 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF1 F1 LFB1 GF0 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF2 F2 LF2 GF0 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF2 F2 LFB2 GF0 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF3 F3 LF3 GF0 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF3 F3 LFB3 GF0 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF4 F4 LF4 GF0 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF4 F4 LFB4 GF0 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF5 F5 LF5 GF0 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF5 F5 LFB5 GF0 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF6 F6 LF6 GF0 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF6 F6 LFB6 GF0 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF7 F7 LF7 GF0 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF7 F7 LFB7 GF0 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF8 F8 LF0 GF1 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF8 F8 LFB0 GF1 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF9 F9 LF1 GF1 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF9 F9 LFB1 GF1 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF10 F10 LF2 GF1 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF10 F10 LFB2 GF1 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF11 F11 LF3 GF1 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF11 F11 LFB3 GF1 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF12 F12 LF4 GF1 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF12 F12 LFB4 GF1 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF13 F13 LF5 GF1 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF13 F13 LFB5 GF1 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF14 F14 LF6 GF1 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF14 F14 LFB6 GF1 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF15 F15 LF7 GF1 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF15 F15 LFB7 GF1 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF16 F16 LF0 GF2 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF16 F16 LFB0 GF2 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF17 F17 LF1 GF2 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF17 F17 LFB1 GF2 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF18 F18 LF2 GF2 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF18 F18 LFB2 GF2 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF19 F19 LF3 GF2 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF19 F19 LFB3 GF2 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF20 F20 LF4 GF2 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF20 F20 LFB4 GF2 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF21 F21 LF5 GF2 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF21 F21 LFB5 GF2 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF22 F22 LF6 GF2 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF22 F22 LFB6 GF2 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF23 F23 LF7 GF2 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF23 F23 LFB7 GF2 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF24 F24 LF0 GF3 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF24 F24 LFB0 GF3 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF25 F25 LF1 GF3 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF25 F25 LFB1 GF3 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF26 F26 LF2 GF3 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF26 F26 LFB2 GF3 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF27 F27 LF3 GF3 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF27 F27 LFB3 GF3 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF28 F28 LF4 GF3 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF28 F28 LFB4 GF3 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF29 F29 LF5 GF3 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF29 F29 LFB5 GF3 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF30 F30 LF6 GF3 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF30 F30 LFB6 GF3 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF31 F31 LF7 GF3 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF31 F31 LFB7 GF3 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF32 F32 LF0 GF4 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF32 F32 LFB0 GF4 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF33 F33 LF1 GF4 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF33 F33 LFB1 GF4 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF34 F34 LF2 GF4 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF34 F34 LFB2 GF4 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF35 F35 LF3 GF4 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF35 F35 LFB3 GF4 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF36 F36 LF4 GF4 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF36 F36 LFB4 GF4 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF37 F37 LF5 GF4 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF37 F37 LFB5 GF4 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF38 F38 LF6 GF4 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF38 F38 LFB6 GF4 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF39 F39 LF7 GF4 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF39 F39 LFB7 GF4 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF40 F40 LF0 GF5 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF40 F40 LFB0 GF5 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF41 F41 LF1 GF5 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF41 F41 LFB1 GF5 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF42 F42 LF2 GF5 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF42 F42 LFB2 GF5 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF43 F43 LF3 GF5 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF43 F43 LFB3 GF5 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF44 F44 LF4 GF5 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF44 F44 LFB4 GF5 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF45 F45 LF5 GF5 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF45 F45 LFB5 GF5 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF46 F46 LF6 GF5 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF46 F46 LFB6 GF5 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF47 F47 LF7 GF5 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF47 F47 LFB7 GF5 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF48 F48 LF0 GF6 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF48 F48 LFB0 GF6 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF49 F49 LF1 GF6 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF49 F49 LFB1 GF6 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF50 F50 LF2 GF6 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF50 F50 LFB2 GF6 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF51 F51 LF3 GF6 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF51 F51 LFB3 GF6 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF52 F52 LF4 GF6 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF52 F52 LFB4 GF6 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF53 F53 LF5 GF6 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF53 F53 LFB5 GF6 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF54 F54 LF6 GF6 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF54 F54 LFB6 GF6 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF55 F55 LF7 GF6 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF55 F55 LFB7 GF6 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF56 F56 LF0 GF7 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF56 F56 LFB0 GF7 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF57 F57 LF1 GF7 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF57 F57 LFB1 GF7 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF58 F58 LF2 GF7 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF58 F58 LFB2 GF7 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF59 F59 LF3 GF7 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF59 F59 LFB3 GF7 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF60 F60 LF4 GF7 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF60 F60 LFB4 GF7 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF61 F61 LF5 GF7 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF61 F61 LFB5 GF7 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF62 F62 LF6 GF7 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF62 F62 LFB6 GF7 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNF63 FT LF7 GF7 VSS sg13_lv_nmos w=120u l=0.13u ng=12
XMPF63 FT LFB7 GF7 VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMNGF0 GF0 HF0 VC VSS sg13_lv_nmos w=360u l=0.13u ng=36  ; group bus to VC
XMPGF0 GF0 HFB0 VC VDD sg13_lv_pmos w=360u l=0.13u ng=36
XMNGF1 GF1 HF1 VC VSS sg13_lv_nmos w=360u l=0.13u ng=36
XMPGF1 GF1 HFB1 VC VDD sg13_lv_pmos w=360u l=0.13u ng=36
XMNGF2 GF2 HF2 VC VSS sg13_lv_nmos w=360u l=0.13u ng=36
XMPGF2 GF2 HFB2 VC VDD sg13_lv_pmos w=360u l=0.13u ng=36
XMNGF3 GF3 HF3 VC VSS sg13_lv_nmos w=360u l=0.13u ng=36
XMPGF3 GF3 HFB3 VC VDD sg13_lv_pmos w=360u l=0.13u ng=36
XMNGF4 GF4 HF4 VC VSS sg13_lv_nmos w=360u l=0.13u ng=36
XMPGF4 GF4 HFB4 VC VDD sg13_lv_pmos w=360u l=0.13u ng=36
XMNGF5 GF5 HF5 VC VSS sg13_lv_nmos w=360u l=0.13u ng=36
XMPGF5 GF5 HFB5 VC VDD sg13_lv_pmos w=360u l=0.13u ng=36
XMNGF6 GF6 HF6 VC VSS sg13_lv_nmos w=360u l=0.13u ng=36
XMPGF6 GF6 HFB6 VC VDD sg13_lv_pmos w=360u l=0.13u ng=36
XMNGF7 GF7 HF7 VC VSS sg13_lv_nmos w=360u l=0.13u ng=36
XMPGF7 GF7 HFB7 VC VDD sg13_lv_pmos w=360u l=0.13u ng=36

* MID-SCALE TAP TO VCF
XMNVCF T32 SEL VCF VSS sg13_lv_nmos w=60u l=0.13u ng=6
XMPVCF T32 SELB VCF VDD sg13_lv_pmos w=60u l=0.13u ng=6

* PINS
XMNPC VCPIN SELB VC VSS sg13_lv_nmos w=150u l=0.13u ng=15  ; 310 ohm at slow_cold, pin at 0.6 V
XMPPC VCPIN SEL VC VDD sg13_lv_pmos w=150u l=0.13u ng=15
XMNPF VCFPIN SELB VCF VSS sg13_lv_nmos w=150u l=0.13u ng=15
XMPPF VCFPIN SEL VCF VDD sg13_lv_pmos w=150u l=0.13u ng=15

.ends vk_dac
