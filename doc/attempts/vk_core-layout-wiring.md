# vk_core layout: wiring capacitance on the ring nodes

Runs: `make layout extract` (Magic, capacitance only) and the core's ring bench of
signoff/vk_core.toml at every corner, one 8 ns pulse at VC = 1.1 V with the schematic neighbours.

## First cut
The devices were placed in rows from a central spine zone outwards, with metal2 stubs to metal3
channel tracks, metal4 spines and metal5 jumpers for the crossed ring nets. Each ring node carried
143 to 154 fF of wiring, VBI 158 fF and VB 101 fF, and the tail lines CKIP and CKQP 13.2 fF against
9.0 fF on CKIN and CKQN. The largest parts were the latch cross-coupling between IP_R and IN_R
(42 fF), about 25 fF to SP and 18 fF to SN. The ring ran at 2.5 GHz at slow_cold and 4.1 GHz at
typical, against 4.6 and 7.2 GHz with the schematic core.

## Second cut
The ring nets stay in one channel between the PMOS and NMOS rows, with the feedback resistors in
that channel, and no ring net runs in a spine. Straps of minimum width run over the diffusion,
sources go to the taps in metal1, and contacts cover half of each finger. The shorter ring tracks
are lengthened to the longest, so that the four nodes differ by 1.2 fF.

| net | first cut | second cut |
|---|---|---|
| IP_R, IN_R, QP_R, QN_R | 143 to 154 fF | 34.1 to 35.3 fF |
| VBI | 158 fF | 77 fF |
| VB | 101 fF | 49 fF |
| SP, SN | 111 to 180 fF | 25 to 29 fF |
| tail lines | 9.0 to 13.2 fF | 3.5 to 4.1 fF |

The ring bench then gives 4.10 GHz at both slow corners, 6.61 GHz at typical, 9.39 and 10.00 GHz at
the fast corners. With the capacitance on the four ring nodes taken out of the extracted netlist it
gives 4.80 GHz at slow_cold, so the whole loss sits on the ring nodes. About 20 fF of each node's
34 fF lies inside the device generators' own cells (finger metal1, gate bars and poly), by an
estimate from the extraction's area and edge values, so further wiring work alone cannot reach
4.5 GHz. The rows that need it stay open with this figure, and the next step is in the schematic:
fewer devices on each ring node.
