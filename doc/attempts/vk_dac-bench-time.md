# vk_dac: the decoder's depth and the dac bench's run time

## What was tried

The first netlist selected each coarse segment and each fine tap through its own line: a NAND of
two predecoded lines and an inverter for each of the 64 lines of each code, five gates from a code
pin to a switch gate, with one switch in series on each path.

## What failed

A DC sweep of the 192 codes of the dac bench took 338 s at typ (31874 Newton iterations, about 165
a code change), and at slow_cold it had reached code 69 of 192 after 19 minutes. Scratch decks of
the same sweep, not kept in the project, ran the runs (schematic).

## Cause

ngspice with the kit's PSP models needs many iterations wherever a chain of gates flips. In a
scratch deck a chain of three inverters found its operating point in 12 iterations and a chain of
five in 138, and with 1000 iterations allowed the five did not converge on a DC step without gmin
stepping. The iterations did not depend on reltol, abstol or vntol. A transient that steps the
codes is no faster, since VC must then settle into its decoupling at every code.

## Fix

Each code now selects in two levels of eight, and a switch gate is at most three gates from its
code pin: a complement inverter, a NOR of three complements and an inverter. The whole bench took
88 to 330 s a corner on the shared machine (`signoff sim signoff/velkick.toml dac` at each corner,
schematic, fast_hot quickest and slow_hot slowest). Two switches in series on each path cost
output resistance, which the widths of the middle groups recover.
