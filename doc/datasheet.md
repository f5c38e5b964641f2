# tallrange-ldo datasheet

tallrange-ldo is a capless PMOS low-dropout regulator for SKY130. It makes 1.2 V for a 2.4 GHz
VCO and divider from a 1.6 to 1.95 V input, at 0.1 to 10 mA into 20 to 100 pF, from -40 to 85 C.
No external capacitor is needed. Its supply rejection at 100 kHz holds because a one-stage
parallel amplifier sets the loop's crossover at 1.15 to 1.58 MHz at every load (model bench,
CI runs of commits a731f7b and a540e1b, core extracted), while a two-stage
error amplifier adds gain below a few hundred kHz for accuracy and low-frequency rejection.

A small test controller on the same supply selects one of four inner nodes onto the ATEST pin and
clocks a 5 mA on-chip load step, so that a tester can read droop and the sink current through the
pins alone. It also holds a 4-bit trim of the parallel amplifier's reference, which production
test finds from VOUT and an SoC loads after every power-up.

## Pins

| Pin | Type | Drive or load assumed | Function |
|---|---|---|---|
| VIN | supply | 1.6 to 1.95 V | Input supply of every block and of the controller |
| VSS | ground | | Ground |
| VOUT | output | 0.1 to 10 mA, 20 to 100 pF in all (10 pF are on chip) | Regulated 1.2 V |
| EN | input | 1 kOhm, 10 ns edges | Enable, active high. Low resets the controller and pulls the pass gate to VIN |
| VREF1 | input | 0.5 V through 10 kOhm | Reference of the error amplifier |
| VREF2 | input | 0.5 V through 10 kOhm | Reference of the parallel amplifier, offset on chip by the trim |
| IBIAS | input | 10 uA into the pin, 1 MOhm shunt | Bias current |
| TCLK | input | up to 4 MHz through 1 kOhm, 10 ns edges, low when idle | Test clock |
| TDI | input | 1 kOhm, 10 ns edges, low when idle | Serial test frames, sampled on rising TCLK |
| ATEST | output | 10 pF and 10 MOhm | Analog test pin |

With every test channel off, ATEST is not driven: into 10 MOhm the mux switches' leakage from the
sink's replica node near VIN, the only channel above it on ff_hot, holds it at 72 uV on ss_cold, 79 mV at tt and 1.74 V on
ff_hot (operating points of trim_search in the CI run of commit a540e1b, core extracted, at
10 mA).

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
equal VREF1, because any difference, and the parallel amplifier's own offset, becomes a current at
the error amplifier's output that the slow path must absorb, and that costs PSR at 100 kHz. The
trim nulls that current. Its string draws tens of nA more from VREF2 than it returns, so the VREF2
source should be the one the part was trimmed with, or of 10 kOhm or less.

## Normal operation

Pull EN high once VIN, the references and IBIAS are present, or tie EN to VIN. A soft start
holds the references that both amplifiers see at ground until EN is high and VIN has passed the
power-on reset's level (about 1.3 to 1.5 V), then ramps them to VREF1 and VREF2. On VIN ramps of
a few microseconds that level can rise well under that, for a moment, or for good on a 1 us ramp
at ss_hot (see Known limitations). VOUT starts to rise about 4 us after EN and is within 3 % of
1.2 V 7.4 us after EN at tt and 8.6 us at ss_hot, with a peak of 1.209 and 1.208 V (10 mA,
100 pF, `make datasheet-plots` on commit 636ca3c, core extracted). The row startup_overshoot
holds the peak under 1.26 V after an EN edge and after 1 and 10 us VIN ramps with EN tied to
VIN, at every load, capacitance and corner (table below).

Keep TCLK and TDI low in normal use. The controller then stays out of test mode, and its reset is
held by a power-on reset until VIN has passed about 1.3 to 1.5 V and by EN afterwards.

