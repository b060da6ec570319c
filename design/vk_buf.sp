.subckt vk_buf VDD VSS EN ENB IN OUT
XIN VDD VSS EN ENB IN MID vk_bufin
XOUT VDD VSS EN ENB MID OUT MID vk_bufout
.ends vk_buf
