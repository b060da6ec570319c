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

Review of the first landing
---------------------------

The first whole circuit was run at every corner and under mismatch, and six more faults held. The
figures in the last column are from ``signoff run signoff/velkick.toml`` with vk_core extracted
from its layout (``runs/signoff.log``), unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - At ss, 1.08 V, -20 C the ring does not oscillate: inverters self-biased at VDD/2 behind starve
       devices sit in weak inversion, and every row at the slow corners errors.
     - blocks every row at the slow corners
     - Stage, latch and bias network resized at slow_cold first (32u/48u inverters behind
       170u/256u starve devices, a latch of half the stage NMOS width, a bias network that rests at
       VSS and settles within 0.6 ns). Attempts are in ``doc/attempts/vk_core-slow-corners.md``.
     - Bench ``typ`` at every corner (17 of 17 symbols); bench ``tune`` at every corner, where
       f_hi_ghz is 4.11 GHz at both slow corners, short of 4.5 GHz (4.58 GHz with the schematic
       core), so tuning_high stays open.
   * - R11
     - A frequency is read from a carrier that has died, because every zero crossing counts.
     - lets a dead ring pass a row
     - A crossing counts only where the envelope is at least half of the pulse's largest.
     - ``tests/test_measure.py`` (a ringing that dies in the window fails with a clear error).
   * - R12
     - The idle-current window takes in the charge of the next clock edge and reads negative.
     - a stretch row read from a wrong figure
     - The window ends 0.2 ns before CLK starts to rise; a negative mean is an error.
     - ``tests/test_measure.py`` (a negative spike at the edge is left out; a negative mean fails).
   * - R13
     - The first pulse after 30 ns of idle sits 23 to 29 deg from the same symbol in a continuous
       run, because internal nodes float while CLK is low.
     - costs phase in burst use
     - SN, the latch tail nodes and the bias supply switch's drain are held while CLK is low, and VC
       carries 2.4 pF. Causes and steps are in ``doc/attempts/vk_core-burst-start.md``.
     - Bench ``powerup`` at every corner: idle_phase_dev_deg within 1.8 deg at every corner in the
       CI run of f147def, once the SN hold reached VDD between pulses (R28).
   * - R14
     - Phase steps under mismatch spread to 31 deg.
     - blocks phase_mismatch
     - Mismatch switched on one block at a time showed the tail-line drivers and muxes in
       ``vk_startup`` to dominate; one driver chain a clock phase, shared by both latches, with
       wide muxes last (R26). Breakdown in ``doc/mismatch.md``.
     - Bench ``mc``, 20 samples at every corner (R26).
   * - R15
     - The port table gave VDT = 0.6 V while the benches and ``vk_startup`` use 1.03 V.
     - a user sets the wrong skew
     - One value, 1.03 V, in the README's port table, the benches and the comments of
       ``vk_startup``.
     - Reading.

Cases from the second review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With QP and QN swapped in the top netlist every row still passed, because only vI sets the
       phase and the envelope and amplitude do not see the sign of vQ. The port table did not say
       whether Q leads or lags I.
     - a transmitter gets the opposite rotation
     - The port table states that vQ lags vI by 90 deg. Bench ``typ`` measures the phase of vQ less
       that of vI for every pulse (quad_deg, quad_err_deg), and the project's row ``quadrature``
       holds quad_err_deg within 8 deg.
     - ``tests/test_measure.py`` (Q swapped reads 180 deg of error); bench ``typ`` at every corner
       (quad_err_deg 1.2 deg at most); the planted fault ``tests/faults/q_outputs_swapped.patch``.

Cases from the review of the model, the sequencer and the flow
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A model fitted as a sum of starved and intrinsic delays reads 6.3 % high at VC = 0.6 V at
       slow_cold, where the carrier sits just below the sharp top of the tuning curve.
     - blocks model_agreement
     - The carrier frequency is the lower of the starved frequency and a fitted top frequency,
       with a fitted knee (doc/attempts/model-frequency-form.md).
     - Bench ``model`` at every corner (freq_err_pct); ``tests/test_model_fit.py`` (a known curve
       is fitted back within 1 %).
   * - M2
     - A fit point at VC = 0.6 V would make the agreement figure a fit residual.
     - the check proves nothing
     - The fit refuses any point within 1 mV of 0.6 V.
     - ``tests/test_model_fit.py``.
   * - M3
     - A fine device drawn as wide as the coarse one moves no agreement figure, because the fit
       follows the circuit, yet VCF then tunes as hard as VC and a fine DAC loses its meaning.
     - the fine trim is lost unseen
     - The model bench prints fine_ratio = f_fine / f_coarse, and the project's row
       ``fine_tune_ratio`` holds it at 0.25 or less (the devices are drawn 1/15 apart).
     - Bench ``model`` at every corner; the planted fault ``tests/faults/fine_device_wide.patch``.
   * - M4
     - A reset held low from time 0 gives no falling edge, so the asynchronous reset of the
       sequencer and of the model's symbol register never acts and their outputs stay X until a
       clock edge.
     - unknown symbols after power-up in simulation
     - Every bench asserts reset after time 0, from high or from unknown, so that the reset edge
       exists, as it does behind a power-on reset.
     - The reset test in ``benches/velkick_seq_reset.sv`` (logic.reset_unknowns), which also
       counts the unknowns before reset to show that its counter sees them.

