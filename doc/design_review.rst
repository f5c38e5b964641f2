Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification
and the plan. Each finding below came with a concrete failing case. The table gives the fix that
went into the plan and the bench or run that covers it, with its result so far. A second reading
of the plan against the specification added the cases R10 and R11, and a review of the first cut
with an operating-point audit of every core device added DR10 to DR13. A third review, of the
signed-off design, added DR14 to DR19, and a review of the plan beyond the specification added
B1 to B5: the soft start answers B1, the VREF2 trim B2, B3 and B5, and the 0.1 V dropout
version, after its budget, B4; each has its own section below.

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
       low gm. CE later went from 11 to 9 MIM units (about 20 to 16 pF), so that the slow path
       carries more of the gate's swing at 100 kHz.
     - Row psr_100k at 20 and 100 pF on every corner. With 11 units the model fitted on the
       extracted core put the crossing of the two paths near 290 kHz at tt (``make model``),
       above the planned 200 kHz, and its PSR at 100 kHz agreed with the chip's within 0.7 to
       1.2 dB at the four corners (model bench, CI run of commit 30fca4c). With 9 units the
       extracted core gave 30.53 dB at 100 kHz on ss_hot, where it gave 28.97 dB, and the worst
       phase margin went from 52.36 to 49.41 deg on ff_hot (``signoff sim`` of psr on ss_hot and
       loop on ff_hot and ss_hot on the tree of commit acec1a7; the CI run of commit c8d6e29 gave
       the same figures).
   * - DR5
     - Selecting VFB or VG on the mux loads the loop with ATEST's 10 pF.
     - Two test channels unusable
     - A 500 kOhm res_high_po sits ahead of the VG and VFB gates in ``ldo_mux``.
     - ``mux_block`` prints the load the selected mux adds on VFB at 2 MHz. The system bench
       holds VOUT within 3 % while channels 1 and 2 are selected and at each change. The
       loop_channel bench starts the controller in test mode on the channel that its row names
       (1 or 2), from generated nodesets. Rows pm_channel1 and pm_channel2 at 0.1 mA and 100 pF
       gave 53.5 and 53.6 degrees at tt, 55.0 and 55.2 at ss_cold and 53.1 and 53.1 at ss_hot
       (``signoff sim``, extracted core, CE at 11 units). With CE at 9 units they gave 49.4 to
       52.2 degrees over the four corners (CI runs of commits c8d6e29 and ad5ab2c). In the latter
       signoff notes that both channel runs reached their operating point through ngspice's
       transient fallback; each run prints channel_sel_v, which was VIN at every corner, so the
       controller sat in test mode on its channel. With the soft start the channel deck also sets
       nodesets for its nodes (design failure note on the test-channel runs): 49.4 to 52.3
       degrees over the four corners in the CI run of commit a731f7b.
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
       followed by a good frame and an exit frame. Trim frames, which end in a stop bit of 1,
       have their own cut-off cases of 1 to 10 bits, from idle and after a loaded code, and stray
       edges in and around them; none changes the code or the measuring bit.
   * - DR8
     - The tester read the sink current through an uncalibrated resistor.
     - Production margin
     - The tester calibrates the replica resistor on ATEST with channel 3 selected.
     - ``make tester`` (not in CI) calibrates the path on channel 3 and subtracts the mux switch,
       which it measures on channel 0. Its sink reads were within -3.0 to +3.0 % of the
       transistors' current at the four corners (the datasheet has the table).
   * - DR9
     - CI would take 35 to 55 minutes.
     - Misses the 30-minute aim
     - The vout bench is an operating point with the controller's reset nodesets, TCLK is 4 MHz,
       and faults aim at short rows or LVS.
     - Met. The CI runs of commits ad5ab2c and d61de03 took 17 and 22 minutes (1004 and
       1290 s) on 8 cores, against 66 minutes for commit 30fca4c and 36 for commit c8d6e29. The
       changes were KLU and noopiter on the operating points, step ceilings that follow the
       analog transients, a system bench trimmed to 38 us, and in the system and sink benches a
       6 fF shunt on every node with a 3 ns step ceiling in place of 1 ns, the shunt named in the
       README as an estimate (since moved onto the controller's nets alone and called a numerical
       aid, DR18). signoff starts the system bench 4 to 6 minutes in, and its corners
       take 588 to 828 s. The design failure note on CI time gives each attempt, and the README
       records each configuration's time. With the soft start and the calibrated sink read the CI
       run of commit a731f7b took 25 minutes (1475 s).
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
     - A power-on reset (now the cell ``ldo_por``) holds the controller's reset (RST_N) low until
       VIN has passed 1.25 to 1.48 V and a further 4.6 to 19 us, and then follows EN.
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
     - Powerup bench (``signoff sim``, with the resistor pull-up of the reset): release 5.25,
       7.37, 8.32 and 4.85 us after the trip at tt, ss_cold, ss_hot and ff_hot, every test
       output cleared from a start of 6 V summed. With the fault the release is never found and
       both powerup rows are missed at tt.
   * - DR11
     - The power-on reset sat inside the drawn core, beside the input pair, and its ramps and
       dips could only be run on the whole chip.
     - Layout risk, and cases too slow to run
     - The reset is its own schematic cell ``ldo_por`` with a block bench, ``por_block``, for a
       1 ms ramp, a 10 us ramp and a dip to 0.8 V for 10 us.
     - ``por_block`` at the four corners (``signoff sim``, resistor pull-up): trip 1.246 to
       1.467 V and release 10.4 to 16.3 us after it on the 1 ms ramp, 4.6 to 8.2 us on the
       10 us ramp. The 10 us dip to 0.8 V resets the controller at every corner. With the
       brownout path (design failure note on short dips) 1 and 3 us dips to 0.3 and 0.8 V do
       too; short dips to 1.2 V stay open (see the review of the power-on reset below).
   * - DR12
     - At 0.1 mA on ss_hot the pass device carries 0.186 mA in weak inversion with 2.44 mS,
       so the pass pole sits 3.4 times crossover at 100 pF, not the plan's three.
     - Phase margin after extraction
     - The sizing comments give the measured figures. No change to the divider yet.
     - Loop bench at 0.1 mA and 100 pF on the extracted core, CI run of commit c8d6e29: 50.3
       degrees on ss_hot, and 49.4 to 52.1 degrees over the four corners (53.1 and 52.4 to 55.0
       with CE at 11 units, CI run of commit 30fca4c).
   * - DR13
     - The pass device is near triode at ff, 1.6 V, 85 C, 10 mA (VSD less VDSAT 100 mV, gm/gds
       4.7).
     - PSR margin at a crossing outside CI
     - None needed now. PSR there was 34.2 dB at 100 kHz on the schematic.
     - The psr bench at that crossing with the core extracted (``make crossings``): 64.4 dB at
       1 kHz and 32.8 dB at 100 kHz.

