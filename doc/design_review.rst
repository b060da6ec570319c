Design review
=============

The plan was read against the requirements before any circuit was drawn, by working concrete cases
through it at the worst corner. Nine faults held. Each fix is in the circuit or in the benches, and
the last column names what shows it. Rows marked "not yet run" are open items in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The frequency window of a 2 ns pulse is 0.9 ns. Three rising crossings are sure only above
       3.33 GHz, so the low tuning point and low VC search steps read by chance.
     - blocks tuning_low
     - Tuning figures and every VC search step use one pulse with CLK high for 8 ns.
     - ``tests/test_measure.py`` (2.8 GHz fails in 2 ns, reads 2.800 GHz in 8 ns); bench ``tune``
       prints f_lo_ghz at every corner.
   * - R2
     - Gated buffers leave their outputs floating on about 80 fF, so the envelope holds its last value
       and off_ns never exists.
     - blocks turn_off
     - While EN is low, NMOS clamps hold each buffer's inner node and output at VSS.
     - Bench ``typ`` (off_ns); bench ``powerup`` (idle_out_mv, vI and vQ while idle).
   * - R3
     - An amplitude taken as the mean of abs(vI) reads 2/pi of the peak, 178 mV for a 280 mV design.
     - misses amplitude
     - Amplitude is half the peak-to-peak value of each settled carrier period, averaged.
     - ``tests/test_measure.py`` (a 300 mV sinusoid reads 300 mV within 1%).
   * - R4
     - A one-period envelope window smears an abrupt stop by 100 to 225 ps, so a 0.35 ns turn-off
       reads up to 0.575 ns.
     - misses turn_off
     - Half-period centred window, 61 ps of smear; budgets set on the windowed envelope.
     - ``tests/test_measure.py`` (a burst stopped at t1 + 0.20 ns reads 0.261 ns within 5 ps).
   * - R5
     - Clocked by CLKSB, the symbol register can change b0 while CLK- is still high at fast_cold, and a
       tail line gets a runt pulse at turn-off.
     - costs turn_off, preceding_symbol
     - The register is clocked by CLKOFF = NOR(CLK+, CLK-).
     - ``vk_startup`` and ``vk_symreg`` block runs at every corner (tail lines stay under 0.1 V after
       their fall); bench ``typ`` at fast_cold.
   * - R6
     - A 2.8 to 5.8 GHz typical span misses 3.5 GHz at fast and 4.5 GHz at slow, and the VC search would
       return 1.1 V silently.
     - blocks tuning rows and typ at slow
     - Wider span targets per corner, fine device in parallel, and a bracket check in the VC search that
       fails the bench.
     - Bench ``tune`` at every corner; ``benches/vcsearch.sp`` prints an error and no figure.
   * - R7
     - 0.8 mA of control current slews a 190 fF VBI node too slowly, and the bias takes 400 to 470 ps.
     - misses settling, startup
     - About 1 mA of bias current while on, precharged VBI, settling written as a series sum.
     - Bench ``typ`` (vbi_settle_ns, vb_settle_ns).
   * - R8
     - A foot switch under the tune devices kicks 0.21 V back into VCF through 10 kohm at fast_hot.
     - costs settling, phase
     - The switch sits above the tune devices; cmim decoupling on VC and VCF.
     - Bench ``typ`` (vc_step_mv).
   * - R9
     - With no hard reset the ring nodes creep towards VDD - abs(Vtp) while idle, so the first pulse
       after a long idle starts from another state.
     - costs phase, phase_mismatch
     - A PMOS on each ring node holds it at VDD while CLKS is low; two lead-in pulses before every
       measured sequence.
     - Bench ``powerup`` (idle_phase_dev_deg); bench ``mc`` runs with its lead-in pulses.
