# Buffer: input coupling and the ring's common mode

Runs: scratch transient of two buffers in antiphase at each corner, with the input common mode set
to 0.45 V, 0.7 V or VDD/2 - 30 mV, and the stab bench with the same input bias. All figures are from
the schematic.

## Large DC-coupled input stage
A 14u/28u input inverter reached 159 mV peak at slow_cold from 0.2 V peak at the input, but it put
79 fF on the ring node, where the ring is sized for a 10 fF stand-in. It also failed at the fast
corners. The input stage's offset current flows through the feedback resistor, so OUT moves by
gm1 times Rf times the input offset, about 20 times the offset here. At fast_hot with the input at
0.575 V, which is 85 mV below the stage's trip point, the operating point had MID at 1.0 V and OUT at
0.06 V, and the stab bench found no unity crossing.

## AC coupling
We then tried a cap_cmim of 12 by 12 um in front of a 10u/20u input stage, biased at VDD/2 either by
an rppd divider of two 1.7 kohm resistors across the stage's enable nodes or by a 2.2 kohm resistor
from MID. At slow_cold with 0.2 V peak at the input this gave 92 mV and 81 mV peak, against 164 mV
for the same stage DC coupled. The divider also drew 0.3 mA per buffer.

The bias resistor cannot be made large. Between pulses MID is clamped to VSS and the ring nodes are
held at VDD, so at each clock edge the coupling capacitor starts about 1 V away from its operating
charge. It must recover within the 0.3 ns turn-on, which limits the resistor to about 1 kohm for
100 fF. That resistor then loads the ring node through the capacitor and forms a high-pass that costs
15 to 25% at 4 GHz, and a resistor from MID is worse because MID swings in antiphase.

## What we kept
The input stays DC coupled, with a 2.5u/5u input inverter (13 fF at typ) and a 3.7 kohm feedback
resistor, so the offset gain is about three to four. The trip point is VDD/2 at every corner, as is the
ring's, and the ring's own nodes sat 20 to 40 mV below VDD/2 in a scratch run of the core at typ and
fast_hot.

| corner | input bias | mean OUT, 0.2 V in | peak per output, 0.2 V in | peak per output, 0.45 V in |
|---|---|---|---|---|
| typ | 0.45 V | 0.16 V | 143 mV | 317 mV |
| typ | 0.57 V | 0.49 V | 193 mV | 443 mV |
| typ | 0.70 V | 0.91 V | 214 mV | 360 mV |
| fast_hot | 0.45 V | 0.06 V | 36 mV | 332 mV |
| fast_cold | 0.45 V | 0.05 V | 28 mV | 335 mV |
| slow_cold | 0.70 V | 0.80 V | 60 mV | 143 mV |

The input was driven through 1 kohm at 4 GHz. At the fast corners an input bias of 0.45 V is 0.21 V
below the trip point and pins OUT near VSS at small swing, and the stab bench then prints no margin.
The buffer needs the ring's common mode within about 0.15 V of VDD/2.