Load the trim code found in production after every power-up, with EN high, in a trim frame with
the measuring bit low (see Test mode). The code survives EN going low and is cleared to 0 (no
offset) only when VIN falls under the power-on reset's level, and not always on a fast first
ramp (see Known limitations). The code reaches the amplifier through a filter of 12 to 20 us, so
it can be loaded while the regulator runs. The row trim_load_vout holds VOUT within 3 % at
10 mA and 20 pF while the codes +7 and then -8 load.

## Electrical characteristics

The table holds every row of the specification and of the project at each corner. The corners
are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C, high R and C), ss_hot (1.6 V, 85 C, high R and C)
and ff_hot (1.95 V, 85 C, low R and C). The error amplifier, the parallel amplifier and the
buffer are simulated from their extracted layout. The soft start, pass device, divider, mux, sink and
power-on reset are schematics with junction areas and estimated wire loads.

Every row at every corner, from the CI run of commit a540e1b on 2026-12-24 (signoff run signoff/ldo.toml, core extracted). Each cell is the least to the greatest value over the row's loads and capacitances (the 3-sigma row: over its 30 mismatch samples). Rows held at tt alone read not run at the other corners. Generated by scripts/results_table.py from the run's spec/values.csv and spec/table.md.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | From | Status |
|---|---|---|---|---|---|---|---|---|
| vout | >= 1.164 and <= 1.236 | V | 1.1998 to 1.1999 | 1.1998 to 1.1999 | 1.1998 to 1.1999 | 1.1997 to 1.1999 | schematic | met on the schematic |
| vout_3sigma | >= 1.164 and <= 1.236 | V | 1.1821 to 1.2169 | 1.182 to 1.217 | 1.1823 to 1.2167 | 1.1821 to 1.2167 | schematic | met on the schematic |
| psr_1k | >= 45 | dB | 76.706 | 81.111 | 74.417 | 71.823 | schematic | met on the schematic |
| psr_100k | >= 24 | dB | 33.977 | 34.446 | 30.106 | 34.517 | schematic | met on the schematic |
| psr_100k_stretch | >= 30 | dB | 33.977 | 34.446 | 30.106 | 34.517 | schematic | met on the schematic (stretch) |
| pm | >= 45 | deg | 51.38 to 67.55 | 53.23 to 67.35 | 51.05 to 68.33 | 49.98 to 66.85 | schematic | met on the schematic |
| gm | >= 10 | dB | 18.56 to 34.01 | 19.2 to 34.39 | 18.87 to 34.38 | 18.32 to 33.62 | schematic | met on the schematic |
| undershoot | <= 80 | mV | 34.22 to 35.06 | 28.28 to 28.87 | 47.13 to 48.29 | 40.45 to 41.59 | schematic | met on the schematic |
| undershoot_stretch | <= 40 | mV | 34.22 to 35.06 | 28.28 to 28.87 | 47.13 to 48.29 | 40.45 to 41.59 | schematic | missed on the schematic (stretch) |
| settle | <= 3 | us | 1.301 to 1.302 | 0.3589 to 0.3591 | 1.56 to 1.561 | 1.357 to 1.358 | schematic | met on the schematic |
| noise | <= 80 | uV | 41.437 | not run | not run | not run | schematic | met on the schematic |
| iq | <= 250 | uA | 189.41 | not run | not run | not run | schematic | met on the schematic |
| sink | >= 3.75 and <= 6.25 | mA | 4.6434 | 4.462 | 4.5008 | 4.6877 | schematic | met on the schematic |
| startup | <= 20 | us | 7.466 to 7.473 | 8.463 to 8.471 | 8.61 to 9.369 | 6.346 to 6.35 | schematic | met on the schematic |
| function_tt | >= 1 |  | 1 | not run | not run | not run | schematic | met on the schematic |
| function | >= 1 |  | 1 | 1 | 1 | 1 | schematic | met on the schematic |
| model_psr | <= 3 | dB | 0.34336 | 0.56925 | 0.31986 | 0.66158 | schematic | met on the schematic |
| logic_bench | <= 0 |  | 0 | not run | not run | not run | configured | met |
| logic_reset | <= 0 |  | 0 | not run | not run | not run | configured | met |
| flow_route | <= 0 |  | 0 | not run | not run | not run | configured | met |
| flow_setup | >= 0 | ns | 112.91 | not run | not run | not run | configured | met |
| flow_hold | >= 0 | ns | 0.14 | not run | not run | not run | configured | met |
| trim_null | <= 1 | steps | 0 | 0 | 0 | 0 | schematic | met on the schematic |
| trim_psr | >= 29.6 | dB | not run | not run | 30.052 to 30.138 | not run | schematic | met on the schematic |
| startup_overshoot | <= 1.26 | V | 1.2127 to 1.2156 | 1.2078 to 1.2091 | 1.2087 to 1.2389 | 1.2117 to 1.2136 | schematic | met on the schematic |
| ctrl_reset_at_op | <= 0.16 | V | 2.7951e-08 | 1.6694e-08 | 2.84e-08 | 5.6216e-07 | schematic | met on the schematic |
| powerup_test_off | <= 0.16 | V | 3.7728e-05 | 6.5618e-05 | 6.5937e-05 | 0.00020291 | schematic | met on the schematic |
| powerup_trim_reset | <= 0.16 | V | 8.2552e-05 | 5.5385e-06 | 4.3463e-05 | 1.8446e-05 | schematic | met on the schematic |
| powerup_release | >= 2 and <= 12 | us | 5.2543 | 7.3776 | 8.3153 | 4.8331 | schematic | met on the schematic |
| logic_reset_values | <= 0 |  | 0 | not run | not run | not run | configured | met |
| model_crossover_high | <= 2 | MHz | 1.5304 | 1.5788 | 1.2389 | 1.5091 | schematic | met on the schematic |
| model_crossover_low | >= 1 | MHz | 1.4368 | 1.5052 | 1.1525 | 1.3769 | schematic | met on the schematic |
| pm_channel1 | >= 45 | deg | 51.34 | 52.74 | 51.02 | 49.26 | schematic | met on the schematic |
| pm_channel2 | >= 45 | deg | 51.41 | 53.38 | 50.82 | 50 | schematic | met on the schematic |
| trim_step | >= 2 | mV | 4.2067 | 4.3865 | 4.58 | 3.892 | schematic | met on the schematic |
| trim_step_max | <= 6 | mV | 4.2706 | 4.4776 | 4.6468 | 3.938 | schematic | met on the schematic |
| trim_range | >= 24 | mV | 29.893 | 31.342 | 32.525 | 27.565 | schematic | met on the schematic |
| trim_filter | >= 10 | us | 15.232 | 18.534 | 19.572 | 12.275 | schematic | met on the schematic |
| trim_load_vout | <= 3 | % | 0.3205 | 0.27383 | 0.318 | 0.35083 | schematic | met on the schematic |

