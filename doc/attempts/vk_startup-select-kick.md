# vk_startup: TG gate lines kicked by the clock edges

## What was tried

The mux TGs took their gates straight from the register outputs b0, b0b, b1 and b1b, as the
block diagram shows. The register drives them through the output stage of the kit flip-flop.

## What failed

In a schematic run of a scratch bench of vk_startup with vk_symreg at typ (not kept in the project) the gate lines moved by
about 0.4 V at every rising clock edge (b0 from 1.2 V down to 0.81 V, b0b from 0 V down to
-0.34 V). The TGs lost most of their drive and the tail lines rose in 77 to 93 ps.

## Cause

Both mux inputs swing by the full supply at each edge. The channel charge of the TGs that are on
returns through their gates, and a flip-flop output of about 1 um width cannot hold a line of
about 25 fF against it within tens of picoseconds.

## Fix

vk_startup now regenerates the select lines locally. b0 and b0b (b1 and b1b) each drive one
inverter of 3 um / 6 um, and each select line carries a MIM capacitor of about 0.1 pF. The kick
fell to 63 to 81 mV over the corners and the lines settle well before the next edge (scratch
bench at the five corners, schematic).