Third review and the soft start
-------------------------------

The third review read the signed-off design as a designer would and ran single benches; the
review of the plan beyond the specification ran nothing. Runs here are ``signoff sim`` on
``signoff/ldo.toml`` with the core extracted, on the tree of commit dd47871 unless a row says
otherwise (commits 7b99c78 and dd47871 hold the same circuit and benches).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result so far
   * - DR14
     - The start-up figure took its 3 % band around the run's own final value, so a VOUT stuck
       at 1.8 or 0.9 V passed. VOUT overshot to 1.63 V for about 0.5 us at every enable, and no
       row bounded it.
     - The VCO's supply sees +36 % at every enable
     - ``benches/post/startup.py`` reads t_on against 1.2 V +/- 3 % and gives no figure (exit 1)
       when the final level is outside that band. The soft start ``ldo_softstart`` ramps both
       references (B1). The row startup_overshoot bounds the peak at 1.26 V after an EN edge and
       after 1 and 10 us VIN ramps with EN tied to VIN, at 0.1 and 10 mA, 20 and 100 pF, at every
       corner; the fault soft_start_bypassed puts the pins back on the pairs and must fail it.
     - Tests of the post script with made-up waveforms that settle at 1.8 and 0.9 V: no figure.
       Startup bench at the four corners, 48 runs: peak 1.2084 to 1.2110 V, t_on 6.32 to 8.62 us
       after an EN edge (7.44 tt, 8.41 ss_cold, 8.61 ss_hot, 6.32 ff_hot), and up to 14.2 us
       after EN's half-way point on a 10 us VIN ramp (ss_cold). At the five crossings (``make
       crossings`` with the startup bench alone, 60 runs): peak 1.2078 to 1.2117 V, t_on 6.24 to
       8.33 us after an EN edge and up to 12.2 us on a 10 us ramp. Before the soft start the peak
       was 1.632 to 1.636 V at tt (tree of commit de27db6). In the CI run of commit a731f7b
       startup_overshoot read 1.2084 to 1.2110 V over its 48 runs and startup 6.32 to 8.62 us;
       with the fault planted the row read up to 1.6575 V (tt, 0.1 mA, 100 pF, EN edge), 30 of its
       48 runs over 1.26 V, among them 1 us VIN ramps up to 1.372 V, and the fault was caught.
   * - DR15
     - The system bench turned the replica's step on ATEST into a current with the replica
       resistor at its nominal value: -15.8 % at ff_hot and +7.9 % at ss_hot.
     - Function row can fail a good part and pass a bad one
     - The system bench calibrates the path as the production procedure does: two forced
       points on channel 0 give the switch, two on channel 3 with the sink off give the path, and
       the sink read uses the resistor left. It prints the read beside the sink's own current,
       the sum of the drain currents of the mirror's ten slices.
     - System bench at the four corners: read against true current 4.723 / 4.631 mA (+2.0 %) at
       tt, 4.321 / 4.453 (-3.0 %) at ss_cold, 4.367 / 4.491 (-2.7 %) at ss_hot and 4.759 /
       4.698 (+1.3 %) at ff_hot; function_ok 1 at all four. Tests of the post script feed it
       made-up forced points and steps.
   * - DR16
     - The pending list gave the stretch miss at ss_hot alone.
     - Unmet figure not written in full
     - The pending entry lists every corner and crossing that misses, with its figures.
     - Droop bench at the four corners and at the five crossings: missed at ss_hot (47.03 and
       48.2 mV at 20 and 100 pF), ff_hot (40.35 and 41.5 mV), ff at 1.6 V and 85 C (41.58 and
       42.75 mV) and ss at 1.6 V and 85 C with low R and C (40.94 and 42.27 mV); met elsewhere.
   * - DR17
     - The input pair's offset comment (3 mV at 3 sigma) and the divider's bleed comment (86 to
       100 uA) did not match the kit.
     - Budgets rest on the figures
     - Block benches ea_offset (``ldo_ea`` alone, VFB servoed so that VP sits at 0.8 V) and
       divider_op (``ldo_pass`` alone at VOUT = 1.2 V), and both comments rewritten from them.
     - ea_offset with 100 mismatch samples at tt (``--schematic``, since it reads device names):
       sigma 1.40 mV for the pair alone and 1.37 mV for the whole amplifier, 3 sigma 4.2 mV or
       10 mV at VOUT. divider_op: 86.1 uA at ss_hot to 119.1 uA at ff, 1.95 V, -40 C with low R
       (100.1 at tt, 90.7 ss_cold, 113.1 ff_hot).
   * - DR18
     - ``.options cshunt=6e-15`` put 6 fF on every node of the chip, analog blocks too, and the
       README called it an estimate.
     - Low for the analog rows; a word that was not true
     - ``scripts/ctrl_netlist.py`` writes 6 fF on each net of the controller, inner nets of its
       cells included, as a step aid, called a numerical aid in the netlist, the README and the
       datasheet; ``benches/clocked.inc`` has no shunt.
     - System and sink benches at the four corners with the aid at a 3 ns ceiling and without it
       at 1 ns (table below): function_ok 1 in all eight system runs; the sink read moved by at
       most 0.013 mA and its error by at most 0.04 points, the sink bench by at most 0.006 mA,
       and the system bench's droop on ATEST by 0.4 to 2.6 mV. The tester bench, which clocks the
       controller too, ran with the aid alone.
   * - DR19
     - The datasheet quoted a start-up peak its plot did not show, the noise plot's caption named
       a bench whose curve it did not hold, and the README and datasheet gave different tester
       times.
     - Documents
     - Every curve and quoted figure regenerated, each naming its run.
     - ``make datasheet-plots`` and ``make model-plots`` on commit 636ca3c: start-up peak 1.209 V
       at tt and 1.208 V at ss_hot, t_on 7.4 and 8.6 us; the noise caption names the model's
       curves and both integrated figures (46.6 uVrms model, 46.3 uVrms noise bench, ss_hot).
       ``make -j4 tester`` on commit 3ebfa82: 7.1 to 7.7 minutes a corner with the four side by
       side, reads within -3.0 to +2.9 %, now quoted alike in the README and the datasheet.
   * - B1
     - A current limit on the common-source stage never bounds the overshoot; holding VE at
       balance fails as the tail lifts it; on a VIN ramp with EN tied to VIN, VE winds up in
       dropout whatever EN does.
     - Start-up overshoot
     - Both input pairs see their references through followers whose gates ride a ramp, so VFB
       tracks the reference and VE stays at balance. The ramp's release needs EN and the reset's
       level (VIN_OK from ``ldo_por``), so on a slow VIN ramp the references stay at ground until
       VIN has passed 1.24 to 1.48 V. A MIM unit on each reference holds it at ground until then.
     - Rows startup_overshoot (DR14) and the fault soft_start_bypassed. Slower VIN ramps with
       EN tied to VIN, outside the row, in a scratch copy of this tree with a 130 us transient:
       30 and 100 us ramps at tt, ss_cold and ff_hot, 0.1 and 10 mA, 100 pF, peak 1.2088 to
       1.2137 V. Quiescent current at tt:
       186.76 uA in the CI run of commit a731f7b, as in that of commit d61de03 before the soft
       start (iq row).