Review of the second landing and of the plan's new sections
-----------------------------------------------------------

The second landing was run as landed and its decks, netlists and layout script were read, and the
plan's sections on headroom, energy and the frequency lock were read against the design. Figures are
from the CI run of commit f018d3e (``runs/signoff.log``), with vk_core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - At ss, 1.32 V, -20 C the drawn core latches up in common mode at VC = 1.1 V, and the
       crossings configuration simulated the schematic core, so it never saw the drawn one.
     - a search for VC that tries a high VC climbs to the rail
     - The coarse tune device is drawn at L = 0.13 um (21 um), where its threshold is highest, so
       it nearly saturates at the top of the range at 1.32 V and the top drive grows far less with
       the supply. A 3u/1u device beside it keeps the curve rising from 0.1 V, and a 0.3 pF
       capacitor from CLKS to VB speeds the start, which keeps the first period under twice the
       settled envelope. Drawn, the crossing holds its carrier at VC = 1.1 V, with the slow top at
       4.54 GHz (``doc/attempts/vk_fcn-tune-path.md``). Under mismatch the top still stops in
       some samples (R25).
     - The tune bench sweeps VC from 0.1 to 1.1 V in 0.2 V steps and prints dead_points and
       min_step_ghz; the project's rows ``tuning_dead_points`` and ``tuning_rising`` hold them at
       every corner and ``..._crossings`` at every crossing, all on the drawn core; the planted
       fault ``tests/faults/tune_pins_swapped.patch``.
   * - R17
     - ``make typ`` on a fresh clone fails because the layout is not built.
     - the README's first command does not run
     - Every target that simulates the drawn core depends on ``layout``.
     - ``.ci/run`` checks that ``make -n typ`` builds the layout.
   * - R18
     - The control network takes 9.4 pJ of the 36.8 pJ a period at typical.
     - energy margin of 9%
     - Not fixed yet. The split is measured with the redrawn core at typ: stages 10.9 pJ, latches
       4.8, control network 7.9, buffers 6.3, start-up network and register 4.4, total 34.3 pJ.
       A lean reference with a boost at the edge is the next step.
     - Bench ``typ`` prints the energy of each supply strap (energy_stage_pj, energy_latch_pj,
       energy_bias_pj, energy_buf_pj, energy_start_pj), fed alone through the fixture.
   * - R19
     - The 2 ns pulses run 0.3 to 1.4% below the frequency that VC was searched for on 8 ns pulses.
     - a lock calibrated on a continuous carrier leaves the offset in every pulse
     - Not fixed yet: 0.40% at typ, 0.09 to 0.10% at the slow corners, 0.34% at fast_hot and 0.56%
       at fast_cold, so the row stands open.
     - Bench ``typ`` prints pulse_offset_pct against one 8 ns pulse at the same VC; the project's row
       ``pulse_offset`` holds it at 0.5% at every corner.
   * - R20
     - The layout script is a small router of 940 lines, and a reader cannot see where a device sits.
     - the layout cannot be read or changed by hand
     - ``layout/vk_core.tcl`` is redrawn with explicit rows and coordinates, I and Q mirrored, the
       latch and tails interleaved, 451 lines. Fewer, wider fingers cut the drawn capacitance on a
       ring node from 34 to 16 fF (``doc/capacitance.md``).
     - ``signoff/vk_core.toml`` (DRC, LVS, extraction, ``ring_tuning_high``); the planted fault
       ``tests/faults/vk_core_tail_gate.patch`` against the new script.
   * - P1
     - A fine DAC on VCF cannot follow the coarse step at every corner.
     - the lock misses its resolution
     - A fine string between two neighbouring coarse taps (subranging).
     - Not built yet: the tuning DAC is the next step (``signoff/pending``).
   * - P2
     - The lock budget did not add up, and the search calibrates on a continuous carrier.
     - lock error over target
     - Rounding to the nearer code, the pulse carrier within 0.15% of a continuous one, a DAC of at
       most 10 kohm.
     - Pulse against continuous: bench ``typ`` (pulse_offset_pct). The rest is not built yet.
   * - P3
     - A buffer output cannot clock a CMOS prescaler at the slow corners.
     - the prescaler miscounts
     - A differential latch divider on IP and IN first.
     - Not built yet: the prescaler is the next step.
   * - P4
     - A 3 pJ control network settles VBI three times more slowly and undoes the chirp target.
     - phase error at fast_hot
     - The control network is budgeted at 5 pJ together with its settling.
     - Open with R18 and R19; bench ``typ`` prints vbi_settle_ns (0.32 to 0.39 ns in the
       CI run of f147def).
   * - P5
     - The capacitance budget did not reach 4.5 GHz at slow_cold.
     - misses tuning_high
     - The redraw of R20 with fewer, wider fingers; the buffer input unchanged.
     - Bench ``tune`` at every corner: f_hi_ghz 4.65 GHz at slow_cold and 4.62 GHz at slow_hot with the redrawn core, against 4.12 and
       4.11 GHz before.

