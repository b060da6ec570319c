* vk_core
.include vk_fcn.sp
.include vk_stage.sp
.include vk_ilc.sp

.subckt vk_core VDD VSS VC VCF CLKS CLKSB CKIP CKIN CKQP CKQN IP_R IN_R QP_R QN_R
XFCN VDD VSS VC VCF CLKS CLKSB VBI VB vk_fcn

* RING, Q FED BACK CROSSED INTO I
XSI VDD VSS VBI VB QN_R QP_R IP_R IN_R vk_stage
XSQ VDD VSS VBI VB IP_R IN_R QP_R QN_R vk_stage
XLI VDD VSS CLKS IP_R IN_R CKIP CKIN vk_ilc
XLQ VDD VSS CLKS QP_R QN_R CKQP CKQN vk_ilc

* ESTIMATED WIRE LOADS
XWIP IP_R VSS cparasitic c=3f
XWIN IN_R VSS cparasitic c=3f
XWQP QP_R VSS cparasitic c=3f
XWQN QN_R VSS cparasitic c=3f
XWVBI VBI VSS cparasitic c=4f
XWVB VB VSS cparasitic c=4f
XWKIP CKIP VSS cparasitic c=3f
XWKIN CKIN VSS cparasitic c=3f
XWKQP CKQP VSS cparasitic c=3f
XWKQN CKQN VSS cparasitic c=3f
.ends vk_core
