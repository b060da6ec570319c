* vk_fcn
.subckt vk_fcn VDD VSS VC VCF CLKS CLKSB VBI VB

* TUNE DEVICES
* fine device in parallel at a fifteenth of the coarse width; long L for a gentle tuning slope
XMC TUNE VC VSS VSS sg13_lv_nmos w=2.4u l=0.26u ng=2
XMF TUNE VCF VSS VSS sg13_lv_nmos w=0.16u l=0.26u ng=1
* floor current, about 10 kohm, keeps the ring running at VC = 0.1 V
XRFLOOR TUNE VSS VSS rppd w=0.5u l=20u b=0

* SWITCH AND MIRRORS
* the switch sits above the tune devices, so their terminals stay near VSS between pulses
XMSW VBI CLKS TUNE VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMPD VBI VBI VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMPM VB VBI VDD VDD sg13_lv_pmos w=10u l=0.13u ng=5    ; 1:2.5 into the VB diode
XMND VB VB VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2

* PRECHARGE AND DISCHARGE
* VBI starts at VDD, so the tune path starts at full current and the bias slews fast
XMPRE VBI CLKS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMDIS VB CLKSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* DECOUPLING
* about 0.6 pF each, 6 ns with the 10 kohm DAC source
XCVC VC VSS cap_cmim w=20u l=20u
XCVCF VCF VSS cap_cmim w=20u l=20u
.ends vk_fcn
