* vk_core
.include vk_fcn.sp
.include vk_stage.sp
.include vk_ilc.sp

* VDD feeds the stages, VDDL the latches and VDDB the control network. They are separate straps
* inside the core and join at the macro's supply, so that each block's current can be measured.
.subckt vk_core VDD VDDL VDDB VSS VC VCF CLKS CLKSB CKIP CKIN CKQP CKQN IP_R IN_R QP_R QN_R
XFCN VDDB VSS VC VCF CLKS CLKSB VBI VB vk_fcn

* RING, Q FED BACK CROSSED INTO I
XSI VDD VSS VBI VB CLKS QN_R QP_R IP_R IN_R vk_stage
XSQ VDD VSS VBI VB CLKS IP_R IN_R QP_R QN_R vk_stage
XLI VDD VDDL VSS CLKS IP_R IN_R CKIP CKIN vk_ilc
XLQ VDD VDDL VSS CLKS QP_R QN_R CKQP CKQN vk_ilc
.ends vk_core
