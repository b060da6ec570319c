# Charge dummies, calibration hold and tuning DAC: backed out of main

The work is kept on branch lock-part1 , on top of this tree.
It holds:
- two charge dummies in vk_fcn, gate on VC with source and drain on CLKSB, drawn and LVS clean,
  which bring the pulses within 0.03 to 0.17% of the carrier with VC held still and the carrier
  error after the VC search to 0.03 to 0.15% at every corner (typ bench, vk_core extracted);
- CAL in vk_startup, which holds the clock high inside the macro so that the ring runs continuously;
- vk_dac, the 12-bit subranging tuning DAC, with its generator and the dac bench (rows met at every
  corner on the schematic);
- the calexit bench, a search of the 12-bit code in CAL and the 17-symbol sequence after CAL falls
  (17 symbols, 0.6 to 2.7 degrees of phase error at every corner);
- the real-number model with TSEL, CAL, the codes and FDIV, and its Icarus bench.

The clean-clone CI run of that branch missed one row that was met before: top_carrier_mismatch,
4 of 20 mismatch samples at fast_cold without a carrier at VC = 1.1 V (none of 20 before). Every
other row held, and the crossings row at ss, 1.32 V, -20 C improved from 9 to 7 of 20. The run
took about 85 minutes on 8 cores, against 38 before, mostly for calexit and the dac bench with
its fault. A row once met must not be missed, and there was no time left for a second run, so
main stays at the last tree that passed. Whether the dummies or the calibration hold (which slows
the CLKSB rise at the turn-off edge) moves the top-of-range start is being run when this note
was written, and is to be settled before the branch lands again.