The From and Status columns are signoff's own words. It says "schematic" for every transistor row
because ldo_softstart, ldo_pass, ldo_mux, ldo_sink and ldo_por stay schematics, while ldo_ea, ldo_pa and
ldo_buf are simulated from their extracted layout in every run of the table. The two stretch rows
are printed and gate nothing.

## Curves

The curves below were made on commit 636ca3c, with the core extracted, by the command named
under each.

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

Output noise density at 10 mA on ss_hot, the model's curves alone, total and by block (`make
model-plots`). The model integrates 46.6 uVrms from 10 Hz to 100 kHz, and the noise bench in
the same run, whose figure the noise row judges, gives 46.3 uVrms:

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

A trim frame is eleven bits, with the same start and idle rules.

| Bit | Content |
|---|---|
| 0 | Start, 1 |
| 1 to 4 | Key 0101, first bit first |
| 5 to 8 | Code, two's complement from -8 to +7, first bit is the MSB |
| 9 | Measuring mode (1 grounds VE and opens the VP pull-up) |
| 10 | Stop, must be 1 |

The code and the measuring bit change on the TCLK edge that samples the stop bit. A trim frame
whose stop bit is 0, which is what the idle zeros make of a frame cut short, changes nothing, and
so does a frame with any key but 1010 and 0101. An accepted test frame leaves the code and clears
the measuring bit, and EN low clears the measuring bit. Each code step moves the parallel
amplifier's reference by 3.9 to 4.6 mV (rows trim_step and trim_step_max), positive codes
upward, and the range reaches at least 27.6 mV each way (trim_range), from the trim block bench at
the four corners (`signoff sim` of trim_block on the schematic of the final trim cell).

With sink run set, the on-chip sink switches 5 mA on and off every 16 TCLK cycles (4 us at
4 MHz), with an edge of about 1 us. A frame with a wrong key is dropped, and a frame cut short is
completed by the idle zeros with test mode off. Selecting channel 1 or 2 leaves the loop's phase
margin at 49.3 to 53.4 degrees at 0.1 mA and 100 pF (rows pm_channel1 and pm_channel2, CI run
of commit a540e1b, core extracted; 49.4 to 52.3 degrees before the trim, in that of commit
a731f7b).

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
| tt | 25.7 | 4.769 | 4.633 | +2.9 % |
| ss_cold | 14.4 | 4.320 | 4.455 | -3.0 % |
| ss_hot | 23.0 | 4.421 | 4.489 | -1.5 % |
| ff_hot | 38.1 | 4.803 | 4.698 | +2.2 % |

These figures come from `make -j4 tester` on commit 3ebfa82 (`signoff sim` of the tester bench,
core extracted, with the controller's 6 fF step aid and a 3 ns step ceiling). Each corner took
7.1 to 7.7 minutes with the four side by side on 8 cores, and CI does not run the procedure.

### Trim

The trim is found at each part with VREF1 and VREF2 at the levels the SoC will give them. The
tester reads VOUT in normal mode, then sends trim frames with the measuring bit set, which turn the
slow path off so that the parallel amplifier alone sets VFB, and reads VOUT at codes 0 and +7.
Normal mode's VOUT does not move with the code, so the code at which the two modes would read the
same lies on the straight line through the two measuring-mode reads, and the nearest code is the
trim. A last trim frame loads that code with the measuring bit low. Each read waits for the trim's
filter: 60 us after EN for the first, 80 us after the step to +7.

`make tester` runs the procedure at each corner with VREF2 planted 17 mV low and high. Its last
frame loads +7 in normal mode instead, so that the bench can read the current that the parallel
amplifier's own devices drive into VP at codes 0 and +7. It prints the code found beside the code
at which that current crosses zero on the line through the two.

| Corner | VREF2 planted | Code from the pins | Code from the transistors | Null from the pins / transistors | Step at VOUT (mV) | Read |
|---|---|---|---|---|---|---|
| tt | -17m | +4 | +4 | +4.17 / +4.21 | 9.26 | within one step |
| tt | 17m | -4 | -5 | -4.49 / -4.73 | 9.24 | within one step |
| ss_cold | -17m | +4 | +4 | +3.98 / +4.00 | 9.63 | within one step |
| ss_cold | 17m | -4 | -5 | -4.34 / -4.75 | 9.61 | within one step |
| ss_hot | -17m | +4 | +4 | +3.98 / +3.99 | 10.01 | within one step |
| ss_hot | 17m | -4 | -4 | -4.01 / -4.15 | 9.98 | within one step |
| ff_hot | -17m | +5 | +5 | +4.55 / +4.55 | 8.55 | within one step |
| ff_hot | 17m | -5 | -5 | -4.79 / -5.07 | 8.55 | within one step |

These come from `make tester` runs of tester_trim (`signoff sim`, core extracted): tt and
ss_cold ran to 18:42 on 2026-12-24 on the tree between commits 00cd5bc and 6fb75a8, ss_hot and
ff_hot with `make -j2 tester-trim-ss_hot tester-trim-ff_hot` on commit a540e1b. The trim's
cells, the controller and the procedure's deck are the same in all of them and in the CI run of
the results table. The table is printed by `scripts/tester_table.py`. Each run took about 30 minutes with
four side by side on 8 cores, and 50 minutes beside other work.

## The 0.1 V dropout version

A second version of the regulator makes 1.2 V from a lower input, with the same pins and the
same test controller and trim.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 1.3 | | 1.95 | V |
| Temperature | -40 | 27 | 85 | C |
| Load current | 0.1 | | 10 | mA |
| Output capacitance, on-chip 10 pF included | 20 | | 100 | pF |
| VREF1, VREF2 | | 0.5 | | V |
| IBIAS | | 10 | | uA |

What changes for an integrator: the pass device is a 4.8 mm lvt pfet in triode at full load; the
error amplifier folds a native pair into cascodes and the power-on reset trips at 0.93 to 1.20 V,
so the controller leaves reset below 1.3 V. The quiescent current is 215.0 uA at tt, and VOUT
is within 3 % of 1.2 V 8.1 to 13.1 us after EN (signoff run signoff/lowdrop.toml on a clean
clone of commit 2aa6601, core extracted), against 189.4 uA and 6.3 to 9.4 us for the first
version (CI run of commit a540e1b): the soft start is the first version's, and runs slower at
1.3 V. Test frames, the
trim frame and the production procedure are the first version's.

Every row at every corner, from signoff run signoff/lowdrop.toml on a clean clone of commit 2aa6601 (core extracted). Each cell is the least to the greatest value over the row's loads and capacitances (the 3-sigma row: over its 30 mismatch samples). Rows held at tt alone read not run at the other corners. Generated by scripts/results_table.py from the run's spec/values.csv and spec/table.md.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | From | Status |
|---|---|---|---|---|---|---|---|---|
| function | >= 1 |  | 1 | 1 | 1 | 1 | schematic | met on the schematic |
| sink | >= 3.75 and <= 6.25 | mA | 4.8723 | 4.334 | 4.6195 | 5.8995 | schematic | met on the schematic |
| vout | >= 1.164 and <= 1.236 | V | 1.2005 to 1.2006 | 1.2002 to 1.2003 | 1.2008 to 1.201 | 1.2006 to 1.2009 | schematic | met on the schematic |
| vout_3sigma | >= 1.164 and <= 1.236 | V | 1.186 to 1.2176 | 1.186 to 1.217 | 1.186 to 1.2183 | 1.1862 to 1.219 | schematic | met on the schematic |
| psr_1k | >= 45 | dB | 65.4 | 76.657 | 57.705 | 74.847 | schematic | met on the schematic |
| psr_100k | >= 24 | dB | 29.879 | 34.742 | 25.147 | 36.781 | schematic | met on the schematic |
| psr_100k_stretch | >= 30 | dB | 29.879 | 34.742 | 25.147 | 36.781 | schematic | missed on the schematic (stretch) |
| pm | >= 45 | deg | 53.05 to 65.74 | 50.32 to 64.47 | 52.8 to 65.97 | 56.89 to 76.22 | schematic | met on the schematic |
| gm | >= 10 | dB | 19.88 to 34.63 | 20.73 to 34.48 | 20.8 to 36.51 | 15.93 to 26.45 | schematic | met on the schematic |
| undershoot | <= 80 | mV | 26.84 to 27.49 | 20.14 to 20.54 | 35.1 to 35.7 | 29.09 to 30.16 | schematic | met on the schematic |
| undershoot_stretch | <= 40 | mV | 26.84 to 27.49 | 20.14 to 20.54 | 35.1 to 35.7 | 29.09 to 30.16 | schematic | met on the schematic (stretch) |
| settle | <= 3 | us | 0.3342 to 0.3347 | 0.2357 to 0.2373 | 0.4888 to 0.489 | 0.3368 to 0.3388 | schematic | met on the schematic |
| noise | <= 80 | uV | 38.941 | not run | not run | not run | schematic | met on the schematic |
| iq | <= 250 | uA | 214.99 | not run | not run | not run | schematic | met on the schematic |
| startup | <= 20 | us | 10.68 to 10.69 | 13.05 to 13.08 | 11.85 to 11.88 | 8.113 to 8.392 | schematic | met on the schematic |
| startup_overshoot | <= 1.26 | V | 1.2006 to 1.2007 | 1.2002 to 1.2004 | 1.2011 to 1.2017 | 1.2023 to 1.2127 | schematic | met on the schematic |
| op_saturation | >= 0 | mV | 114.97 | 47.059 | 97.444 | 98.931 | schematic | met on the schematic |
| por_trip | <= 1.3 | V | 1.0527 | 1.2014 | 1.0416 | 0.92602 | schematic | met on the schematic |
| por_dip | >= 1 |  | 1 | 1 | 1 | 1 | schematic | met on the schematic |
| flow_route | <= 0 |  | 0 | not run | not run | not run | configured | met |
| flow_setup | >= 0 | ns | 103.29 | not run | not run | not run | configured | met |
| flow_hold | >= 0 | ns | 0.21 | not run | not run | not run | configured | met |

Curves at VIN of 1.3 V with the drawn core extracted (`make lowdrop-plots` on a clean clone of commit 2aa6601).
Loop gain on ss_hot at 0.1 and 10 mA, 20 and 100 pF:

![Loop gain of the 0.1 V dropout version at ss_hot](lowdrop_loop_gain.png)

VOUT during a 1 to 10 mA load step with a 1 us edge on ss_hot:

![Load step of the 0.1 V dropout version at ss_hot](lowdrop_load_step.png)

Start-up from EN at 10 mA and 100 pF, tt and ss_hot:

![Start-up of the 0.1 V dropout version](lowdrop_startup.png)

## Model

The Python model in `model/` fits the regulator at a corner from block benches that it runs on
the extracted core: the pass device at 0.1, 1 and 10 mA, the follower into the pass gate, and the
error and parallel amplifiers with VP held where the follower needs it. It solves the VP and
VOUT node equations for the two-path loop gain, PSR against frequency, the output noise from each
block's noise density, and the output voltage. `make model CORNER=ss_hot` prints its parameters
and its figures beside the transistors'. The model bench runs in CI at every corner, and its PSR
at 100 kHz is compared with the chip's own AC run (row model_psr).

## Known limitations

- The 0.1 V dropout version's PSR at 100 kHz and 10 mA on ss_hot, 25.1 dB, meets the 24 dB row
  but not the stretch row's 30 dB, nor does it at tt (results table of the version).

- The power-on reset misses short VIN dips to 1.2 V: 1 us dips at tt, ss_cold and ss_hot and
  3 us dips at ss_hot, with 1 us edges. Dips to 0.3 and 0.8 V of 1 and 3 us, and the 10 us dip
  to 0.8 V, are caught at the four corners (signoff sim of por_block, schematic, on the reset of
  commit f378122). In the design review's runs a flip-flop of the controller kept its state
  through 10 us at 0 V, so a missed dip should leave test mode off in normal use.
- On a VIN ramp from 0 V in 1 us, at ss_hot and at 85 C with 1.95 V on ss and tt, the power-on
  reset's level rises while VIN is still far under its trip and stays high, too early for the
  trim register's flip-flops to clear, so the register can keep the code it powered up with.
  Load the code after every power-up.
- The undershoot stretch row (40 mV) is not met at ss_hot (47.0 and 48.2 mV at 20 and 100 pF)
  and ff_hot (40.4 and 41.5 mV), nor at the crossings ff at 1.6 V and 85 C (42.8 mV) and ss at
  1.6 V and 85 C with low R and C (42.3 mV) (`signoff sim` of the droop bench and `make
  crossings` on commit dd47871, core extracted). The binding row of 80 mV holds everywhere.
- The controller's gates are simulated with estimated wire and junction loads, not an
  extraction. Its netlist carries in addition a step aid of 6 fF on each of its nets, a
  numerical aid and not an estimate of wiring, so that the clocked benches keep the controller's
  logic right at a 3 ns step ceiling. The analog blocks carry none. The whole-circuit run is
  still the longest in CI.
