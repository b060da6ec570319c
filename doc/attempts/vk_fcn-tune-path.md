# Control network: supply, kick and the crossing latch-up

Runs: scratch copies of the tune deck (8 ns pulses, VCF = 0.6 V) on vk_core as extracted at commit
62264f3, with the control network's extracted devices taken out and a candidate vk_fcn put in their
place (schematic, 5 fF on each new node). The extracted wiring on VBI, VB and the ring nodes stays.
"f" is the carrier from t0 + 5 ns to t1 - 0.1 ns and "early" from t0 + 1.0 to t0 + 2.0 ns. The kick
is the largest rise of VC inside the macro during the pulse over its value before the edge. Attempts A
to C2 and the start variants were not adopted. The short coarse device at the end of this note is
in design/vk_fcn.sp.

## The landed network, for reference

| point | f (GHz) | kick (mV) |
|---|---|---|
| slow_cold, VC = 0.7 V, 1.08 V | 3.983 | 4.1 |
| slow_cold, VC = 0.7 V, 1.18 V | 4.795 (+20.4%) | 4.8 |
| slow_cold, VC = 1.1 V | 4.653 | 3.1 |
| typ, VC = 0.5 V | 4.075 | 5.7 |
| ss, 1.32 V, -20 C, VC = 1.1 V | no carrier | |

## The ring with its bias held

To see what the ring does by itself, VBI and VB were driven from ideal sources (diagnosis only):
VDD - VBI held at VSG, and VB stepped with CLKS to a fixed level.

| corner, supply | VSG, VB (V) | f (GHz) |
|---|---|---|
| slow_cold, 1.08 / 1.18 / 1.32 V | 0.69, 0.60 | 2.687 / 2.816 / 2.812 |
| slow_cold, 1.08 / 1.32 V | 0.784, 0.651 | 3.890 / 4.910 (+26%) |
| typ, 1.2 / 1.3 V | 0.69, 0.60 | 5.343 / 5.658 (+5.9%) |
| slow_cold, 1.08 V | 0.71, 0.60 | 2.860 (+6.4% for +20 mV of VSG) |
| slow_cold, 1.08 V | 0.69, 0.63 | 2.998 (+11.6% for +30 mV of VB) |

At the drive that gives 4 GHz at slow_cold the starve devices are close to triode, and the ring
runs 26% faster at 1.32 V than at 1.08 V with its bias voltages unchanged. The plan expected the
ring's own delay to fall by about 8% per 100 mV at a fixed current. It does the opposite here, so a
bias current that does not follow the supply cannot by itself bring the supply-pushing figure to 5%.
The bias has to lower the starve drive as the supply rises, by about 40 mV on each gate from 1.08 to
1.32 V at slow_cold.

The same sources map the top of the range with the redrawn core. At slow_cold, VC = 1.1 V:
(0.84, 0.76) gives 4.605 GHz, (0.86, 0.73) 4.583 GHz and (0.88, 0.75) 4.689 GHz. At ss, 1.32 V,
-20 C every point tried holds a carrier: (0.94, 0.82) 7.459, (0.96, 0.78) 7.351, (0.98, 0.80) 7.504
and (1.00, 0.76) 7.334 GHz. The landed network settles at (1.04, 0.80) there and latches, so the
settled window is wider than the older map of the schematic core (doc/attempts/vk_fcn-lean-bias.md)
suggested. A start from rest still decides the latch, because the ideal sources hold VBI from the
edge on.

## Attempt A: saturated tune device, NMOS level and a saturated sink on VBI
The tune device (4u/0.5u) pulls on a PMOS diode VX (64u); VX is mirrored 1:1 into an NMOS diode VN
(8u), and an 80u NMOS on VN sinks the landed VBI diode. VB is mirrored from VBI as landed.

