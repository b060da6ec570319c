# Ring: loop gain and common mode

Runs: scratch transient of vk_fcn, two vk_stage and two vk_ilc with ideal tail clocks and 10 fF
standing in for each buffer input, tt, 1.2 V, 27 C, schematic.

## No oscillation with 2 kohm feedback
The first cut had 4u/2u inverters, 1 um latch devices and rppd feedback of about 2 kohm. A tail order
kicked the ring, and the kick died within 1 ns. The feedback resistor loads each ring node, and with a
two-stage ring the latch is what supplies the phase and gain that the single-pole inverters lack. We
raised the feedback resistor to about 8.5 kohm and the latch devices to a quarter of the inverter
width. The ring then ran at 4.1 to 4.7 GHz with 1.8 V peak-to-peak differential swing.

## Common-mode latch-up
With larger starve devices (64u/32u) or a weaker latch, the ring settled with all four nodes at about
0.15 V or 0.9 V and no swing. The common-mode path through two inverting stages is non-inverting with
a gain above one, so it latches unless the shared starve devices limit the current. The starve devices
must therefore stay in saturation over the tuning range. We kept 32u/16u starve devices and limited
the tune current with a 2.4 um coarse device.

## Top of the tuning range
At VC = 1.1 V the typical ring reaches about 4.8 GHz, against the 6.5 GHz that the tuning budget
asks for at typical. Halving the stand-in buffer load raised it to 5.2 GHz. This stays open under the
tuning_high row until the ring is resized with the real buffer input.
