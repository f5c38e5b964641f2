Design failures and their fixes
===============================

Each note below is a failure we met while bringing up the first cut, with its cause and fix. The
figures come from transistor runs of the schematic at the corner named, made with scratch decks
of the core blocks (ldo_ea, ldo_pa, ldo_buf, ldo_pass) before the whole-chip benches existed,
unless a note says otherwise.

PSR at 1 kHz fell to 47 dB on ss_cold
-------------------------------------

The PMOS bias line started as 4/2 devices at 10 uA. On ss_cold their VSG reached 1.44 V, so the
first stage's tail sat at 1.36 V with only 0.24 V across its current source, which left it in
triode. The stage's current then followed VIN and PSR at 1 kHz and 10 mA fell to 47 dB, while the
other corners gave 54 to 62 dB.

Fix: every device on PB is now 16/1, close to weak inversion at 10 uA, so it stays saturated
with about 0.15 V across it. PSR at 1 kHz on ss_cold went to 55 dB in the same scratch run.

Output noise of 298 uVrms
-------------------------

The first whole-chip noise run at tt (``signoff sim`` of the noise bench) gave 298 uVrms from
10 Hz to 100 kHz against a limit of 80. The per-device summary of the .noise run put 205 uV on
each device of the error amplifier's NMOS mirror, almost all of it flicker noise. The mirror was
2/2, and the first stage had 20 kOhm of source degeneration, which lowered its gm and so raised
the mirror's noise referred to the input.

Fix: the degeneration is gone, the mirror is 16/8, and the slow path's strength is now set by
a common-source stage run at 2.5 uA with a low gm instead. Every NMOS mirror on NB and in the
parallel amplifier moved to L = 4. The same bench then gave 41 uVrms.

Low first-stage gain after the noise fix
----------------------------------------

The first try at a long mirror was 4/8. Its VGS of 0.8 V left the input pair about 0.2 V of
VSD on ff_hot, so the stage's gain fell to about 20. VOUT sat 4.5 mV low, and PSR at 1 kHz and
10 mA fell to 44 dB on ff_hot and ss_hot.

Fix: the mirror is 16/8 (VGS near 0.65 V), and the input pair is 40/2 a side, split in halves
for a common-centroid layout. PSR at 1 kHz went to 69 to 73 dB at the four corners, and VOUT to
within 0.5 mV of 1.2 V.

Controller gates gave wrong logic in ngspice
--------------------------------------------

The first transistor-level runs of the controller's gate netlist shifted and counted wrongly:
frames were taken a few bits early and SINK_ON toggled outside test mode, while the same netlist
passed the logic bench as gate-level Verilog. With ngspice's default step control the
simulator steps about 1 ns through a TCLK edge, and the flip-flops' hold margin is about
0.2 ns, so a flip-flop could take its neighbour's new value. Tighter reltol, trtol or chgtol,
Gear integration and a 0.25 ns step limit did not cure it.

Fix: ``scripts/frames.py --step-guard`` adds bench sources that only place breakpoints 40 ps
apart around each TCLK edge, each into its own resistor. With it, every internal net of the
controller matched the gate-level Verilog at every edge in the smoke run at tt. Every bench that
clocks the controller (sink and system) uses it. The netlist also gained one clkbuf_4 on TCLK,
because the pin's 10 ns edges are far slower than the library's characterised range.

Controller frames lost in the whole-chip transient
--------------------------------------------------

The system bench at tt, in the CI run that first included it, gave function_ok of 0. VOUT came
up at 1.1997 V, the wrong-key and cut-off frames were ignored, the frame for channel 0 was taken,
ATEST followed VOUT within 0.22 mV and the sink steps drooped ATEST by 23.6 mV. The later good
frames for channels 1, 2 and 3 were never taken. On ss_cold even the bad frames set test outputs,
and the sink bench there saw SINK_ON toggle at the wrong times. ss_hot and ff_hot passed.

The cause was the controller's netlist, not its logic. The kit's cell netlists carry no junction
areas, so the latch nodes inside the flip-flops had almost no capacitance, and ngspice's steps
through a clock edge left them in the wrong state. We went through three fixes in scratch and
``signoff sim`` runs:

1. Junction areas on every device of our own copy of each cell, and a wire load on every net of
   the gate netlist, with the step guard removed. The controller alone then passed its smoke run
   at tt, but in the whole-chip system bench, with its 10 ns step, the synchronised reset fell back
   low at falling TCLK edges and no frame was taken.
