# vk_symreg: data inputs merged with the outputs

## What was tried

The subcircuit used the port list VDD VSS CLKOFF B0 B1 RST_N b0 b0b b1 b1b.

## What failed

ngspice folds node names to lower case, so B0 and b0 are the same formal node. A small scratch check deck
with duplicate formal names (not kept in the project) showed that the subcircuit's node is tied to the
first actual of that name and the second actual is left unconnected. In vk_symreg this ties each
flip-flop output to its own D input and leaves the b0 and b1 outputs floating.

## Cause

Case folding in ngspice. The same clash applies to any netlist that holds a net B0 and a net b0.

## Fix

The data inputs are named D0 and D1. The port order is unchanged, so instances connect as before.
A netlist one level up must also keep the macro pins B0 and B1 apart from the register outputs,
for example by naming the internal nets after their function.