With and without the step aid (DR18). System bench: droop on ATEST, sink read and the sink's own
current; sink bench: the sink's current.

.. list-table::
   :header-rows: 1

   * - Corner
     - System, aid at 3 ns: droop (mV) / read / true (mA)
     - System, none at 1 ns: droop (mV) / read / true (mA)
     - Sink bench, aid / none (mA)
   * - tt
     - 25.49 / 4.723 / 4.631
     - 27.04 / 4.733 / 4.641
     - 4.645 / 4.648
   * - ss_cold
     - 14.47 / 4.321 / 4.453
     - 14.90 / 4.308 / 4.441
     - 4.460 / 4.454
   * - ss_hot
     - 23.21 / 4.367 / 4.491
     - 23.79 / 4.359 / 4.483
     - 4.497 / 4.492
   * - ff_hot
     - 38.01 / 4.759 / 4.698
     - 40.60 / 4.770 / 4.707
     - 4.712 / 4.707

The runs shared 8 cores with up to seven others, so their times compare only roughly: the
system bench took 12 to 16 minutes a corner with the aid and 16 to 20 without it.

The VREF2 trim
--------------

The review of the plan beyond the specification found three faults in the plan's trim (B2, B3,
B5), which the trim answers. Each figure names its run; "the CI run of commit a540e1b" is the
first whole run of the trim's final circuit, core extracted, which passed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result so far
   * - B2
     - With VE grounded but the 2.5 uA VP pull-up on, VFB settles 13 to 25 mV under the
       trimmed reference, and the code found starves the common-source stage; with only the
       first stage's tail cut, VE floats and every code reads alike.
     - PSR at 100 kHz toward 22 dB after trim
     - The measuring bit drives MEAS in ``ldo_ea``, which grounds VE through an nfet and opens a
       pfet in series with the pull-up, together.
     - trim_search plants VREF2 17 mV low and high at every corner, solves the 16 codes in both
       modes, takes the code at which VOUT reads the same and compares it with the code at which
       the parallel amplifier's own devices source no current into VP (row trim_null, at most
       one step): 0 steps at every corner and both plants in the CI run of commit a540e1b, codes
       +4 and -5 at tt, +4 and -4 at ss_cold and ss_hot, +5 and -5 at ff_hot. In measuring mode
       VOUT moves 9.4 to 9.6 mV a code, monotonic over the 16 codes (ss_cold, 17 mV low, in the
       same bench under ``signoff sim``). Row trim_psr at ss_hot after the code found: 30.14 and
       30.05 dB with VREF2 17 mV low and high, against 31.52 and 28.07 dB untrimmed and 30.11 dB
       balanced (psr row, 10 mA, 100 pF), all in that run; the limit is the balanced figure less
       0.5 dB, 29.6 dB. Through the pins alone, ``make tester`` finds +4 and -4 to -5 with
       VREF2 17 mV low and high at tt, ss_cold and ss_hot and +5 and -5 at ff_hot, each within
       one step of the transistors' code (the datasheet's table, runs named there).
   * - B3
     - A trim reset by EN is lost at every enable and reloaded while the loop regulates, and a
       code step of 17 to 24 mV reaches VOUT through the fast path as 40 to 58 mV.
     - VOUT kick at each load, PSR lost after each enable
     - The trim register is cleared only by VIN_OK, the power-on reset's level, and its reset
       value is code 0, no offset. The offset reaches the pair through a 2.1 MOhm, 7.6 pF filter
       whose capacitor returns to REF2. Trim frames carry the key 0101, four bits from the test
       key, and a stop bit.
     - In the CI run of commit a540e1b: trim_filter (time constant, at least 10 us) 12.3 to
       19.6 us; trim_load_vout (codes +7 and then -8 loaded at 10 mA and 20 pF, VOUT within
       3 %) 0.27 to 0.35 %; powerup_trim_reset (the code at -1 and the measuring bit set before
       the power-up ramp, read cleared after the level trip, at most 0.16 V) 6 uV to 83 uV; the
       system bench loads code -1 in a trim frame after its test frames, reads at most 2.0 mV
       on the trim outputs before it and code -1 after it, at the four corners (function row).
       The reset bench on the gate netlist checks code 0 after the power-on reset, the code kept
       and the measuring bit cleared through an EN pulse; its planted case that resets the code
       from EN must give two wrong outputs. The fault trim_bit_ignored (one code bit dropped in
       the register) fails the logic bench.
   * - B5
     - A trim row judged after the pin-level procedure needs about 100 us of whole-chip transient,
       twice a corner.
     - CI time
     - The rows are judged on operating points, with the controller's flip-flops held by ``.ic``
       lines through a transient's bias point, so that gmin stepping keeps the code when Newton
       fails, then AC at the code found. The search walks from code 0 until both readings have
       changed sign, about 14 points a run in place of 32. One trim frame joins the system bench, and
       the pin-level procedure runs in ``make tester``, with TCLK stopped while the filter
       settles.
     - Not met. The CI run of commit a540e1b passed but took 69 minutes on 8 cores (``make
       test`` 4168 s), most measuring-mode points of trim_search on ff_hot falling back to gmin
       stepping. With their start mended, the CI run of commit bc923ce took 57 minutes (3390 s;
       spec check 2639 s, faults 728 s), still over the 45 minutes allowed for both versions: its
       eight trim_search runs took 116 CPU-minutes, up to 17.6 minutes each, and the system
       bench's longer transient 84. With both versions' configurations side by side, the CI
       run of commit a688546 passed in 71 minutes (``make test`` 4238 s; ``signoff/ldo.toml``
       4193 s, ``signoff/lowdrop.toml`` 3127 s), after the trim search's walk, the version's
       system bench from its regulating point and its sink row from that bench (design failure
       note on both versions side by side). One at a time, as CI now runs them, the CI run of
       commit 48b8c52 passed in 83 minutes (``make test`` 4951 s). Listed in
       ``signoff/pending`` as ci-time.

