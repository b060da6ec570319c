* vk_core
.include vk_fcn.sp
.include vk_stage.sp
.include vk_ilc.sp

.subckt vk_core VDD VSS VC VCF CLKS CLKSB CKIP CKIN CKQP CKQN IP_R IN_R QP_R QN_R
XFCN VDD VSS VC VCF CLKS CLKSB VBI VB vk_fcn

* RING, Q FED BACK CROSSED INTO I
XSI VDD VSS VBI VB CLKS QN_R QP_R IP_R IN_R vk_stage
XSQ VDD VSS VBI VB CLKS IP_R IN_R QP_R QN_R vk_stage
XLI VDD VSS CLKS IP_R IN_R CKIP CKIN vk_ilc
XLQ VDD VSS CLKS QP_R QN_R CKQP CKQN vk_ilc
.ends vk_core
