Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification
and the plan. Each finding below came with a concrete failing case. The table gives the fix that
went into the plan and the bench or run that covers it, with its result so far. A second reading
of the plan against the specification added the cases R10 and R11.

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
     - The vout bench prints ``vp_sat_mv``, the least VDS less VDSAT of the four devices on VP.
       See the README's results table for every corner.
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
     - A vout bench of 10 us of transient, TCLK at 4 MHz, and a fault on a short row.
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
     - A power-on reset in ``ldo_ea`` holds the controller's reset (RST_N) low until VIN has
       passed 1.3 to 1.5 V and a further 4 to 10 us, and then follows EN. In scratch runs of the
       reset circuit alone it handled VIN ramps of up to 200 us at every corner. On the hot
       corners a slower ramp can release the reset before VIN reaches 1.4 V.
     - The powerup bench ramps VIN over 10 us with EN tied to it, and the row powerup_test_off
       holds the sum of the test outputs under 0.16 V. A VIN dip is not covered: the reset does
       not reliably pulse on a dip to 0.8 V.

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