| point | f (GHz) | kick (mV) |
|---|---|---|
| slow_cold, VC = 0.7 V, 1.08 / 1.18 V | 2.689 / 3.419 (+27%) | 1.1 |
| slow_cold, VC = 1.1 V | 3.772 | 1.2 |
| ss, 1.32 V, -20 C, VC = 0.9 / 1.1 V | 6.143 / 6.808 | 1.6, 1.7 |

The kick falls to a quarter and the crossing holds a carrier, but the top at slow_cold is 3.8 GHz
and the supply dependence is worse than landed. VN sits a few tens of mV above threshold, so the
sink works in weak inversion, and the 12 mV that VN gains from 1.08 to 1.18 V through the
minimum-length mirror moves its current by a third. At the crossing the carrier starts at 1.46 to
1.64 V of envelope and settles below half of that, so the tune bench reads no carrier there.

## Attempt B: the same with long mirrors
As A, with the VX mirror at L = 0.5 um and the VN diode and sink at L = 0.26 um (widths scaled).
At slow_cold, VC = 0.7 V: 3.894 GHz at 1.08 V and 4.728 GHz at 1.18 V (+21%), as landed. A DC
sweep of the network alone shows the reference current constant within a few percent, and the
rise again comes from VN in weak inversion. VN also settles late: 0.48 V at t0 + 1 ns against
0.52 V.

## Attempt C: VB first, VBI sunk by an NMOS on VB
The tune device pulls on a PMOS diode VX (96u); VX is mirrored 1:4 into the VB diode (32u), and an
84u NMOS on VB sinks the VBI diode (128u). The sink's gate sits at VB, with 0.2 to 0.3 V of
overdrive, so it holds its current down to VBI = 0.2 V.

| point | f (GHz) | early (GHz) | kick (mV) |
|---|---|---|---|
| slow_cold, VC = 0.7 V, 1.08 / 1.18 V | 3.143 / 3.782 (+20%) | | 1.3, 1.4 |
| slow_cold, VC = 1.1 V | 4.310 | 4.312 | 1.7 |
| ss, 1.32 V, -20 C, VC = 0.9 / 1.1 V | 6.463 / 7.177 | 6.390 / 7.169 | 1.8, 2.0 |

The crossing holds a carrier at VC = 1.1 V (VBI 0.38 V, VB 0.76 V) and the kick is a third of the
landed one. The top at slow_cold misses 4.5 GHz by 0.19 GHz, and VB settles late: 0.28 V at
t0 + 1 ns against 0.62 V. At the edge the VX diode charges its node with the whole supply across it,
VX overshoots to 0.5 V, the VB mirror stays nearly off, and the small tune current then takes about
2 ns to bring VX down. The supply dependence at VC = 0.7 V is unchanged: at ss, -20 C the PMOS
diodes need 0.7 to 0.9 V, so at 1.08 V the VC device has too little drain voltage to saturate
near the top of the range.

## Attempt C2: C with a stronger reference
Tune device 8u/0.5u, VX mirror 1:2.7 (96u into 256u), VB diode 24u.

| point | f (GHz) | early (GHz) | kick (mV) |
|---|---|---|---|
| slow_cold, VC = 0.7 / 1.1 V | 4.722 / 4.912 | 4.711 / 4.887 | 2.2, 2.5 |
| ss, 1.32 V, -20 C, VC = 1.1 V | 8.082 | 8.081 | 3.4 |
| typ, VC = 0.5 / 0.7 V | 6.514 / 7.455 | 6.366 / 7.450 | 2.4, 3.1 |

