# vk_startup: holding the clock high for calibration

CAL must hold the macro as a high clock does, with the pin's clock still running. In vk_startup
three inverters take the pin: the CLKSB inverter and the two halves of the skew pair. Each gets a
pull-down on CAL and a series PMOS on CAL in its pull-up. The series devices sit on the turn-off
edge, which the turn_off row and the energy both watch.

Runs: the typ bench, scratch copies of its run folder with vk_startup edited (vk_core extracted).
Without CAL the figures are off_ns 0.265 ns and energy 34.91 pJ at typ.

| version | corner | off_ns | energy (pJ) | outcome |
|---|---|---|---|---|
| series PMOS twice the pull-up's width, CAL device on the VDD side | typ | 0.327 | 35.67 | slower turn-off, +0.8 pJ |
| four times the width | typ | 0.306 | 35.29 | |
| four times, skew pair only | typ | 0.264 | 34.99 | the CLKSB inverter carries the cost |
| four times, CLKSB only | typ | 0.307 | 35.22 | |
| CLKSB pull-up 48 um with a 128 um series device, skew pair four times | typ | 0.249 | 34.90 | no cost at typ |
| the same | slow_cold | | | "timestep too small" at 21 ns on the buffers' strap, every time |
| the same with 120 or 160 um, 16 fingers, 0.15 pF on the series node, or one rail for all three | slow_cold | | | the same failure |
| the skew pair alone gated | slow_cold | | | runs |
| CLKSB's series device on the output side, the CLK device on VDD | slow_cold | 0.398 | 26.87 | runs; 0.293 ns and 26.09 pJ without CAL |
| the same | typ | 0.290 | 35.47 | 0.270 ns and 35.03 pJ without CAL (with the charge dummies) |

The failure was not traced to a circuit fault: it appears only when the CLKSB pull-up has its CAL
device between the CLK device and VDD, at slow_cold, at the first edge after the first symbol
change. We draw the CAL device on the output side, which costs the turn-off edge the charge of the
series node, about 0.4 pJ at typ and 0.8 pJ at slow_cold, and 20 ps (typ) to 100 ps (slow_cold)
of turn-off.
