* velkick
.include vk_startup.sp
.include vk_symreg.sp
.include vk_core.sp
.include vk_buf.sp

.subckt velkick VDD VSS CLK B0 B1 RST_N VC VCF VDT IP IN QP QN
XALL VDD VDD VDD VDD VDD VSS CLK B0 B1 RST_N VC VCF VDT IP IN QP QN velkick_domains
.ends velkick

* SUPPLY DOMAINS
* One strap a block, joined at the supply pin. The benches feed each strap alone, so that the
* supply current splits by block: VDD the stages, VDDL the latches, VDDB the control network,
* VDDS the start-up network and the register, VDDO the buffers and the decoupling.
.subckt velkick_domains VDD VDDL VDDB VDDS VDDO VSS CLK B0 B1 RST_N VC VCF VDT IP IN QP QN
* ngspice folds case, so the register outputs are named bit0 and bit1, apart from the pins B0 and B1
XSTART VDDS VSS CLK VDT bit0 bit0b bit1 bit1b CLKS CLKSB CLKOFF CKIP CKIN CKQP CKQN vk_startup
XREG VDDS VSS CLKOFF B0 B1 RST_N bit0 bit0b bit1 bit1b vk_symreg
XCORE VDD VDDL VDDB VSS VC VCF CLKS CLKSB CKIP CKIN CKQP CKQN IP_R IN_R QP_R QN_R vk_core

* OUTPUT BUFFERS
XBIP VDDO VSS CLKS CLKSB IP_R IP vk_buf
XBIN VDDO VSS CLKS CLKSB IN_R IN vk_buf
XBQP VDDO VSS CLKS CLKSB QP_R QP vk_buf
XBQN VDDO VSS CLKS CLKSB QN_R QN vk_buf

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
XCDEC1 VDDO VSS cap_cmim w=30u l=30u
XCDEC2 VDDO VSS cap_cmim w=30u l=30u
XCDEC3 VDDO VSS cap_cmim w=30u l=30u
XCDEC4 VDDO VSS cap_cmim w=30u l=30u
.ends velkick_domains