Review of the third landing
---------------------------

The redrawn core was run as landed (commit 62264f3) and the tune path was read as a frequency lock
would use it: the VC search, the charge that each pulse puts on VC, the carrier against the supply
and the tuning gain, and the top of the range under mismatch. Figures are from that review's runs
with vk_core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - Eight bisection steps leave a 3.9 mV interval, and the curve rises 15 GHz/V there, so the
       pulses run at 3.952 GHz at typ and 3.941 GHz at fast_cold.
     - every figure is taken up to 1.5% from 4.0 GHz
     - The search keeps the frequency of each trial and ends with a secant step between the ends
       of its last bracket. The rest of the error is the pulses running below the search's 8 ns
       reading, which stays open with R19.
     - Bench ``typ`` prints f_err_pct, held at 0.2% by the project's row ``carrier_error``.
   * - R22
     - Each pulse kicks VC inside the macro by 3.7 to 7.1 mV, so a continuous carrier at the same
       pin voltage runs 0.35 to 2.2% below the pulses.
     - a lock calibrated on a continuous carrier misses its budget three to four times
     - Not fixed. The short coarse device of R16 cuts the kick by a fifth (4.8 mV at typ against
       5.8), and a saturated tune device of a quarter of the gate area cut it to a third in scratch
       runs, which is still far from the 0.2 mV that the lock budget asks for at 19 GHz/V
       (``doc/attempts/vk_fcn-tune-path.md``).
     - Bench ``typ`` prints vc_kick_mv, and pulse_offset_pct against an 8 ns pulse with VC fed
       through 100 ohm, which settles with the bias; the project's row ``pulse_offset``.
   * - R23
     - At a fixed VC the carrier moves 19% per 100 mV of supply at ss, -20 C and 10% at ff, 85 C.
     - a lock drifts about 2% for each 10 mV of supply
     - Not fixed yet. With its bias voltages held, the ring alone runs 26% faster from 1.08 to
       1.32 V at slow_cold, so the bias must lower the starve drive as the supply rises; four
       control networks were tried (``doc/attempts/vk_fcn-tune-path.md``).
     - Bench ``push`` at every corner (push_pct for a 100 mV step toward 1.2 V at the VC for
       4.0 GHz); the project's row ``push`` at 5%.
   * - R24
     - The tuning gain at 4.0 GHz is 15.7 GHz/V at typ and 19.1 GHz/V at fast_cold, four times the
       plan's, so every VC error is multiplied by it.
     - VC budgets four times tighter
     - Not fixed yet; the gain is reported so that each VC budget can be scaled by it.
     - Bench ``tune`` prints kvco_ghz_per_v at the VC for 4.0 GHz.
   * - R25
     - Under mismatch, 4 of 20 samples at fast_cold have no carrier at VC = 1.1 V, and the VC
       search then fails its bracket.
     - a fifth of the dies have a dead top at a corner
     - With the short coarse device of R16 none of 20 samples at fast_cold stops, and with the
       shared tail drivers of R26 none of 20 at ss, 1.32 V, -20 C, where 9 did.
     - Bench ``mctop`` (one 8 ns pulse at VC = 1.1 V a sample); the project's row
       ``top_carrier_mismatch`` at fast_cold and at ss, 1.32 V, -20 C.
   * - R26
     - Under mismatch the steps miss 8 deg at three corners.
     - blocks phase_mismatch
     - Shared driver chains with the TGs last; CLKS rises with the early tails; a CKN plate
       matches the tail lines' loads (``doc/attempts/vk_startup-phase-mismatch.md``).
     - Bench ``mc``, 20 samples at every corner.
   * - R27
     - The committed typical model parameters were older than the design, 24.8% off the transistors.
     - the shipped model misleads its users
     - Parameters regenerated by ``make model``.
     - Bench ``model``, the project's row ``model_shipped`` at typ.
   * - R28
     - One sample in a hundred misses 8 deg at slow_cold; 20 samples rarely show it.
     - blocks phase_mismatch
     - 4u SN hold; TN's junction matched to TP's.
     - Row ``phase_mismatch_wide``, 130 samples at slow_cold; open, 1 of 130 misses.
