# The tuning DAC and the prescaler inside the macro

Both blocks were wired into velkick_domains, the prescaler as its first cut of two CML dividers on a sixth supply strap (VDDF), the DAC between the pins
and the core's VC and VCF, and the prescaler on IP and IN with 5 fF of estimated wire on each. The
typ bench then ran at typ with vk_core extracted (signoff sim, one bench, one corner).

| netlist | typ bench at typ | note |
|---|---|---|
| the macro as committed | about 5.5 min | |
| with vk_div | 14.3 min | amp_min_mv 998 against 1051, energy 35.63 against 35.47 pJ |
| with vk_dac and vk_div | 4 of 10 VC search steps in 11 min | |
| with vk_dac, vk_div emptied | 4 steps in 5 min | the DAC is the slow part |
| with vk_div, vk_dac replaced by two 1 ohm resistors | 10 steps in 5 min | |
| with vk_dac and its string pulled to VSS while TSEL is low | 3 steps in 5 min | floating string nodes are not the cause |

The DAC holds about 440 transistors of its own and 80 logic cells from the kit, several times the
rest of the macro, and every bench of the macro pays for them at every time step, although its codes
never move there. The prescaler's slowdown was not traced.

Both blocks therefore stay outside the macro for now. The DAC has its own bench, `dac`, on the DAC
alone into the core's decoupling. The prescaler's first cut counted exactly at the bottom and top
of the range at every corner on the schematic, on the macro's outputs, but its bench and planted
fault add about 70 CPU minutes to CI, so it is not in the project yet. The calexit bench drives VC
through the pin at vdd code / 4096, which is the DAC's ideal transfer, so the search on codes and
the exit from CAL are run on transistors. Wiring the DAC in needs a decoder with far fewer devices,
or a netlist of the macro with the DAC's switches collapsed where TSEL is low, which the
specification's whole-circuit rule does not allow.