2. A 1 ns ceiling on the time step of the system and sink benches (the smoke run's step). The
   system bench at tt then took the frames for channels 0, 1 and 2 but not the one for channel 3,
   and on ss_cold it took none. A 2.5 ns ceiling, or Gear integration with the 10 ns step, did not
   help.
3. A 1 fF load on every inner net of each cell as well, an estimate of its li1 and poly wiring.
   The sink bench on ss_cold then read 4.48 mA with a 1.75 us edge, and the system bench passed
   on ss_cold, but at tt no frame was taken. A debug run at tt showed the zero counter of the
   framing logic going from 2 back to 1: bit 1 took its neighbour's new value, a hold race on the
   shortest path between two flip-flops (bit 0 through two gates into bit 1).
4. A dlygate4sd3_1 ahead of every flip-flop's D input, placed by ``scripts/ctrl_netlist.py``, the
   delay that a hold repair would add. The system bench then gave function_ok of 1 at tt, ss_cold
   and ss_hot, and the sink bench read 4.66 mA at tt (``signoff sim``, before the final CI run).

The system bench on ff_hot still missed the frame for channel 1. A debug run that saved every
register showed the frame's bit counter going from 6 to 15 at one rising edge. Around that edge
ngspice had taken one 1 ns step in which the clock buffer's output, every flip-flop's output and
the counter's next state all switched, followed by trapezoidal ringing of about 0.1 V. One
solved step with no time order in it acts as a zero hold time, so the "hold race" of step 3 was
the simulator's, not the circuit's. The OpenROAD flow confirms this from the other side: its
least hold slack at the fast corner is 0.22 ns without any delay cell.

5. ``.options trtol=1`` in the benches that clock the controller. The step now follows each
   edge (the clock buffer's output rises over about 0.4 ns in six steps and the flip-flops'
   outputs follow 0.3 ns later), and the decoded register states of a 5.5 us run on ff_hot
   matched the logic at every edge. Gear integration, ``chgtol=1e-16`` and a 5 ns or no step
   ceiling with ``trtol=1`` each gave wrong states in the same 5.5 us run. The hold buffers of
   step 4 were then taken out, so the SPICE netlist has exactly the gates that the logic,
   reset and flow benches see. The system bench gave function_ok of 1 at tt, ss_cold, ss_hot
   and ff_hot (``signoff sim``, 35 to 44 minutes of wall time a corner on a shared machine).

The price is time. The system bench's transient took about twice as long as with the default
tolerance. KLU (``.options klu``) won most of it back: the ff_hot run took 26 minutes instead of
35 on the same shared machine, with every figure of the run unchanged to the last digit printed.

The step guard of ``scripts/frames.py`` is no longer used by any bench.

Power-on reset released early after a quick power cycle
-------------------------------------------------------

In scratch runs of the reset circuit alone, switching VIN off and on again within 100 us failed on
ss_cold. The gates of the level detector's mirror held about 0.6 V for tens of microseconds
after VIN fell, so the next ramp started as "good" and the reset was never asserted.

Fix: an lvt diode from the mirror gate to VIN drains that node when VIN drops, and a 72 fF MIM
capacitor from VIN to the detector node holds it high during any fast ramp. Re-ramps after 1, 10
and 100 us at 0 V then passed at all four corners in the same scratch runs.

Sink bias line dipped as the sink switched on
---------------------------------------------

In the sink's block bench at tt, closing the source switch pulled the mirror's channel charge
from NS and dipped it by about 36 mV with the unit diode alone, which would make a wrong current
step. Fix: a 10 pF MIM reservoir on NS, placed over the mirror, brings the dip to 14 to 29 mV at
the four corners (``signoff sim`` of ``sink_block``). Going much lower needs a buffered mirror
gate. The price is that NS, now about 18 pF, takes about 1.5 us to charge from the core's 10 uA
when test mode starts.

Power-on reset trip out of range on fs at -40 C
-----------------------------------------------

In scratch runs of the reset circuit alone (1 ms ramp to 1.6 V, 1 kOhm from EN to VIN, 30 fF
on RST_N), the level detector never tripped on fs at -40 C. Its rising trip there was 1.688 V and
the falling one 1.648 V, so RST_N stayed low for good inside the operating range, while sf at
-40 C tripped at 1.318 V. The trip was set by an lvt pfet pull-up on det against the nfet mirror
of the stack. The kit moves the lvt pfet's threshold by about 0.15 V on fs and sf and the nfets'
by less than 0.03 V, so the pull-up alone moved the trip by 0.3 to 0.4 V.

Fix: det is pulled up by a 5.2 MOhm resistor, so only nfets and a resistor set the trip, and
the hysteresis leg is 40 % of the mirror instead of 15 %, because the resistor's current rises
less steeply with VIN than the pfet's did. The first version used one res_xhigh_po, which loses
its temperature coefficient in ngspice, so the resistor is now ten res_high_po units in series.
With them, ``signoff sim`` of ``por_block`` gives a slow-ramp trip of 1.352 V at tt, 1.467 V on
ss_cold, 1.305 V on ss_hot, 1.246 V on ff_hot, 1.479 V on fs at -40 C and 1.241 V on sf at
85 C, every one at or below 1.6 V less 120 mV.

Power-on reset missed short VIN dips
------------------------------------

In the reset's block bench (``signoff sim`` of ``por_block``), VIN dips from full level to 0.8 V for
10 us with 1 us edges. With the first cut of the reset, RST_N simply followed VIN down on ss_hot
and was never asserted. The mirror gate sx held about 0.55 V through the dip, and at 85 C on ss
the mirror sank more than the lvt pull-up could source at 0.8 V. The resistor pull-up of the
trip fix above holds det at VIN whatever its threshold, and the same bench now asserts RST_N on
every corner (tt, ss_cold, ss_hot and ff_hot, and fs at -40 C and sf at 85 C).

Shorter dips are still missed. In scratch runs of the res_xhigh_po version with dips to 0.3 to 1.2 V and 1 us edges, dips of
10 and 40 us were caught at all four corners, but 1 us dips were missed everywhere (except 0.3 V
on ff_hot), and 3 us dips were missed on ss_hot and on ff_hot above 0.3 V, and at 0.3 and 1.2 V
on tt. The sx discharge diode and the timer cannot follow a microsecond dip. Catching them needs
a supply-drop path that does not wait for det, for example a pfet whose source sits on a
capacitor held near the last good VIN and whose gate is on VIN, pulling det high and emptying the
timer once VIN falls about one threshold below it.

Fix, second round: that path, built. pk follows VIN through a 5.2 MOhm res_high_po chain onto a
1.8 pF MIM (about 10 us), and an lvt pfet (4/1) from pk to det, gate on VIN and well on pk, pulls
det up when VIN falls faster than pk by more than its threshold. In ``signoff sim`` of
``por_block`` (schematic, as ldo_por is not drawn) on the tree of commit 608d56a with the change,
which commit f378122 made, dips to 0.3 and 0.8 V for 1 and 3 us
reset the controller at tt, ss_cold, ss_hot and ff_hot, where none did before. Dips to 1.2 V are
caught at 3 us on tt and ss_cold and at 1 and 3 us on ff_hot, and still missed at 1 us on tt,
ss_cold and ss_hot and at 3 us on ss_hot, where 1.2 V lies only 0.4 to 0.6 V under VIN, near the
pfet's threshold. The slow-ramp trip moved by 5 mV or less (1.250 V on ff_hot, 1.479 V on fs at
-40 C, 1.240 V on sf at 85 C), a fall from 1.95 to 1.6 V with a 1 us edge gave no reset on
ff_hot, tt and sf at 85 C, nor one to 1.5 V on ff_hot and sf, and the powerup bench's release moved by under 0.01 us at the four corners. The first try,
a 1/0.35 pfet, also caught the 1.2 V dips on tt and ff_hot, but its leakage raised the ff_hot trip
by 40 mV; a 1/1 pfet kept the trip and missed the 3 us dip to 1.2 V on tt. The remaining 1.2 V
dips stay on the pending list as por-brownout.

