# Buffer: gain into the real load

Runs: scratch transient of two buffers in antiphase (4 GHz sources through 1 kohm, EN pulsed for
2 ns), scratch AC of the load inverter alone, and the stab bench. All figures are from the
schematic.

## First cut was a factor of six short
The first cut had a 2u/4u input inverter, a 6u/12u output inverter, about 1 kohm of rppd feedback
and enable devices as wide as the inverter devices. At typ with 0.2 V peak from the source it gave
24 mV peak at each output, against about 140 mV needed. The loop was stable (104 deg at 1.07 GHz).

The load is much heavier than its 30 fF suggests. The load inverter sits at its own trip point,
because OUT rests at VDD/2, so its gate-drain capacitance is multiplied by its full gain. Seen from
OUT at typ it is 234 fF at 0.5 GHz, and 61 fF in parallel with 2.1 mS at 4 GHz. The output stage
therefore has to deliver about 0.45 mA peak for 140 mV, and the transimpedance has to be several
kohm.

We raised the feedback resistor to about 3.7 kohm and widened the output inverter until more width
only loaded MID.

## Enable devices degenerate the inverters
The series enable devices sit in the sources of both inverters, and at slow_cold their on-resistance
is comparable to 1/gm. With a 10u/20u input stage, 0.2 V peak driven at the input and the enable
devices at 1x, 2x and 3x the inverter width, slow_cold gave 119, 152 and 166 mV peak. The input
stage now has 5x enable devices and the output stage 3x. Going from 3x to 5x on the output stage
added under 5% and doubles its load on ENB.

## Wide single fingers
A 24u/48u inverter drawn as single fingers tripped at 0.47 V at typ, against 0.60 V for the same
widths in fingers of about 3 um. The wide single PMOS finger lost drive in the model. Every device
in the buffer now uses fingers of 3 um or less.
