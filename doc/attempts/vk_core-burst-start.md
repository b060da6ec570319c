# Core: first pulse of a burst

Runs: the powerup deck at typical with VC fixed at the value its search found, schematic, one
block file changed at a time. The figure is idle_phase_dev_deg, the phase of the pulse after 30 ns
of idle less that of the same symbol in a continuous run.

| change | idle_phase_dev_deg |
|---|---|
| none | -23.3 |
| SN and the latch tail nodes held at VDD while CLKS is low | -12.7 |
| VC decoupling 0.6 to 2.4 pF alone | -16.8 |
| both | -6.1 |
| both, with VC at 5.4 pF and VCF at 2.4 pF | -5.7 |
| both, and the bias supply switch's drain held at VSS while CLK is low | -1.3 |
| the last, with VC at 2.4 pF and VCF at 0.6 pF | -1.7 |

## Causes
- While CLK is low the NMOS starve device is off, so SN floats up through the stage NMOS, whose
  gates sit at VDD. The latch tail nodes float the same way. Their level at the edge set how fast
  the stage and the latch started.
- The bias supply switch's drain sinks through the diode towards VSS once the switch opens, over
  tens of ns, and the diode and the mirror start from that level at the edge.
- Each edge kicks a few fC into VC through the coarse tune device. In a continuous run the kicks
  add up on the 10 kohm source, and after 30 ns of idle they have drained away. With 2.4 pF the
  difference is small enough.

## Fix
Small PMOS devices gated by CLKS hold SN and the tail nodes at VDD, an NMOS gated by CLKSB holds the
switch's drain at VSS, and VC carries 2.4 pF. No static current flows in any of them while CLK is
low: the held nodes sit at the potential of the nodes they connect to. A bias node left to hold
its last value instead gave 19.9 degrees of preceding-symbol dependence at fast_hot, so VBI and VB
are still reset on every pulse.
