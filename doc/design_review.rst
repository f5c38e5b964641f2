Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification
and the plan. Each finding below came with a concrete failing case. The table gives the fix that
went into the plan and the bench or run that covers it, with its result so far. A second reading
of the plan against the specification added the cases R10 and R11, and a review of the first cut
with an operating-point audit of every core device added DR10 to DR13.

Results name the run that made them. "Schematic" means the transistor netlists of the blocks with
junction areas and estimated wire loads, simulated by ``signoff sim`` or ``signoff run`` on
``signoff/ldo.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result so far
   * - DR1
     - A plain five-transistor parallel amplifier cannot pull VP up to VG plus the follower's
       VGS at light load, so VP clamps near 0.8 V and VOUT runs to VIN.
     - Blocks vout, pm, psr, startup
     - ``ldo_pa`` mirrors both halves of its pair into VP (an NMOS mirror sinks, an NMOS and
       PMOS mirror pair sources), so VP can swing from about 0.15 V to VIN less 0.15 V.
     - The ``vp_margin`` bench prints ``vp_sat_mv``, the least VDS less VDSAT of the four devices
       on VP. It needs device names, so it runs on the schematic core (``signoff sim ... vp_margin
       --schematic``): 244.6 mV at 10 mA on ss_cold.
   * - DR2
     - The phase budget did not close at 0.1 mA and 100 pF.
     - Blocks pm
     - One budget that closes near 56 degrees, and a 100 uA divider that doubles the least pass
       current.
     - Rows pm and gm at 0.1, 1 and 10 mA with 20 and 100 pF at every corner.
   * - DR3
     - A loop bench broken with an inductor at VFB leaves out the divider's resistance against
       the input gates and overstates the margin.
     - Binding row could pass on a ringing loop
     - The loop bench opens the VFB wire and injects a voltage and then a current there
       (Tian's method), so both sides keep their loading and the operating point.
     - Loop bench. Its combination of the two injections is tested on data with a known margin
       in ``tests/test_loop_margin.py``. The cross-check against the droop bench's ringing at
       0.1 mA and 100 pF has not been run yet.
   * - DR4
     - PSR at 100 kHz on ss_hot needed more loop gain than the margin allowed.
     - Blocks psr_100k
     - The slow path crosses the fast path near 150 to 200 kHz, set by CE and the CS stage's
       low gm.
     - Row psr_100k at 20 and 100 pF on every corner. The model's split of the two paths is
       not built yet.
   * - DR5
     - Selecting VFB or VG on the mux loads the loop with ATEST's 10 pF.
     - Two test channels unusable
     - A 500 kOhm res_high_po sits ahead of the VG and VFB gates in ``ldo_mux``.
     - ``mux_block`` prints the load the selected mux adds on VFB at 2 MHz. The system bench
       holds VOUT within 3 % while channels 1 and 2 are selected and at each change. Loop runs
       with channel 1 or 2 selected are not built yet.
   * - DR6
     - The sink's gate charge came from the core's bias line.
     - Function, and the production droop reading
     - The sink runs on its own bias line NS with its own PMOS diode in ``ldo_ea``, switched in
       the source path through an RC.
     - The sink bench prints ``edge_us`` and ``nb_move_pct``.
   * - DR7
     - Counter framing let a cut-off frame or a stray edge shift every later frame.
     - Test-mode robustness
     - Start-bit framing, TDI idling low, at most five zeros in a row inside a frame, and the
       test-mode bit last.
     - The logic bench covers cut-off frames of 1 to 8 bits and one and two stray edges, each
       followed by a good frame and an exit frame.
   * - DR8
     - The tester read the sink current through an uncalibrated resistor.
     - Production margin
     - The tester calibrates the replica resistor on ATEST with channel 3 selected.
     - ``make tester`` is not built yet and stands in the pending list.
   * - DR9
     - CI would take 35 to 55 minutes.
     - Misses the 30-minute aim
     - The vout bench is an operating point with the controller's reset nodesets, TCLK is 4 MHz,
       and faults aim at short rows or LVS.
     - The CI log's time for each configuration, recorded in the README.
   * - R10
     - The AC and noise benches start from an operating point in which nothing has reset the
       controller, so the sink could be on and move the pass pole.
     - A binding row could pass on the wrong load
     - The psr, loop and noise decks seed the controller's flip-flops in their reset state with
       ``.nodeset`` lines generated with its netlist, and give no figure unless every SEL line,
       SINK_ON and SINK_EN is low at the solved point.
     - Every psr, loop and noise run, and the row ctrl_reset_at_op on the psr bench. The
       transient benches start with EN low, which resets the controller.
   * - R11
     - EN tied to VIN at power-up: the controller's flip-flops can power up in test mode and
       nothing clears them, because TCLK never runs.
     - Sinks 5 mA from the output with no key
     - A power-on reset (now the cell ``ldo_por``) holds the controller's reset (RST_N) low until VIN has
       passed 1.3 to 1.5 V and a further 4 to 10 us, and then follows EN. In scratch runs of the
       reset circuit alone it handled VIN ramps of up to 200 us at every corner. On the hot
       corners a slower ramp can release the reset before VIN reaches 1.4 V.
     - The powerup bench ramps VIN over 10 us with EN tied to it, and the row powerup_test_off
       holds the sum of the test outputs under 0.16 V. The dip is covered by DR11's bench.
   * - DR10
     - The power-up row passed with the power-on reset removed, because ngspice brings every
       flip-flop up in its reset state, and the release time was held by no row.
     - R11's function had no check that could fail
     - The powerup bench starts the flip-flops in a test-mode state from ``.ic`` lines generated
       with the netlist, ramps VIN from 1.0 V where the cells hold state, and requires every
       test output to clear. The row powerup_release holds the release to 2 to 12 us after the
       level trip. The fault rst_tied_to_en ties RST_N to EN.
     - Powerup bench (``signoff sim``, before the final CI run): release 5.07, 7.33, 8.26 and
       4.60 us after the trip at tt, ss_cold, ss_hot and ff_hot, every test output cleared from
       a start of 6 V summed. With the fault the release is never found and both powerup rows
       fail at tt and ss_cold.
   * - DR11
     - The power-on reset sat inside the drawn core, beside the input pair, and its ramps and
       dips could only be run on the whole chip.
     - Layout risk, and cases too slow to run
     - The reset is its own schematic cell ``ldo_por`` with a block bench, ``por_block``, for a
       1 ms ramp, a 10 us ramp and a dip to 0.8 V for 10 us.
     - ``por_block`` at the four corners (``signoff sim``): release 9.4 to 16.8 us after the
       trip on the 1 ms ramp and 4.4 to 8.1 us on the 10 us ramp. The dip resets the controller
       at tt, ss_cold and ff_hot but not on ss_hot, which stays open (see the design failure
       notes and the pending list).
   * - DR12
     - At 0.1 mA on ss_hot the pass device carries 0.186 mA in weak inversion with 2.44 mS,
       so the pass pole sits 3.4 times crossover at 100 pF, not the plan's three.
     - Phase margin after extraction
     - The sizing comments give the measured figures. No change to the divider yet.
     - Loop bench at 0.1 mA and 100 pF on the extracted core: 53.1 degrees on ss_hot
       (``signoff sim`` before the final CI run). The CI run covers every corner.
   * - DR13
     - The pass device is near triode at ff, 1.6 V, 85 C, 10 mA (VSD less VDSAT 100 mV, gm/gds
       4.7).
     - PSR margin at a crossing outside CI
     - None needed now. PSR there was 34.2 dB at 100 kHz on the schematic.
     - The psr bench at that crossing with the core extracted has not been run yet.

Crossings
---------

The corners that CI does not run were each run once with ``signoff sim`` and a scratch copy of
the configuration whose corners were replaced by these crossings, for the vout, psr and loop
benches. Every row those benches feed was met.

.. list-table::
   :header-rows: 1

   * - Crossing
     - VOUT (V)
     - PSR 1 kHz / 100 kHz (dB)
     - Least phase margin (deg) / gain margin (dB)
   * - ff, 1.6 V, 85 C, low R and C
     - 1.1994 to 1.1996
     - 63.5 / 34.2
     - 52.2 / 18.6
   * - ff, 1.95 V, -40 C, low R and C
     - 1.1996 to 1.1997
     - 73.5 / 38.7
     - 54.1 / 18.2
   * - ss, 1.6 V, 85 C, low R and C
     - 1.1995 to 1.1997
     - 68.7 / 33.8
     - 50.4 / 17.4
   * - tt, 1.8 V, 27 C, high R and C
     - 1.1996 to 1.1997
     - 72.7 / 32.1
     - 54.4 / 19.1
   * - tt, 1.8 V, 27 C, low R and C
     - 1.1996 to 1.1997
     - 72.6 / 36.0
     - 52.0 / 17.7

The least phase margin sits at 0.1 mA and 100 pF at every crossing. The sink, droop, noise,
startup and block benches have not been run at the crossings.