make model and make tester failed from a clean clone
----------------------------------------------------

From a fresh tree, ``make model CORNER=ss_hot`` stopped with "run make all first". ``make
tester`` had the same gap on reading: it built the frames and the controller but not the drawn
core that its bench simulates extracted (it was not run from a fresh tree before the fix). Cause:
the targets checked for, or built, only part of what their benches read. Fix: both depend on
``all`` (controller netlist, frames and the drawn core); ``make model CORNER=ss_hot`` and ``make
tester-tt`` then ran from trees with no ``build/`` on commit b848872's files.

Test-channel loop runs came up in reset
---------------------------------------

The loop benches with channel 1 or 2 selected seed the controller's flip-flops in test mode with
generated nodesets. At tt the operating point still came up with every test output low. ngspice
had fallen back to gmin stepping, which drops the nodesets, and the gmin path to ground pulled
the latches into their reset state. With ``gminsteps=0 srcsteps=0`` the state held at tt, but on
ff_hot Newton alone did not converge and the transient operating point ran for half an hour.

Fix: no gmin or source stepping, and KLU, so that on ff_hot the transient operating point keeps
the state and finishes in seconds. Each deck checks that the selected SEL line is at VIN and the
others are low before its AC runs. All four corners met pm_channel1 and pm_channel2 in the CI run
of commit 30fca4c.

With the soft start in the chip, the CI run of commit 7a7871f gave no figure for channel 2 on
ff_hot: the transient operating point failed (timestep too small) after 7.5 minutes, three times
over (the operating point and the two AC runs). The soft start's ramp node is driven by one
pfet at no current and its references sit behind followers at no current, so the solve had to
find them from nothing. Fix: the channel deck sets nodesets for the soft start as it stands once
its ramp has ended. The eight channel runs at the four corners then took 23 to 25 s for four side
by side, with phase margins of 49.4 to 52.3 degrees (``signoff sim`` on commit 7a7871f with the
fix, core extracted).

CI over its 30-minute aim (fixed)
---------------------------------

The CI run of commit 30fca4c took 66 minutes on 8 cores. signoff starts a bench's runs in the
order of the rows that use it, so the system bench starts only after the vout, psr, loop, droop,
noise, iq, sink and startup runs have been handed out, and its four corners then run for about
25 minutes each. Its transient needs about 1200 steps per microsecond of running TCLK (the 1 ns
ceiling, plus extra steps at each edge), over 41.5 us.

What we changed:

1. KLU and ``noopiter`` on the operating points of the vout, psr and loop benches (noopiter alone
   in the noise bench, whose analysis does not run with KLU). Newton from the nodesets never
   converges on the whole chip, so noopiter goes straight to gmin stepping. In ngspice reruns of
   decks that the CI run of commit 30fca4c left (core extracted), a loop run at tt took 18 s with
   both, where KLU alone took 74 s and neither 137 s (those two side by side), and a vout sample
   on ff_hot took 7 to 8 s against 20 s, with the same figures.
2. Step ceilings that follow the analog waveforms in the droop (20 ns), startup (200 ns) and
   powerup (20 ns) transients, in place of the print step. In ``signoff sim`` on the tree of
   commit db303fb (core extracted), at tt the droop run took 2,033 steps
   against 8,025 for 35.26 against 35.21 mV, and power-up 1,539 against 3,037 with the release
   5.260 against 5.249 us. Start-up took 835 steps against 4,020 with a 50 ns ceiling (the same
   t_on within 2 ns at tt) and about 250 with 200 ns on the tree of commit c8d6e29 (t_on within
   30 ns of the CI run of commit 5e79328 on ss_hot).

What did not work for the clocked benches, each tried in an 18 us ngspice run of the system
bench's ff_hot deck from the CI run of commit 30fca4c (core extracted), edited for each option,
and compared with the 1 ns run (21,460 steps, right logic):

* A 2 ns ceiling (12,348 steps), ``newtrunc`` with a 20 ns ceiling, and ``chgtol=1e-15`` with a 5
  or 10 ns ceiling, all with ``trtol=1``, missed the good frame for channel 0.
* ``chgtol=1e-16`` with a 5 ns ceiling and ``chgtol=1e-17`` with 20 ns kept the logic right, but
  took 22,244 and 28,634 steps, about 200 of them at every clock edge. With the default trtol,
  ``chgtol=1e-16`` at 10 ns missed the frame.
* A step pacer, a bench source on its own capacitor that forces steps near 1 ns for 30 or 40 ns
  after each TCLK edge and lets them grow to 20 ns between edges, missed the frame. A debug run
  that read every register 100 ns after each rising edge showed the zero-run counter wrong from
  the second edge on, where the 1 ns run counted up. ``xmu=0.2`` (damped
  trapezoidal steps) did not cure it, with or without the pacer.
* TCLK at 8 MHz (the flow met it with 50.47 ns of setup slack) would halve the system bench. The
  sink then stays on for only 2 us and has not settled. In ``signoff sim`` at tt on the tree of
  commit db303fb with the clock change (core extracted) the sink bench read 4.08 mA against
  4.66 mA at 4 MHz, and the system bench's channel 3 read gave 2.62 mA, so function_ok was 0.
  The benches and the flow stay at 4 MHz.

What helped the system bench a little: ``bypass=1`` made an 8 us run of the tt deck of the same
CI run 12 % faster with the same waveforms within 1.5 mV, and the frames now carry only the zeros
that the checks need (37 us in place of 41.5 us, with the clock from 1 us). With both,
``signoff sim`` of the system bench on the tree of commit c8d6e29 (core extracted) gave
function_ok of 1 at all four corners in 1,072 to 1,214 s a corner, four side by side.

That first trim read VOUT at 2.5 to 3.0 us, still in the start-up tail on ss_cold (1.1965 V
against 1.1997 V before, with 1.1635 V, just below the band, at 2.0 us, in the system bench of the
CI run of commit c8d6e29). It passed, but only because the tail had nearly settled. The first
frame now follows twelve zeros, so the window sits at 3.5 to 4.0 us, where that run's VOUT was
1.1993 to 1.1997 V, and the bench runs 38 us.

