# vk_dac: off switches on a rail tap turn a coarse step negative at fast_hot

## What was tried

The coarse switches had one size in every group of eight taps: 100 um for a tap switch and 300 um
for a bus switch, as slow_cold needs in the middle groups, where both devices of a gate are near
threshold. The pin gates were 300 um.

## What failed

In `signoff sim signoff/velkick.toml dac --corner fast_hot` (schematic) VC fell by 4.18 mV from
code 31,63 to 32,0, which is 13 fine steps down. VCF, which hangs from tap 32, moved by 17 mV over
the coarse codes. Typ, slow_cold and slow_hot were monotonic on the same netlist.

## Cause

With the low three bits at 0 every idle group bus connects to the lowest tap of its group, so the
bus of group 0 sits on VSS. Its bus switch is then an off NMOS with its source on VSS and no
negative gate drive, and at fast_hot, 85 C it leaks about 1.2 nA per um. The PMOS of group 7 does
the same on the string top with the low bits at 7. Some hundreds of nanoamperes from the selected path into these buses flow through the 2.6 kohm of
a middle tap and move it by millivolts, and the amount changes exactly where the low bits wrap,
at the step from code 31 to 32. A switch in a middle group does not leak, since its off devices
then have a negative gate drive.

## Fix

The widths follow the group's voltage. Groups 3 and 4 keep 100 and 300 um, and groups 0 and 7,
where one device of a gate is fully on, drop to 4 and 6 um for both switches. With 12 and 24 um
for the outer bus switches the step from 31,63 to 32,0 was 0.094 mV, 0.30 of a fine step, at
fast_hot. With 4 and 6 um it is 0.274 mV (0.86 of a fine step), and the smallest step at every
corner is 0.27 to 0.33 mV (the same command at each corner, schematic). Narrow outer groups raise
the drop across the coarse switches there, so the step at the end of a fine span grows to 4 to 12
fine steps near the rails at the slow corners, outside the codes where any corner finds 4.0 GHz.