The 0.1 V dropout version: budget at 1.3 V
------------------------------------------

The review of the plan beyond the specification found that the second version, 1.2 V from VIN
of 1.3 to 1.95 V, does not close with the shared follower (B4). Before any cell of that version,
this budget puts a figure on each quantity at VIN = 1.3 V, 10 mA and 100 pF on ss_cold, the
corner of highest threshold: first a hand estimate, then one operating point or AC run that
checks it. The runs are ``signoff sim`` of the first version's benches at ``vdd=1.3`` in a
scratch copy of the tree of commit 79bc398, with two changes that the version will make in cells
of its own: the pass device is ``pfet_01v8_lvt`` 2000/0.35 (nf 200), and VIN_OK is tied to EN,
since the first version's power-on reset trips at 1.24 to 1.48 V and held the references at
ground (with it in place VOUT read 3.5 mV and PSR at 100 kHz 9.7 dB). The device sweeps are
plain ngspice decks on the kit's ss models at -40 C.

.. list-table::
   :header-rows: 1
   :widths: 16 34 34 16

   * - Quantity
     - Hand estimate
     - Check, and its figure
     - Budget
   * - VG at 10 mA
     - In triode, I = k' (W/L) (Vov VSD - VSD^2/2) with VSD = 0.1 V, so Vov is about
       I / (k' (W/L) VSD): 0.5 V or more for the first version's 800/0.15, which then needs
       VG below ground.
     - DC sweep of the device alone (VIN 1.3 V, drain 1.2 V): 800/0.15 needs VG = -0.03 V;
       1600/0.15 0.12 V; 2000/0.15 0.16 V; ``pfet_01v8_lvt`` 2000/0.35 0.41 V. In the chip
       (psr deck, core extracted): VG 0.411 V, VP 0.368 V, VOUT 1.1999 V.
     - lvt 2000/0.35, VG 0.41 V; the follower's sink keeps 0.27 V over its VDSAT (VDS 0.41 V,
       VDSAT 0.14 V, schematic run). A ``pfet_01v8`` of 2 mm would leave the sink in triode.
   * - Gate pole
     - Cgg of 2 mm at L = 0.35 um is 4 to 6 pF against 0.8 pF today; the follower's
       1/gm is about 1 kOhm, so the pole sits near 30 MHz.
     - Operating point in the chip: Cgg 4.40 pF (0.77 pF for the first version's device at
       1.6 V); follower gm 1.05 mS at 36 uA (schematic run). With half of Cgg as Cgd times
       1.55 for the pass stage's gain near 20 MHz, about 5.5 pF: pole near 30 MHz.
     - Near 30 MHz against a crossover of 0.37 MHz at 10 mA and 0.66 MHz at 0.1 mA (loop
       bench), 45 to 80 times. The follower keeps its 40 uA.
   * - Quiescent current
     - The first version's 189 uA at tt, less the few uA that the lower VIN takes from the
       biases; no block adds current.
     - iq bench at tt, vdd = 1.3: 183.9 uA.
     - 184 uA against 250 uA; 66 uA left, enough for three times the follower's current if
       it is needed.
   * - Loop gain
     - The pass stage's gain is gm / (gds + GL) with GL = 10 mA / 1.2 V = 8.3 mS. The first
       version's device at 1.6 V: gm 76.8 mS, gds 9.0 mS, gain 4.4 (12.9 dB); the lvt device
       at 1.3 V: gm 49.1 mS, gds 81.1 mS, gm / gds = 0.61, gain 0.55 (-5.2 dB). So the loop
       loses about 18 dB at full load, and the parallel amplifier's crossover falls from 1.45 MHz
       (loop bench on ss_cold at 1.6 V, CI run of commit a540e1b) toward 0.2 to 0.4 MHz.
     - Loop bench, core extracted: crossover 0.37 MHz with 47.0 deg and 41.8 dB of margin at
       10 mA; 0.66 MHz with 55.1 deg and 27.4 dB at 0.1 mA, where the device is in
       saturation.
     - Stable, with the crossover at a quarter of the first version's at full load.
   * - Amplifier headroom
     - The PMOS bias line of the error and parallel amplifiers sits one VSG under VIN, about
       0.9 to 1.2 V on ss_cold at -40 C for standard-threshold pfets of L = 1 to 4 um, and their
       lvt input pairs need about 0.8 V over 0.5 V inputs, so at 1.3 V the tails have tens of mV.
     - Operating point in the chip (schematic run): PB at 0.086 V, a VSG of 1.21 V; the
       parallel amplifier's tail at VDS 56 mV against VDSAT 97 mV, carrying 4.6 uA of its
       10 uA, and its PMOS mirror 1.8 uA; the error amplifier's tail at 71 mV under VIN.
     - Not met by the first version's amplifiers: both need cells of the version's own with
       current sources that keep saturation at 1.3 V on ss_cold, drawn like the first
       version's. The PSR and loop figures below are those of starved amplifiers.
   * - PSR at 100 kHz
     - vout / vin = (gm + gds) / ((gds + GL) (1 + T)). The factor (gds + GL) / (gm + gds) is
       -3.3 dB for the lvt device, and T at 100 kHz about fc / 100 kHz = 3.7 from the fast
       path, a little more with the slow path: 9 to 15 dB.
     - psr bench, core extracted: 14.9 dB at 100 kHz (15.4 dB on the schematic), 48.8 dB at
       1 kHz.
     - 15 dB against 24 dB. To meet 24 dB the loop needs about 27 dB at 100 kHz, a crossover
       near 2.2 MHz at 10 mA, six times today's, while the light-load crossover must stay
       under the gate pole and the phase margin held.