Step control, second round. Each of these runs changed one setting in the sink bench's ff_hot
deck (15.6 us, core extracted, tree of commit edf7731), against 225 s, 18,418 steps and 4.7166 mA
with bypass at the 1 ns ceiling, up to eight ngspice runs side by side:

* Gear integration at 2 and 5 ns, a 1.25 ns ceiling, and ``reltol=2e-3``: the sink never
  switched on.
* ``chgtol=1e-17`` with the default trtol at 5 ns: SINK_ON rose at 2.75 us with no frame sent
  (a read of 0.004 mA); ``chgtol=1e-18`` at 10 ns: the sink never switched on.
* ``chgtol=1e-16`` with trtol 3 at 3 ns, trtol 2 at 4 ns and trtol 1 at 5 ns, and ``chgtol=1e-17``
  with trtol 2 at 5 ns: the right current, but 228, 272, 336 and 365 s, with up to four Newton
  iterations a step.
* ``abstol=1e-10 vntol=1e-5``: the right logic in 210 s, with the current 0.3 % off. Not taken for
  7 %.
* Device evaluation took 176 of the 252 s of the run without bypass, and the controller holds
  1236 of the chip's 1439 devices. Holding TCLK low made the steps no cheaper.

A debug run at 2 ns saved the nodes of one flip-flop (zero_run[0]). In a single 0.4 ns step, 2 ns
before the clock reached it, its master and slave latches both settled in their other state, while
a node inside its pull-up stack stood 0.2 V above VIN. A flip with no clock edge is numerical: the
charge on these nodes is below ngspice's charge tolerance, so the truncation check does not see
it. ``make kit-cell-caps`` extracts the kit's flip-flop with Magic from its layout: 1.2 to 3.1 fF
of wiring on its latch and clock nodes and under 0.4 fF inside its stacks, close to the 1 fF
estimate. The extracted cell in place of the estimated one still failed at 2 ns. More capacitance
on every node did cure it. With the 1 fF inner-net estimate and a shunt of 2 fF on every node, the
sink bench at 2 ns on ff_hot still miscounted (SINK_ON three cycles early). With 4 or 6 fF the
logic matched the 1 ns run at 2, 2.5 and 3 ns on ff_hot, and 6 fF at 3 ns took 150 s against 168 s
for 4 fF at 2.5 ns in the same batch.

What we changed, second round:

3. ``.options cshunt=6e-15`` and a 3 ns step ceiling in the system and sink benches. The shunt is
   an estimate beyond the wire loads, named as one in the README. With it, ``signoff sim`` on the
   tree of commit 97c29dc with this change (core extracted) gave function_ok of 1 at all four
   corners in 436 to 526 s a corner, with seven runs side by side, and the sink bench 4.46, 4.50
   and 4.64 mA at ss_cold, ss_hot and tt (4.45 mA at ss_cold at 1 ns without the shunt). Beside
   1 ns runs without the shunt on the tree of commit 97c29dc, the system bench's figures on
   ff_hot and ss_cold moved by at most 1.5 mV in the droop (38.31 against 39.86 mV on ff_hot),
   1.2 mV in VOUT and 0.03 mA in the sink read (3.965 against 3.968 mA on ff_hot, 4.525
   against 4.494 mA on ss_cold).
4. The sink bench sends its frame 1 us earlier, as the system bench does, and runs 14.2 us, with
   bypass. The droop step comes at 10 us in place of 30 us: VOUT is flat from 4 us at ss_cold, and
   the undershoot at ss_hot stayed 48.18 mV (``signoff sim`` on the tree of commit 97c29dc).

With changes 1 and 2, the CI run of commit 5e79328 took 41 minutes. With the trimmed system bench
as well, that of commit c8d6e29 took 36 minutes (2161 s), against 66 minutes before. In the
latter signoff started the system bench 9 minutes in, and its corners took 1,240 to 1,390 s.

With changes 3 and 4, the CI run of commit ad5ab2c took 17 minutes (1004 s). signoff started the
system bench 4 minutes in, its corners took 588 to 640 s, and function_ok was 1 at all four. The
sink row read 4.46 to 4.71 mA against 4.48 to 4.72 mA in the run of commit c8d6e29, and every other
row gave the figures of that run. The CI run of commit d61de03, which adds the reset's brownout
path, took 22 minutes (1290 s), with the system bench's corners at 742 to 828 s; the cause of
that difference was not measured.

Cause: the 1 fF estimates leave charges on the flip-flops' nodes below the
simulator's charge tolerance, so its step control cannot see a latch settle in its other state,
and only a 1 ns ceiling or more capacitance kept the logic right. The shunt is the cheaper of the
two.

Later the shunt, which ``cshunt`` puts on every node of the chip, analog blocks included, moved
onto the controller's nets alone: ``scripts/ctrl_netlist.py`` writes 6 fF on each of them as a step
aid, and ``benches/clocked.inc`` has no shunt. It is a numerical aid, not an estimate of wiring.
The design review's table for DR18 gives the system and sink benches with the aid at 3 ns and
without it at 1 ns at the four corners: function_ok of 1 in every system run and sink figures
within 0.013 mA.

VOUT overshot to 1.64 V at every enable
---------------------------------------

The startup bench at tt, 0.1 and 10 mA, 20 and 100 pF, gave a VOUT peak of 1.632 to 1.636 V
about half a microsecond after EN rose (``signoff sim`` of the startup bench on the tree of commit
de27db6, core extracted). While VFB is below VREF1 the first stage pours its whole tail into CE,
VE winds up, and the common-source stage, whose current has no limit, holds VP low against the
parallel amplifier until VE winds back. The old start-up row could not see it, since it took the
3 % band around the run's own final value.

Fix: ``ldo_softstart`` ramps the reference that both input pairs see from 0 to 0.5 V in about
3 us, released by EN and by the reset's level detector, so VFB tracks the reference and VE never
leaves its balance. Two tries on the way, in scratch copies of that tree with the core extracted:

1. A ramp pfet of 1/2 (twice today's current) gave 1.234 V at ff_hot: the ramp was faster than
   the slow path could follow and VE ran ahead. 1/4 gave 1.208 to 1.211 V at the four corners.
2. Without capacitors on REF1 and REF2 the followers, which only pull up, left the two nodes
   floating until the ramp reached them. On a 1 us VIN ramp with EN tied to VIN at ff_hot the
   error amplifier's tail pulled REF1 up to about 0.5 V through the pair's gate capacitance
   before the soft start released, and VOUT reached 1.48 V. One MIM unit on each node holds
   them at ground until the ramp takes them.

The row startup_overshoot bounds the peak at 1.26 V after an EN edge and after 1 and 10 us VIN
ramps, and the fault soft_start_bypassed puts the pins back on the pairs.

The trim's string current missed itself by 0.9 uA
-------------------------------------------------

The first ``ldo_trim`` sourced its string current from a 1.6/1 pfet on PB and sank it through a
0.8/4 nfet on NB, each meant as a tenth of its 10 uA bias diode. The trim block bench at tt
(``signoff sim`` of trim_block on the schematic) gave 1.67 uA from the source and 0.75 uA into the
sink, since narrow devices do not scale with their bias diodes, and the 0.92 uA difference ran out
through REF2's follower and the pin's 10 kOhm, 9.2 mV in all.

Fix: the sink mirrors a replica of the source (a second 1.6/1 pfet into a 2/4 nfet diode), so the
two match whatever the narrow-width error is. The same bench gave at most 35 nA into the pin at the
four corners, 0.35 mV across 10 kOhm, and the search nulls it with the rest.

The trim string moved REF2 during the soft start
------------------------------------------------

The string draws its current through REF2's follower, and the follower can only source. Three
arrangements were run at start-up (``signoff sim`` of startup, controller and core as named):

1. Switches on the string's ends gated by the ramp itself (schematic, with a stand-in for the
   controller): the sink came on while REF2 was still rising, REF2 ran up to 70 mV behind REF1,
   VE wound up, and VOUT peaked at 1.233 to 1.238 V at ff_hot, 10 mA, 100 pF, where the design
   before the trim gave 1.208 to 1.211 V.
2. The same switches gated by an inverter on the ramp that trips near 0.6 to 0.7 VIN (CI run of
   commit 3429ab7, core extracted): peaks of 1.2788 V at ss_hot, 0.1 mA, 100 pF and 1.2366 V at
   tt, 0.1 mA, 20 pF, so startup_overshoot failed. The inverter's output falls as slowly as the
   ramp climbs, the sink's switch, whose source sits lower, closed first, and REF2 dipped 40 mV.
   Moving both switches to the rails, the source's on the first inverter's output, made it a
   50 mV rise instead: that output turned the source on well before the sink.
3. Both switches at the rails on a sharp complementary pair from two more inverters, so they
   close at the same instant, and a switch across the filter that holds REFT on REF2 until then
   (scratch copy of commit 3429ab7, core extracted): peaks of 1.209 to 1.215 V at the four
   corners at 0.1 mA, 20 and 100 pF after an EN edge.
Operating points that start from nodesets fell back to the transient operating point
-----------------------------------------------------------------------------------

The trim search sets the trim register through nodesets on the controller's flip-flops, and the
loop bench with a test channel sets the channel's flip-flops the same way. Both turn gmin and
source stepping off, since stepping drops the nodesets. With the trim in place, Newton's default
of 100 iterations often failed to converge, and ngspice fell back to its transient operating
point. In the loop bench on ff_hot with channel 2 that fallback went to NaN after 12 minutes, and
in the trim search some measuring-mode points took several minutes each (``signoff sim`` of
loop_channel and trim_search, core extracted, tree of commit 2ad4c84 with the benches as they
stood). Starting every point from a single solved baseline was not enough for the measuring mode,
whose VOUT moves by up to 0.15 V over the codes.

Fix: both benches allow Newton 1000 iterations (``itl1=1000``), and the trim search starts each
point from the solution of its neighbour in the same mode. The loop bench then converged on
ff_hot without the fallback, and a measuring-mode point that had run for minutes converged in
10 s.

In the next CI runs the same bench still failed at ss_cold. In a CI run of commit 6fb75a8 on
this machine, the point at code -3 in normal mode with VREF2 17 mV low went to NaN in Newton
("singular matrix" at a tap switch of ``ldo_trim``), and ngspice's transient operating point
then failed with "timestep too small"; with VREF2 17 mV high, the first point ran past the
bench's 900 s limit. Cause: KLU. The same deck with ngspice's default solver converged in 59
iterations and 21 s, with code -3 read back. A gmin-stepping fallback was no answer while the
register sat on nodesets, which stepping drops.

