# tallrange-ldo datasheet

tallrange-ldo is a capless PMOS low-dropout regulator for SKY130. It makes 1.2 V for a 2.4 GHz
VCO and divider from a 1.6 to 1.95 V input, at 0.1 to 10 mA into 20 to 100 pF, from -40 to 85 C.
No external capacitor is needed. Its supply rejection at 100 kHz holds because a one-stage
parallel amplifier sets the loop's crossover near 1.1 to 1.6 MHz at every load, while a two-stage
error amplifier adds gain below a few hundred kHz for accuracy and low-frequency rejection.

A small test controller on the same supply selects one of four inner nodes onto the ATEST pin and
clocks a 5 mA on-chip load step, so that a tester can read droop and the sink current through the
pins alone.

## Pins

| Pin | Type | Drive or load assumed | Function |
|---|---|---|---|
| VIN | supply | 1.6 to 1.95 V | Input supply of every block and of the controller |
| VSS | ground | | Ground |
| VOUT | output | 0.1 to 10 mA, 20 to 100 pF in all (10 pF are on chip) | Regulated 1.2 V |
| EN | input | 1 kOhm, 10 ns edges | Enable, active high. Low resets the controller and pulls the pass gate to VIN |
| VREF1 | input | 0.5 V through 10 kOhm | Reference of the error amplifier |
| VREF2 | input | 0.5 V through 10 kOhm | Reference of the parallel amplifier |
| IBIAS | input | 10 uA into the pin, 1 MOhm shunt | Bias current |
| TCLK | input | up to 4 MHz through 1 kOhm, 10 ns edges, low when idle | Test clock |
| TDI | input | 1 kOhm, 10 ns edges, low when idle | Serial test frames, sampled on rising TCLK |
| ATEST | output | 10 pF and 10 MOhm | Analog test pin |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 1.6 | 1.8 | 1.95 | V |
| Temperature | -40 | 27 | 85 | C |
| Load current | 0.1 | | 10 | mA |
| Output capacitance, on-chip 10 pF included | 20 | | 100 | pF |
| VREF1, VREF2 | | 0.5 | | V |
| IBIAS | | 10 | | uA |

The output is set by a 12 kOhm divider against VREF1, so VOUT is 2.4 times VREF1. VREF2 should
equal VREF1, because any difference becomes a small current at the error amplifier's output that
the slow path must absorb.

## Normal operation

Pull EN high once VIN, the references and IBIAS are present. VOUT is within 3 % of its final value
1.1 to 3.1 us after EN (startup bench, four corners). The loop has no soft start. At tt with
10 mA and 100 pF, VOUT overshoots to about 1.58 V for roughly half a microsecond before it settles,
and to 1.42 V at ss_hot. A load that cannot take 1.6 V for that time needs EN raised before the
load is connected.

Keep TCLK and TDI low in normal use. The controller then stays out of test mode, and its reset is
held by a power-on reset until VIN has passed about 1.3 to 1.5 V and by EN afterwards.

## Electrical characteristics

The table holds every row of the specification and of the project at each corner. The corners
are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C, high R and C), ss_hot (1.6 V, 85 C, high R and C)
and ff_hot (1.95 V, 85 C, low R and C). The error amplifier, the parallel amplifier and the
buffer are simulated from their extracted layout. The pass device, divider, mux, sink and
power-on reset are schematics with junction areas and estimated wire loads.

RESULTS_TABLE

## Curves

PSR against frequency at 10 mA on ss_hot, the worst corner for PSR, from the whole chip's AC run
that the model bench makes, with the model's prediction beside it (`make model-plots`):

![PSR at 10 mA, ss_hot](model_psr_ss_hot.png)

Loop gain and phase at 0.1 and 10 mA, 20 and 100 pF on ss_hot (`make datasheet-plots`). The
least phase margin is at 0.1 mA and 100 pF, where the pass pole sits lowest:

![Loop gain at ss_hot](loop_gain.png)

VOUT during a 1 to 10 mA load step with a 1 us edge on ss_hot (`make datasheet-plots`):

![Load step at ss_hot](load_step.png)

Start-up from EN at 10 mA and 100 pF, tt and ss_hot (`make datasheet-plots`):

