* velkick
.include vk_startup.sp
.include vk_symreg.sp
.include vk_core.sp
.include vk_buf.sp

* ngspice folds case, so the register outputs are named bit0 and bit1, apart from the pins B0 and B1
.subckt velkick VDD VSS CLK B0 B1 RST_N VC VCF VDT IP IN QP QN
XSTART VDD VSS CLK VDT bit0 bit0b bit1 bit1b CLKS CLKSB CLKOFF CKIP CKIN CKQP CKQN vk_startup
XREG VDD VSS CLKOFF B0 B1 RST_N bit0 bit0b bit1 bit1b vk_symreg
XCORE VDD VSS VC VCF CLKS CLKSB CKIP CKIN CKQP CKQN IP_R IN_R QP_R QN_R vk_core

* OUTPUT BUFFERS
XBIP VDD VSS CLKS CLKSB IP_R IP vk_buf
XBIN VDD VSS CLKS CLKSB IN_R IN vk_buf
XBQP VDD VSS CLKS CLKSB QP_R QP vk_buf
XBQN VDD VSS CLKS CLKSB QN_R QN vk_buf

* ESTIMATED WIRE LOADS
XWBIP IP_R VSS cparasitic c=4f
XWBIN IN_R VSS cparasitic c=4f
XWBQP QP_R VSS cparasitic c=4f
XWBQN QN_R VSS cparasitic c=4f
XWOIP IP VSS cparasitic c=5f
XWOIN IN VSS cparasitic c=5f
XWOQP QP VSS cparasitic c=5f
XWOQN QN VSS cparasitic c=5f

* SUPPLY DECOUPLING
* about 5 pF; the buffers draw their current in 125 ps bursts
XCDEC1 VDD VSS cap_cmim w=30u l=30u
XCDEC2 VDD VSS cap_cmim w=30u l=30u
XCDEC3 VDD VSS cap_cmim w=30u l=30u
XCDEC4 VDD VSS cap_cmim w=30u l=30u
.ends velkick