Fix: the search's operating points drop KLU and hold the controller's flip-flops by ``.ic``
lines, each point being the bias point of a transient stopped after its first step. ngspice
keeps ``.ic`` nodes clamped through gmin and source stepping, so a point whose Newton fails
steps to a solution with the register at its code: the code-0 point, which starts from no
nodeset, took gmin stepping and about 100 s at ss_cold, and kept its code. The AC runs, which
need the operating point without clamps, start from the solved point at their code with the
register's nodesets, and both read the code back. A point costs 20 to 25 s at ss_cold (hand
runs and ``signoff sim`` of trim_search at ss_cold, core extracted, working tree after commit
e0246f3).
In the CI run of commit a540e1b all eight runs found the transistors' code. The cost moved to
time: on ff_hot, Newton failed on most measuring-mode points even from the solved neighbour
(one such point needed 1753 iterations when allowed 3000), each falling back to gmin stepping
at about 100 s, so those two runs took 27 and 29 minutes against 11 at tt. ngspice's
transient operating point is no way out: it stops after 10 us, before the trim's filter and
ATEST's 10 MOhm and 10 pF have settled (VOUT 0.43 mV off the stepped solution, ATEST at 0.40 V
against 1.74 V), and with its own settings it lost the code (hand runs of the ff_hot point at
code +2, VREF2 17 mV low, from that run's folder). The cause was the start: the neighbour's
nodesets put the controller's decoding gates and the trim's tap switches in the neighbour's
code, against the register's clamps. From the normal-mode point at the same code, which has
them right, the same point converged by Newton in 52 iterations and 19 s (from the gmin-stepped
point two codes away it took 47, so the analog start was never the trouble).

Fix: a measuring-mode point takes the controller's and the trim switches' nodes from the
normal-mode point at its own code, and the rest from its neighbour. ``signoff sim`` of
trim_search on ff_hot with VREF2 17 mV low then took 13.7 minutes, with only the first
measuring-mode point stepping gmin, and found the same code and PSR as the CI run (working
tree after commit f40fd5b). In the CI run of commit bc923ce the eight runs took 10 to 17.6 minutes
each beside the rest of the run, against 11 to 29 before, with the same figures.

The second version's power-on reset tripped above its supply
-----------------------------------------------------------

A copy of ``ldo_por`` with a lower trip was the first cut of ``lowdrop_por``, for VIN of 1.3 V.
It never tripped on a 1 ms ramp to 1.3 V at tt, ss_cold, ss_hot and fs at -40 C, with trips of
1.35 to 1.48 V. Lowering the trip by the mirror's ratio widened its spread from 0.245 to 0.29 V,
and with a mirror ten times wider the falling trip at tt fell to 0.54 V, since the mirror's gate
charge held ``sx`` up. With the first version's long devices and its peak-hold brownout path,
1 us dips from 1.3 to 0.8 V were missed on ss_cold, ss_hot and sf at -40 C: the brownout pfet
sees about 0.5 V of gate drive, and ``sx`` carried about 2 pF. A balanced first buffer missed
the same dip on sf at 85 C, and four timer pfets held reset 13 to 25 us after the trip.

Fix: stack, mirror and hysteresis leg are one small lvt unit (0.42/2.5), the stack's upper diode
in a well tied to ``sx``, so the trip follows one threshold and ``sx`` follows VIN down within a
microsecond; the detector is then the brownout path, and the peak-hold path is gone. The first
buffer is an lvt nfet against a weak pfet, and the timer has two pfets. The rising trip is 0.91
to 1.21 V over tt, ss_cold, ss_hot, ff_hot and fs and sf at -40 and 85 C, with 33 to 43 mV of
hysteresis, and every 1, 3 and 10 us dip to 0.3 and 0.8 V asserts reset (``signoff sim`` of
lowdrop_por_block on the schematic, in a configuration written for the run with those corners).
A ``dfrtp_1`` of the controller cleared, held and clocked at 0.90 V on sf and ff at 85 C, so the
lowest trip is safe (plain ngspice, same models); at 0.6 V on ss_cold it failed to clock a 1.

The block bench had three defects of its own, found by reading the waveforms. A dip counted as
caught only if RST_N was low at the instant VIN returned, which called a dip missed when reset
came 0.25 us later; a dip now counts when RST_N falls under VIN/2 between its start and 5 us
after VIN is back. The hold after a 0.3 V dip read negative, since RST_N crosses VIN/2 while the
cell is unpowered. The EN pulse at 40 us fell inside the release delay on sf at -40 C and now
comes at 80 us.

The second version's operating-point bench filled the memory
------------------------------------------------------------

The operating-point bench of the 0.1 V dropout version printed its figures at ss_cold and then
kept ngspice running at full load, its resident memory passing 2 GB within a minute; earlier
runs of the same deck ended with the machine restarting. The deck took the least saturation
margin as one expression of sixteen nested two-argument ``min()`` calls, and ngspice's control
language spent its memory on that one line.

Fix: the least margin is taken one comparison a line, with ``if``. The same run then ended in
about 20 s. Benches of the version run under a memory limit (``ulimit -v``) while they are
designed.

The second version's error amplifier had 13 dB of gain
------------------------------------------------------

The first cut of ``lowdrop_ea`` put the native pair's drains straight on an lvt PMOS mirror, as
the first version does with its pfet pair. At 1.3 V the mirror's VSG leaves the pair only
0.25 V, and the native device at L = 0.5 has a gm / gds of about 5 there (73.5 against 14.7 uS
a half, operating point on ss_cold). The first stage's gain was 13 dB, the slow path added
little to the parallel amplifier's, and the loop gain was flat from 1 to 100 kHz: PSR read 21.7
and 20.9 dB at 1 and 100 kHz on ss_cold at 10 mA (``signoff sim --schematic`` of psr), with VOUT
10 mV low at the operating point.

Fix: a folded cascode. The pair's drains sit 0.25 V under VIN on lvt pfet sources, and lvt pfet
cascodes take the signal down to the first version's NMOS mirror; their gate comes from a
replica of the cascode under a 100 kOhm resistor, so the fold sits I R under VIN at every
corner. VE is again referred to ground, as in the first version, with its capacitor to VSS and
an nfet common-source stage. PSR at ss_cold, 10 mA and 100 pF rose to 58.4 and 28.8 dB
(same bench), and VOUT to 1.1998 V.

The second version's pass device leaked past its least load on ff_hot
---------------------------------------------------------------------

With ``pfet_01v8_lvt`` of 2000/0.35 the loop bench on ff_hot at 0.1 mA found no crossover: the
loop gain was under 0 dB at its lowest frequency. The operating point read VOUT 1.331 V with VG
at 1.927 V, 23 mV under VIN, the follower out of saturation: the device leaked more than the
load and the divider take. A sweep of the devices alone (plain ngspice, ff at 85 C, VSG = 0,
VSD = 0.75 V) gave 89 uA per mm for the lvt device at L = 0.35, 7.5 at L = 0.5 and 2.6 at L =
0.65, against 2.5 uA per mm for ``pfet_01v8`` at L = 0.15, which needs VG of 0.16 V on ss_cold.

Fix: L = 0.5. At 2.4 mm it held VOUT at 1.2003 V on ff_hot at 0.1 mA and kept VG at 0.33 V on
ss_cold at 10 mA (operating-point bench, schematic).

The second version's PSR at 100 kHz fell to 11 dB on ss_hot
-----------------------------------------------------------

With the folded cascode PSR at 100 kHz read 28.3 dB on ss_cold but 11.1 dB on ss_hot, at 10 mA
(psr bench, schematic). On ss_hot the native follower's VGS is -0.19 V, so VP sat 0.2 V over
ground, and the common-source stage, the first version's 8/8 nfet, had 24 mV over its VDSAT: its
output conductance took the gain at VP. The gain from VFB to VP at 100 kHz was 39 on ss_hot
against 190 on ss_cold (AC probes of the internal nodes with VIN driven).

Fix, in two steps. The common-source stage is 32/4, in weak inversion with 116 mV over its
VDSAT on ss_hot; PSR at 100 kHz rose to 17.2 dB and at 1 kHz to 52.6 dB. The rest was the pass
device's gm / gds in triode, 0.32 on ss_hot at 2.4 mm, so VG had to swing 4.1 times VIN's
ripple; at 4.8 mm PSR at 100 kHz reads 25.8 dB and at 1 kHz 62.3 dB on ss_hot, and the phase
margin on ff_hot at 0.1 mA and 100 pF rose from 54.6 to 57.4 deg (same benches).

The second version's operating point on ss_cold was no operating point
----------------------------------------------------------------------

The first whole run of ``signoff/lowdrop.toml`` read VOUT 0.666 V in the operating-point bench on
ss_cold at 10 mA, with the pass device in saturation, where the psr and vout benches of the same
run read a regulating chip. Its log showed gmin and source stepping failing and ngspice falling
back to a transient operating point, which stopped with the soft start's ramp at 0.81 V, REF1 at
0.28 V and VOUT at 2.4 times that: the ramp was still charging, so the point was none. The bench
had none of the options that the vout and psr benches carry.

Fix: ``.options klu noopiter``, as in the vout bench; the same point then converged by gmin
stepping, with VOUT 1.2004 V and the ramp at VIN (``signoff sim --schematic`` of op on ss_cold).
The bench now prints the ramp and reads no margin when VOUT is 3 % or more from 1.2 V.

The second version's slower start-up broke two benches' timing
--------------------------------------------------------------

At VIN of 1.3 V the soft start brings VOUT within 3 % of 1.2 V in 10.7 us at tt and about 15 us
on ss_cold (startup bench), against 7.5 and 8.5 us for the first version. The droop bench's load
step at 15 us then came while VOUT was still rising on ss_cold: it read 1.164 V before the step
and an undershoot of -16.5 mV, a figure that the 80 mV row could never fail. The system bench
read VOUT 0.923 V at tt 2.5 us ahead of its first frame, and its function check failed
(``signoff sim --schematic`` of both, at those corners).

Fix: the droop bench's post now fails when VOUT moves more than its 12 mV settling band in the
2 us before the step, for both versions. The version's droop bench steps at 25 us and its
system bench has seventy-two zeros ahead of its frames in place of thirty-six
(``scripts/lowdrop_benches.py`` writes both changes, and the Makefile the second frame file).

The second version's system bench failed on ss_cold and ss_hot
--------------------------------------------------------------

In the version's run on a clean clone of commit 029c3ef the function row failed on ss_cold and
ss_hot. On both the trim register held code +4 (bit 2 high) from the start of the run: VIN is
steady from the start, so the power-on reset never clears the register, and the operating
point had come up with the bit set. On ss_cold the sink read through ATEST was 3.46 mA, 11 %
under the sink's true 3.89 mA and under the 3.75 mA that the function check takes.

Fix: the version's system bench takes the controller's reset nodesets, as its operating-point
benches do, and the trim then held code 0 until the trim frame on both corners (``signoff sim
--schematic`` of system). The first version's system bench takes none; its operating point came
up with code 0 at all four corners in the CI runs of commits a540e1b and bc923ce, whose function
rows passed, and it is left as it is.
The sink's bias copy in ``lowdrop_ea`` is 18/1 against its 16/1 diode, 12.5 % more current.

CI failed with both versions side by side
-----------------------------------------

The CI run of commit 5496e97 ran ``signoff/lowdrop.toml`` beside ``signoff/ldo.toml`` on 8
cores, as the Makefile then did for every configuration. The version's run ended in SIGNOFF OPEN
after 63 minutes, twice its time alone, and two of the first version's trim_search runs, on
ss_cold with VREF2 planted 17 mV low among them, had not finished after their 30-minute time-out
(they took up to 17.6 minutes in the CI run of commit bc923ce), so ``trim_null`` gave no value
and CI failed after 68 minutes.

Fix, for a time: the version's configuration ran by ``make lowdrop-signoff`` and not in CI. It
is back in CI since the changes of the next note, and the CI run of commit a688546 passed with
both versions side by side, in 71 minutes (``signoff/pending``, ci-time). No time-out was raised.

The CI run of commit 52e9ed5 failed again, after 4954 s. The part of its output on record ends with
the version's SIGNOFF PASS and does not show which item of ``signoff/ldo.toml`` failed. A clean
clone of the same commit passed here in 4621 s, with up to 16 ngspice runs on 8 cores for most of
the run. There the first version's trim_search runs on tt and ss_cold, which ran beside both
versions' system benches, took 25.1 to 29.0 minutes against their 30-minute time-out, and those on
ss_hot and ff_hot, after the system benches, 7.2 to 10.0 minutes. The measuring-mode point at code
0 fell back to gmin stepping and took 12 of the 29 minutes on ss_cold with VREF2 planted 17 mV
high. The version's system runs took up to 47.4 minutes against 60. A trim search over its time-out
is therefore the likely cause, though we did not see it.

Fix: the Makefile runs the configurations one at a time, each on all cores. In the CI run of commit
48b8c52 the trim_search runs took up to 10.4 minutes, the first version's system runs up to 22.2
minutes and the version's up to 27.4 minutes. ``make test`` took 4951 s against the 4621 s of the
same benches side by side, partly because the first version's faults ran on few cores for their 815
s (one to three ngspice runs at a time where we looked). No time-out was raised.

Both versions side by side over 45 minutes
------------------------------------------

With the version's configuration back in CI, the CPU time of the two runs added up to about 460
core-minutes, which on 8 cores is close to an hour. We took these from the per-run times of the
CI run of commit 57cc85f and of the version's run on a clean clone of commit 79a4e0a: the system
benches (75 and 72 core-minutes), the first version's trim_search (92, eight runs of 10 to 15
minutes), the vout benches (27.5 and 47) and the sink benches (19 and 17).