Rows expected to stay unmet, from this budget: psr_100k and psr_100k_stretch at 10 mA and
1.3 V, at about 15 dB on ss_cold with the amplifiers of the first version, starved as above; how
much of the 9 dB that is missing the amplifiers' own headroom gives back is not known until they
are redesigned. Tripling the parallel amplifier's tail (16 to 48 um) in the same scratch copy
made it worse, 9.1 dB at 100 kHz and 31.1 dB at 1 kHz, since the wider tail only went deeper
into triode and its PMOS mirror's gate fell to 0.04 V. With every PMOS current source and mirror of the amplifiers, the soft
start and the trim (L of 0.35 um or more) made lvt instead, in the same scratch copy with the
2 mm pass device (schematic runs): PB rose to 0.52 V and the parallel amplifier's mirror to
0.51 V, PSR at 100 kHz reached 22.8 dB and at 1 kHz fell to 41.3 dB, with the crossover at
0.47 MHz and 49.1 deg at 10 mA and 0.82 MHz and 54.1 deg at 0.1 mA. Both tails stayed in
triode (VDS 57 and 71 mV against VDSAT 112 mV, 4.6 and 5.3 uA of 10), since the lvt input
pairs need about 0.74 V over their 0.5 V inputs; the version's amplifiers need input pairs that
leave the tail its headroom at 1.3 V, which is the next step. A wider device helps
little: ``pfet_01v8_lvt`` 4000/0.35 in the same scratch copy gave 15.8 dB at 100 kHz and
49.6 dB at 1 kHz, with the crossover at 0.48 MHz and 53.1 deg at 10 mA and 0.66 MHz and
55.5 deg at 0.1 mA. The gain has to come from the amplifiers at 100 kHz: the slow path's share,
which the first version gives up above a few hundred kHz, and the parallel amplifier's at full
load, with the light-load crossover held under the gate pole. Each attempt and its figure will
be written here. The droop bench (1 to 10 mA in 1 us) on ss_cold reads an undershoot of 42.5 to
42.9 mV at 20 and 100 pF (limit 80 mV; the stretch row's 40 mV is missed, as it is on the
first version's ss_hot) and a settling time of 2.40 us (limit 3 us), against 28.3 to 28.9 mV
for the first version on ss_cold at 1.6 V (CI run of commit a540e1b); settle is at risk on ss_hot. Not
yet run: vout at ff_hot's 1.95 V, where the larger device leaks more at the least load. psr_1k (48.8 dB),
pm and gm (above) hold at ss_cold. The power-on reset's trip must move under 1.3 V at every
corner, with its brownout path, in a cell of the version's own: ``lowdrop_por`` trips rising at
0.91 to 1.21 V over the version's corners and fs and sf at both temperature ends, and catches
every 1 to 10 us dip to 0.3 and 0.8 V (its block bench, schematic; the design failure note on
the second version's power-on reset gives the runs). It is not yet in a chip.

The 0.1 V dropout version as built
----------------------------------

The version is a chip of its own, ``lowdrop_chip``, with the first version's mux, sink and
controller and a cell of its own for every block that had to change at 1.3 V. Its rows are in
``signoff/lowdrop.toml``: the specification's binding rows with the same limits, at tt, ss_cold
and ss_hot at 1.3 V and ff_hot at 1.95 V. Its three changed amplifier cells are drawn, each with
its DRC, LVS and a block row in ``signoff/core.toml``, and every row is judged with them
extracted. Figures below are from ``signoff run signoff/lowdrop.toml`` on a clean clone of
commit 2aa6601 ("the version's run"), which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result so far
   * - B4
     - At 0.1 V across it the pass device runs in triode, so its gate is several times larger
       and must swing several times VIN's ripple at full load, while it must still turn off at
       the least load on ff_hot; the first version's follower, pass device and amplifiers do not
       close at 1.3 V (budget above).
     - The version's PSR, loop and range
     - ``lowdrop_pass``: ``pfet_01v8_lvt`` 4800/0.5. ``lowdrop_buf``: the native follower at
       60 uA and a VG pull-up four times wider. ``lowdrop_ea``: a native pair folded into lvt
       cascodes onto the first version's NMOS mirror, the cascodes' gate from a replica under a
       resistor, an nfet common-source stage of 32/4. ``lowdrop_pa``: a native pair with lvt
       PMOS diodes. ``lowdrop_softstart`` and ``lowdrop_trim``: lvt current sources.
       ``lowdrop_por``: trip under 1.3 V.
     - The version's run: PSR at 100 kHz 25.15 dB at ss_hot, 29.88 at tt, 34.74 at ss_cold and
       36.78 at ff_hot (row psr_100k, at least 24 dB; the stretch row's 30 dB is missed at ss_hot
       and tt); PSR at 1 kHz 57.70 to 76.66 dB; phase margin 50.32 to 76.22 deg and gain margin
       15.93 to 36.51 dB over 0.1 to 10 mA and 20 to 100 pF; undershoot 20.14 to 35.70 mV and
       settling 0.24 to 0.49 us; iq 214.99 uA and noise 38.94 uVrms at tt; start-up from EN 8.11
       to 13.08 us, and a peak of at most 1.2127 V after EN and after 1 and 10 us VIN ramps; sink
       4.33 to 5.90 mA; VOUT mean +/- 3 sigma over 30 mismatch samples 1.1860 to 1.2190 V; the
       power-on reset's rising trip 0.93 to 1.20 V. The least saturation margin at 10 mA is
       47.1 mV (table below, row op_saturation). The fault pass_half_width (the pass device at
       2400/0.5) failed psr_100k, as it must. Block rows on the drawn cells (``signoff/core.toml``
       in the CI run of commit a688546): lowdrop_ea gain 90.1 to 96.1 dB, lowdrop_pa gm 66.8 to
       95.4 uS and lowdrop_buf bandwidth 32.5 to 50.8 MHz.

Operating point at 10 mA, from the version's op bench in ``signoff run signoff/lowdrop.toml`` on
clean clones of commits 8566f82 and 2aa6601 (the same figures), core extracted (VIN 1.3 V, ff_hot
1.95 V). The margin is VDS less VDSAT, in mV, of each device meant to be saturated; the bench
prints all 22, and the table gives the least of each block.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - VOUT (V)
     - 1.201
     - 1.200
     - 1.201
     - 1.201
   * - VG, VP (V)
     - 0.603, 0.473
     - 0.444, 0.421
     - 0.586, 0.429
     - 1.537, 1.357
   * - Pass device gm, gds (mS)
     - 54.5, 79.0
     - 77.0, 69.0
     - 46.6, 82.4
     - 79.0, 3.56
   * - Pass device VDS / VDSAT (under 1 in triode)
     - 0.38
     - 0.53
     - 0.33
     - 3.37
   * - Follower and its sink
     - 644.6, 426.7
     - 815.7, 304.6
     - 649.9, 377.0
     - 349.6, 1329.6
   * - Error amplifier: tail, pair, fold, cascodes, mirror, cascode bias, common-source stage,
       pull-up
     - 125.7 (fold)
     - 152.1 (cascode bias)
     - 128.4 (fold)
     - 98.9 (fold)
   * - Parallel amplifier: tail, pair, VP source and sink, mirror
     - 115.0 (pair)
     - 47.1 (pair)
     - 97.4 (pair)
     - 469.0 (VP source)
   * - Trim source and sink, PB bias source
     - 298.0 (PB source)
     - 254.6 (PB source)
     - 261.1 (PB source)
     - 295.6 (trim sink)
   * - Least of all
     - 115.0
     - 47.1
     - 97.4
     - 98.9

At ff_hot the 0.65 V across the pass device puts it in saturation. Design failures met on the
way, each with its run, are in the design failure notes on the second version (the error
amplifier's 13 dB of gain, the pass device's leak on ff_hot, PSR at 100 kHz of 11 dB on ss_hot,
a false operating point on ss_cold, the slower start-up's bench timing, and the system bench's
trim state and sink read). The attempts on PSR
at 100 kHz on ss_hot at 10 mA, each with ``signoff sim --schematic`` of psr: the first cut with
a native pair into a PMOS mirror, 21.7 dB on ss_cold; the folded cascode with the first
version's 8/8 common-source stage, 11.1 dB on ss_hot; with a 32/4 stage, 17.2 dB; and with the
pass device at 4.8 mm in place of 2.4, 25.8 dB, met. The stretch row's 30 dB at ss_hot would
need about 4 dB more loop gain at 100 kHz there; it is listed in ``signoff/pending``.

Review of the power-on reset
----------------------------

Moving the power-on reset into its own cell changed the architecture, so the cell had the same
kind of review. The review worked from the specification, the plan, the cell, its place in the chip and
its block bench, and ran ramps from 1 us to 10 ms, stalls, ramps down and back up, dips of
several depths and lengths, EN toggling, and the extra process corners fs and sf at both
temperature ends. Runs were of the cell alone on the schematic, with 1 kOhm from EN to VIN and
30 fF on RST_N.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result so far
   * - P1
     - On fs at -40 C the level detector never tripped on a 1 ms ramp to 1.6 V (rising trip
       1.688 V), so the controller stayed in reset. The lvt pfet pull-up moved the trip by 0.3
       to 0.4 V between fs and sf, while the stack's nfets barely move.
     - Test mode unusable at a corner inside the range
     - The pull-up is now ten res_high_po units in series (5.2 MOhm), and the hysteresis leg is
       wider. See the design failure note on the reset's trip.
     - ``por_block`` (``signoff sim``): slow-ramp trip 1.352 V at tt, 1.467 ss_cold, 1.305
       ss_hot, 1.246 ff_hot, 1.479 at fs -40 C and 1.241 at sf 85 C, all at 1.6 V or below.
       The powerup bench's rows at the four corners are in CI.
   * - P2
     - Dips with 1 us edges of 3 us or less, to 0.3 to 1.2 V, were missed at every corner, and
       on ss_hot 10 us dips to 0.4 to 0.8 V were missed.
     - Low. A dfrtp_1 of the controller kept both states through 10 us at 0 V in the
       review's runs
     - The resistor pull-up of P1 catches the 10 us dips. A brownout path (peak-hold node and
       an lvt pfet to det) catches the shorter ones.
     - ``por_block`` (``signoff sim``, schematic, the reset of commit f378122): the 10 us
       dip to 0.8 V and 1 and 3 us dips to 0.3 and 0.8 V are caught at the four corners. Dips to
       1.2 V are missed at 1 us on tt, ss_cold and ss_hot and at 3 us on ss_hot, and stay on the
       pending list.
   * - P3
     - The cell's comments gave 60 to 100 mV of hysteresis and 4 to 10 us of release, where the
       runs gave 36 to 56 mV and 9.7 to 17.5 us.
     - Documentation
     - Comments rewritten with the figures of the new cell.
     - Scratch runs of the cell at nine process and temperature corners, with a single
       res_xhigh_po pull-up of the same value: hysteresis 41 to 56 mV, release 8 to 19 us after
       the trip on a 1 ms ramp. The res_high_po chain that replaced it, because res_xhigh_po
       loses its temperature coefficient in ngspice, was run only in ``por_block`` (P1).
   * - P4
     - A 1 us ramp from 0 V (ss_hot, ss and tt at 85 C, 1.95 V) leaves VIN_OK high far under
       its trip, so the trim register can stay uncleared.
     - Documentation, no row missed
     - Datasheet, Known limitations
     - Failing

Held in the review: one clean release on every ramp from 1 us to 10 ms at the four corners, of
RST_N only (not of VIN_OK, P4), reset held through a 2 ms stall at 1.2 V, no false reset on a 1.6
to 1.95 V step with edges down to 10 ns, and about 1 uA drawn from VIN. The reset was not run
with mismatch or with the controller on transistors during a dip.

Crossings
---------

``make crossings`` ran every bench once at each corner that CI does not run, with the core
extracted, from configurations that ``scripts/crossings.py`` writes with the corners replaced.
Every row was met at every crossing except the stretch row on undershoot (40 mV), missed on ff
at 1.6 V and 85 C (43.1 mV) and on ss with low passives (42.5 mV). After the soft start the
startup and droop benches ran again at every crossing (``make crossings`` with those two benches
alone, tree of commit dd47871); the table's Undershoot and Startup columns give that run, with
startup_overshoot's peak beside t_on, and the stretch row is still missed at the same two
crossings (42.75 and 42.27 mV). The block benches, which print
figures and have no rows, worked at every crossing: the sink block gave 4.63 to 4.81 mA with its
bias line moving 17 to 27 mV at the edge, the mux's VG and VFB channels read 19 to 32 mV low
through their series resistors (the most with high passives), and the reset's dip to 0.8 V for 10 us was
caught every time.

The sweep ran while the design was still changing. The two ff crossings ran with the reset's
earlier lvt pull-up and with the controller's hold buffers, and their sink and power-up runs used
the default truncation tolerance. The ss and tt crossings ran with the reset's resistor pull-up.
The iq run at tt with low passives was lost when the sweep was stopped and was run again by
itself.
The whole-circuit system bench is not part of the sweep.

.. list-table::
   :header-rows: 1

   * - Crossing
     - VOUT (V)
     - PSR 1 kHz / 100 kHz (dB)
     - Least PM (deg) / GM (dB)
     - Undershoot (mV) / settle (us)
     - Noise (uV) / iq (uA)
     - Sink (mA)
     - Startup after EN (us) / peak (V)
     - Power-up release (us) / reset trip (V)
     - pa_gm (uS) / buf (MHz) / ea (dB)
   * - ff, 1.6 V, 85 C, low R and C
     - 1.1994 to 1.1996
     - 64.4 / 32.8
     - 52.5 / 18.9
     - 42.75 / 1.39
     - 46.4 / 200.1
     - 4.59
     - 6.41 / 1.2114
     - 6.35 / 1.287
     - 49.3 / 84 / 81.7
   * - ff, 1.95 V, -40 C, low R and C
     - 1.1997 to 1.1998
     - 73.7 / 37.4
     - 54.5 / 18.6
     - 22.95 / 0.26
     - 35.1 / 206.8
     - 4.63
     - 6.25 / 1.2117
     - 3.46 / 1.530
     - 69.7 / 134 / 86.2
   * - ss, 1.6 V, 85 C, low R and C
     - 1.1996 to 1.1998
     - 69.1 / 32.7
     - 50.7 / 17.6
     - 42.27 / 1.35
     - 45.8 / 200.2
     - 4.71
     - 6.84 / 1.2094
     - 8.23 / 1.369
     - 51.0 / 85 / 84.2
   * - tt, 1.8 V, 27 C, high R and C
     - 1.1997 to 1.1998
     - 73.0 / 31.0
     - 54.7 / 19.3
     - 37.35 / 1.39
     - 42.2 / 174.7
     - 4.60
     - 8.33 / 1.2102
     - 5.27 / 1.329
     - 57.9 / 103 / 85.5
   * - tt, 1.8 V, 27 C, low R and C
     - 1.1997 to 1.1998
     - 72.9 / 34.7
     - 52.4 / 17.9
     - 32.49 / 1.18
     - 41.2 / 203.7
     - 4.71
     - 6.61 / 1.2104
     - 5.22 / 1.385
     - 57.9 / 103 / 85.5

The least phase margin sits at 0.1 mA and 100 pF at every crossing.