Both ends of the range hold: 4.91 GHz at slow_cold and a sustained 8.08 GHz at the crossing, with
VB at 0.91 V, far outside the latch region of the older map. The start is still wrong. The carrier
rings up to more than twice its settled envelope in the first nanosecond, so the tune bench's rule
(crossings at half of the pulse's peak envelope) reads no carrier at any point, and at typ the first
nanosecond of the window runs 2.3% slow while VB settles. The kick is back to half of the landed one.

## The start at ss, 1.32 V, -20 C
Three further changes to the landed network were run at VC = 1.1 V, each alone:

| change | ss, 1.32 V, -20 C | fast_cold | slow_cold |
|---|---|---|---|
| VBI precharged to VDD instead of VSS | 7.63 GHz, sustained | no carrier after 0.4 ns | 4.653 GHz |
| VBI precharged to an ideal 0.3, 0.5 or 0.7 V (diagnosis only) | 7.63 GHz, sustained | 11.14 GHz | |
| 0.15 pF cmim from CLKS to VBI (VBI lifted by about 0.25 V at the edge) | 7.63 GHz, sustained | 11.14 GHz | 4.653 GHz |
| no precharge, VBI held on its own capacitance between pulses (second of two pulses) | no carrier after 0.35 ns | 11.14 GHz | 4.653 GHz |

Every variant settles at the same point as the landed network (VDD - VBI = 1.04 V, VB = 0.80 V at
the crossing). With ideal sources held from the edge on, that point latches, and so do (1.00, 0.80)
and (1.04, 0.76), while (1.00, 0.76) and (0.98, 0.80) oscillate. The crossing sits in a bistable
band, and the start decides which state the ring takes. A start with the PMOS starve devices weak
(VBI lifted at the edge) reaches the oscillation, but fast_cold then latches when VBI starts at VDD.

A sustained carrier is not enough for the tuning rows. The carrier starts at 1.1 to 1.25 V of
envelope in the first 0.3 ns, while VB is still rising and the carrier runs slower than it will,
and at 7.6 GHz it settles at 0.56 V, behind the buffers' roll-off. The ratio is 2.16 to 2.21, and
the rule that counts only crossings at half of the pulse's largest envelope then reads no carrier.
With the 0.15 pF capacitor the slow_cold top also starts at 2.12 times its settled envelope (1.75
with the landed network). With the bias held from the edge on, the same points start within 1.02 to
1.10 of their settled envelope, so the start peak belongs to the bias start, not to the ring.

Holding VBI between pulses (the last row) lowers the start peak at slow_cold from 1.75 to 1.38
times the settled envelope at VC = 1.1 V and from 2.0 to 1.63 at 0.7 V, because the PMOS side no
longer starts fully on. It does not hold the crossing, since the settled point itself is inside the
bistable band.

## What the crossing needs
The settled drive at the top must stay below about VDD - VBI = 0.98 V and VB = 0.77 V at 1.32 V
while reaching about 0.86 to 0.92 V and 0.73 V at 1.08 V. From 1.08 to 1.32 V that allows +0.08 V
on VDD - VBI and +0.04 V on VB; the landed network moves them by +0.12 and +0.08 V, because the
tune device sinks the VBI diode in triode with 0.16 V across it. DC sweeps of the network alone
show that reshaping the VB mirror (L = 0.26 um, source degeneration, a wider VB diode) moves VB
by +0.066 to +0.075 V and the VBI side not at all. A sink that saturates at 0.16 V needs a level
shift between the VBI diode's drain and its gate, so that the tune device sees about 0.7 V of drain:
for example the diode's gate driven through a source follower or through a resistor carrying a
fixed current. The follower closes a second loop around the diode that needs compensation against
1 pF on VBI, and the resistor costs about 2 mA for a 250 ps time constant; neither was built.

## Adopted: a short coarse device
The coarse tune device of the landed network was 38.4 um at L = 0.26 um. At L = 0.13 um the kit's
NMOS has a much higher threshold (at ss, -20 C, 0.2 V of drain and W/L = 10: 0.6 nA at 0.3 V of
gate against 42 nA at L = 0.26 um, and 215 against 408 uA at 1.1 V). With the same sink in the
same place, its overdrive at VC = 1.1 V is small enough that it nearly saturates once VBI rises at
1.32 V. A DC sweep of the network alone gives, at VC = 1.1 V, VDD - VBI and VB of 0.889 and 0.700 V
at 1.08 V and 0.959 and 0.763 V at 1.32 V (landed: 0.924, 0.713 and 1.041, 0.795), inside the
oscillating part of the bistable band at the crossing. Three more changes came with it:
- The short device is off below about 0.5 V at ss, -20 C, so the curve was flat from 0.1 to 0.3 V
  (+0.2 MHz) and the ring at the floor current alone ran at 0.83 GHz with 37 degrees of quadrature
  error. A 3u/1u device beside it, with its low threshold, and a floor resistor of 3.6 um instead
  of 4.25 um give +1.9 MHz and 1.02 GHz with 0.4 degrees there.
- The start peak stood at 1.9 to 2.0 times the settled envelope at the top of the range. A 0.3 pF
  cmim from CLKS to VB lifts VB at the edge, so that the NMOS starve devices pull their source
  node down from VDD within the first period. It brings the ratio to 1.6 to 1.8 (0.1 pF: 1.75 to
  1.95).
- 25.6 um latched at the crossing with the capacitor in place, and 24 um and 23 um held it
  (7.42 and 7.38 GHz) in these scratch runs. Drawn and extracted, 23 um latched there, while 21 um
  held it at 7.29 GHz with the start at 1.63 times the settled envelope (20 um: 7.23 GHz). 21 um
  is drawn, at 4.538 GHz at slow_cold and 4.563 GHz at slow_hot, against 4.574 and 4.597 GHz at
  23 um. Removing the capacitor at 23 um also held the crossing, at 1.91 times the settled
  envelope.

Scratch figures with the 23 um candidate in the extracted core (typ bench at the corner, hybrid
as above):

| corner | f_err_pct | vc_kick_mv | pulse_offset_pct | kvco_ghz_per_v | energy_pj |
|---|---|---|---|---|---|
| typ | 0.54 (landed 0.72) | 4.77 (5.81) | 1.02 (1.34) | 13.8 (14.7) | 35.15 (34.43) |
| slow_hot | 0.12 | 3.46 | 0.25 | 4.66 | 26.68 |
| slow_cold | 0.12 | 3.17 | 0.26 | 5.23 | 26.57 |
| fast_hot | 0.49 | 5.97 | 0.85 | 9.44 | 49.65 |
| fast_cold | 0.78 (1.16) | 6.06 (7.44) | 1.38 (2.02) | 14.98 | 49.30 |

Every row of the specification held in these runs. The energy at typ rises by 0.7 pJ: the start
network charges the capacitor at every edge (0.4 pJ), and the faster start runs the ring and the
latches at full swing for longer. A VB branch at three quarters (MPM 96 um, VB diode 48 um) gives
back 0.9 pJ (34.19 pJ at typ) with the capacitor in place, but the start ratio at the top returns
to 1.91 to 1.97, so it was not taken. The kick falls by a fifth only, because the long low-end
device has as much gate area as the short one.

## What is still open
What the attempts show for the rows that stay open:
- A bias current that does not follow the supply cannot meet the supply-pushing target at the slow
  corners, because the ring itself runs 26% faster from 1.08 to 1.32 V at a fixed gate drive there.
  The bias must lower the drive with the supply, by about 40 mV on VSG and on VB.
- At ss, -20 C no PMOS diode leaves the VC device enough drain voltage to saturate at the top of the
  range at 1.08 V. Supply independence near the 4.0 GHz point is possible (VC of 0.5 to 0.7 V), and
  at the top the current need only stop growing, which the VB-first arrangement of C and C2 does.
- Every mirror chain that starts from rest overshoots: the first diode charges its own node with the
  whole supply across it. The next step is a start that approaches the settled point from the weak
  side with VB fast, for example C2's chain with VX precharged near its settled level and a short
  boost on the VB diode, and a small term that lowers VB as the supply rises.
- A tune device of a quarter of the landed gate area in saturation cuts the kick to a third
  (A, C), not to the 0.2 mV that the lock budget asks for at 19 GHz/V. A dummy device or a still
  smaller reference current is needed as well.