What we changed:

1. trim_search walks from code 0 toward the two nulls, one code at a time in normal and measuring
   mode, until VOUT's difference and the parallel amplifier's current have each changed sign
   between two neighbours, in place of solving all sixteen codes. Both readings move one way with
   the code, so the nearest code to each null is one of the two around its change of sign. On
   ss_cold with VREF2 planted 17 mV high (``signoff sim`` on the tree of commit f3d1e38 with the
   change) it solved codes -5 to +1 in 5.6 minutes and gave the full sweep's codes (-4 and -4)
   and PSR (34.2457 dB).
2. The version's system bench starts from the enabled chip's regulating point, with eight zeros
   ahead of the first frame in place of seventy-two, so its run is 41.5 us in place of 57.5 us.
   The point starts from nodesets of every node of the chip, which ``make`` solves at tt at two
   supplies (``scripts/chip_nodesets.py``), each node a straight line in VIN.
3. The version's sink row takes the system bench's true sink current, the sum of the sink's
   mirror slices in channel 3's step, and its own sink bench is gone. The first version's sink
   bench read 0.5 to 1.6 % more from the supply's step at each corner in the run of commit
   79a4e0a.

On the way to change 2, the system bench's first operating point on ss_cold had every controller
output at 0.61 V and VOUT at 0.15 V; the chip then started over and missed every frame
(``signoff sim`` on the tree of commit 296458e with the chip's nodesets added, schematics). The
same deck solved with ``op`` alone gave VOUT of 1.200 V and the controller in reset with bypass
off, and 0.15 V with it on: with bypass, true gmin stepping on ss_cold ends at a point that is no
solution. The bench now solves its operating point with bypass off, stops after it, and resumes
the transient with bypass on. ``delete 1`` clears the stop, else ``resume`` stops again at
once; ``delete all`` drops the saves of the sink's drain currents as well, and the first run
that used it read a true sink current of 1.3 nA on ss_hot and ff_hot. A run of the first version's system bench changed the same way but with bypass on, on
ff_hot and ss_cold, ended with its post finding two relay closures in channel 0's window; we did
not follow it further, and that bench is as it was.

The chip's nodesets did not pay in the vout, psr and loop benches. Newton from them converged in
13 to 19 iterations where gmin stepping took 500 to 2,900, but a vout run spends about 7 s in
reading and expanding the netlist, and on ss_cold Newton fails from the tt point and gmin stepping
follows after 100 iterations: the version's vout bench took 41 core-minutes in place of 47 (its
``signoff run`` on a clean clone of commit 8566f82), and the first version's loop runs on ss_cold took
32 to 36 s against 14 to 16 s. The first version's benches and the version's vout bench keep
noopiter; the version's PSR, loop and noise benches took the nodesets later, to mend a wrong
operating point (note on the second version's AC benches). ngspice also stops on a syntax error
for a nodeset whose value is an expression on a node that is missing, where it ignores a plain
number, so the generator leaves out the body nodes of the kit's resistors, which extraction names
otherwise; the drawn cells' nets carry the schematic's names.

The second version's VOUT spread: one sample in a test state
-------------------------------------------------------------

Two runs of ``signoff/lowdrop.toml`` could not judge vout_3sigma, each for one mismatch sample of
240 whose operating point had a test output of the controller high: tt at 0.1 mA sample 9 with
noopiter (clean clone of commit 79a4e0a), and ss_cold at 10 mA sample 14 starting from the chip's
nodesets without noopiter (clean clone of commit 8566f82). In both, gmin stepping solved the
flip-flops too, and nothing in it keeps them in their reset state.

Fix: when the first point has a test output high, the version's vout bench solves it again
with every flip-flop held in its reset state by .ic lines at the deck's supply
(``build/ctrl/ldo_ctrl_reset_held.ic``, which ``make`` writes from the reset nodesets), through a
transient operating point that stops after its first step, as the trim search does. Holding
every point that way cost too much: gmin stepping through a transient operating point took
about 25 ms an iteration against 6 ms in a plain one, and in a CI run of commit 7b0f505, which
held every point, 52 of the first 98 runs went through gmin stepping that way, at about four
minutes each with the cores shared, so we stopped that run. In the CI run of commit a688546 four of the 240 samples were solved again held (ss_cold at
10 mA sample 14, and tt at 0.1 mA samples 10, 13 and 15), each then with every test output low,
and every one of the 248 runs gave a value.

The spread itself was over the row on ss_hot before: mean + 3 sigma of 1.2363 V over 30 samples
at 10 mA, with sigma 10.7 mV. Most of it came from the two fold current sources: in ``signoff sim
--schematic`` of vout at ss_hot and 10 mA with 30 samples, sigma was 10.7 mV with the 16/1
sources, 9.3 mV with the input pair doubled, and 7.4 mV with the sources at 32/2 and the pair as
it was. The sources are now 32/2. On the drawn core, whose fingers are each a device of their own
with its own mismatch, the CI run of commit a688546 gave sigma of 5.2 to 5.4 mV at every corner
and mean + 3 sigma of at most 1.2190 V.

The second version's AC benches on ss_hot ran with the trim register at half VIN
---------------------------------------------------------------------------------

In the CI run of commit a688546 the version's PSR at 100 kHz on ss_hot read 26.68 dB, against
25.15 dB in the run of commit 8566f82 on the same cells. Rerun by hand from both runs' decks with
the controller's outputs printed, the CI run's operating point had all four trim outputs at
0.689 V, half of VIN, and the other the trim register at code 0; its loop run on ss_hot had the
same. Gmin stepping, which noopiter starts at once, had solved the trim flip-flops to a point
between their states, and the bench's check took only the test outputs, so the row passed on the
wrong point. The first version's PSR and loop runs on ss_hot in that CI run had the trim outputs
at 0.

Fix: the version's PSR, loop and noise benches start Newton from the chip's nodesets (for the
loop bench, those of the chip with its feedback wire opened, which ``make`` solves from the loop
deck), without noopiter, and their check takes the trim outputs as well as the test outputs, so
that a point like this one gives no value in place of a wrong one. The vout bench's check still
takes the test outputs only: VOUT on ss_hot read the same to 0.1 mV on both points.
