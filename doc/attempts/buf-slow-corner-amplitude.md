# Buffer: amplitude at the slow corners from a small ring swing

Runs: scratch transient of two buffers in antiphase, 4 GHz sources through 1 kohm, input bias
VDD/2 - 30 mV, and scratch sweeps of the stage widths and the feedback resistor at slow_cold. All
figures are from the schematic.

## What was tried
We looked for sizes that give 140 mV peak per output at slow_cold from 0.2 V peak at the ring node.
The sweeps covered input inverters of 2u to 14u (NMOS, PMOS twice as wide), output inverters of 6u
to 60u and feedback resistors of 1 to 7 kohm.

## What failed
With an input stage that keeps the ring node near its 10 fF stand-in, no combination passed 70 mV
at slow_cold. The buffer as kept gives:

| corner | 0.2 V in | 0.45 V in |
|---|---|---|
| slow_cold | 32 mV | 147 mV |
| slow_hot | 60 mV | 170 mV |
| typ | 193 mV | 443 mV |

Input inverters of 10u/20u and wider, with 50 fF or more on the ring node, reached 150 to 200 mV
at slow_cold from 0.2 V, but they failed the common-mode range at the fast corners (see
buf-input-coupling.md).

## Cause
At ss, 1.08 V, both devices of an inverter biased at VDD/2 are in weak inversion. A 6u/12u inverter
at its trip point carries 13 uA at slow_cold against 189 uA at typ, and its gm falls by six. Each
stage then has a gain near one at 4 GHz into its load, and a small input cannot switch it. With
0.45 V peak the input stage swings into strong inversion on each half cycle and the output passes
140 mV.

## Outcome
The buffer is kept at 13 fF input capacitance. It needs at least about 0.4 V peak on each ring node
at the slow corners, so the ring's swing there has to be checked once the ring is sized with this
input load. At 0.2 V peak the differential amplitude at slow_cold would be about 65 mV, against the
specification's 200 mV.
