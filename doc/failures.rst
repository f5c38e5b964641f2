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

Controller frames lost in the whole-chip transient (open)
---------------------------------------------------------

The system bench at tt, in the CI run that first included it, gave function_ok of 0. VOUT came
up at 1.1997 V, the wrong-key and cut-off frames were ignored, the frame for channel 0 was taken,
ATEST followed VOUT within 0.22 mV and the sink steps drooped ATEST by 23.6 mV. The later good
frames for channels 1, 2 and 3 were never taken. On ss_cold even the bad frames set test outputs,
and the sink bench there saw SINK_ON toggle at the wrong times. ss_hot and ff_hot passed.

The cause is not settled. The same gate netlist passes the logic bench as gate-level Verilog, and
the controller alone passed its transistor-level smoke run at tt, so at first we read it as the same
step-control failure as above, reached later in a longer run or earlier on a slower corner. A
rising-edge guard three times as long (24 sources, about 3.8 ns) did not fix the sink bench on
ss_cold, and neither did a delay cell ahead of every D input (scratch run of the controller
alone on ss_cold, which still took no frame). The kit's cell netlists carry no junction areas, so
the latch nodes inside the flip-flops have almost no capacitance, and we now suspect those stiff
nodes rather than the hold race. A 1 fF shunt on every node (ngspice's ``cshunt`` option) made
the controller alone take both of its frames on ss_cold in a scratch run with the step guard.
With the same option the system bench at tt gave function_ok of 1 (``signoff sim`` on a scratch
copy of the configuration with ``options = "cshunt=1e-15"`` under ``[spice]``): every check held,
the droop read 23.6 mV and channel 3 read a sink current of 4.63 mA. It is not applied to the
project yet: the next step is the system and sink benches with it at every corner, then CI. The rows function_tt, function and sink stand in the pending list until then.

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