![Start-up](startup.png)

Output noise density at 10 mA on ss_hot, model and noise bench (`make model-plots`):

![Output noise at ss_hot](model_noise_ss_hot.png)

The drawn core, `ldo_pa` shown (`make layout-png`):

![Layout of ldo_pa](core_layout.png)

## Test mode

A frame is nine bits on TDI, sampled on rising TCLK edges, and only counts when its start bit
follows at least eight zeros.

| Bit | Content |
|---|---|
| 0 | Start, 1 |
| 1 to 4 | Key 1010, first bit first |
| 5 to 6 | Channel, first bit is the MSB |
| 7 | Sink run |
| 8 | Test mode (0 leaves test mode) |

| Channel | ATEST carries | Use |
|---|---|---|
| 0 | VOUT | Droop under the sink steps |
| 1 | VG, through 500 kOhm | Pass gate |
| 2 | VFB, through 500 kOhm | Feedback node |
| 3 | VREP, VIN less 10 uA times the replica resistor | Sink current |

With sink run set, the on-chip sink switches 5 mA on and off every 16 TCLK cycles (4 us at
4 MHz), with an edge of about 1 us. A frame with a wrong key is dropped, and a frame cut short is
completed by the idle zeros with test mode off. Selecting channel 1 or 2 leaves the loop's phase
margin at 53 to 55 degrees at 0.1 mA and 100 pF (rows pm_channel1 and pm_channel2).

## Production test

`make tester` runs the production procedure at each corner through the pins alone. A keyed frame
selects channel 3 with the sink off, and the tester forces ATEST to 50 and 400 mV below VIN. The
two currents give the resistance from VIN through the replica resistor and the mux switch. After
the frame for channel 0, before its first sink step, the tester forces 1.15 and 1.25 V onto VOUT
through a switch of the same size, which measures the switch so that it can be subtracted. The
sink current is 500 times the step on ATEST over the replica resistance, corrected for the
tester's own 10 MOhm and 10 pF, and the droop is read on channel 0.

| Corner | Droop (mV) | Sink read (mA) | Sink from the transistors (mA) | Read error |
|---|---|---|---|---|
| tt | 26.0 | 4.799 | 4.653 | +3.1 % |
| ss_cold | 14.9 | 4.342 | 4.473 | -2.9 % |
| ss_hot | 23.1 | 4.460 | 4.516 | -1.2 % |
| ff_hot | 38.8 | 4.828 | 4.713 | +2.4 % |

These figures come from `make -j2 tester` on commit a9b4c95 (`signoff sim` of the tester bench,
core extracted), before the change to the controller netlist described under Known limitations.
Each corner takes about 25 minutes, and CI does not run the procedure.

## Model

The Python model in `model/` fits the regulator at a corner from block benches that it runs on
the extracted core: the pass device at 0.1, 1 and 10 mA, the follower into the pass gate, and the
error and parallel amplifiers with VP held where the follower needs it. It solves the VP and
VOUT node equations for the two-path loop gain, PSR against frequency, the output noise from each
block's noise density, and the output voltage. `make model CORNER=ss_hot` prints its parameters
and its figures beside the transistors'. The model bench runs in CI at every corner, and its PSR
at 100 kHz is compared with the chip's own AC run (row model_psr).

## Known limitations

- Start-up has no soft start, so VOUT overshoots for about half a microsecond after EN (see
  Normal operation).
- The power-on reset misses VIN dips of 3 us or less. Dips of 10 us or more to 0.3 to 1.2 V are
  caught. In the design review's runs a flip-flop of the controller kept its state through 10 us
  at 0 V, so a missed dip should leave test mode off in normal use.
- The stretch rows are not met at ss_hot: undershoot is about 48 mV against 40 mV, and PSR at
  100 kHz is 29.0 dB against 30 dB.
- The controller's gates are simulated with estimated wire and junction loads, not an
  extraction. The benches that clock them need a 1 ns step ceiling and a tight truncation
  tolerance, which makes the whole-circuit run the longest in CI.
- The production figures above were taken before the controller's netlist lost its hold buffers
  and before the reset's pull-up became a resistor. The whole-circuit bench, which reads the same
  sink through ATEST, runs on the present netlist in CI.
