# tallrange-ldo

tallrange-ldo is a capless low-dropout regulator in SKY130. It delivers 1.2 V at up to 10 mA to
the 2.4 GHz VCO and divider of a wearable patch radio, from an input of 1.6 to 1.95 V, over -40 to
85 C, into 20 to 100 pF (the 10 pF on-chip load included). Its main figure is supply rejection:
at least 24 dB at 100 kHz and 10 mA at the worst corner.

The loop uses a loop-gain stabilizer after "Ultra-Low Power Quadrature LO-Generator" (Shin et al.,
Section II.B and II.C). A one-stage parallel amplifier, driven from a second reference VREF2, adds
its current at the error amplifier's output node VP. Near crossover the loop gain is the parallel
amplifier's alone, so the model's crossover stays between 1.15 and 1.58 MHz from 0.1 to 10 mA and 20 to
100 pF at every corner (model bench, CI runs of commits a731f7b and a540e1b, core extracted) while the pass
pole moves by a decade. Below a few hundred kHz the two-stage error amplifier takes over and multiplies the loop
gain, which carries PSR at 1 kHz and the DC accuracy.

Both input pairs see their references through the soft start. While EN is low, or VIN is under the
reset's level, REF1 and REF2 are held at ground; once both are high a ramp climbs for about 4 us to
the followers' threshold and the two references then rise from 0 to 0.5 V in about 4 us, so VFB
follows them and the first stage never winds VE up. With the pins straight on the pairs VOUT
overshot to 1.61 to 1.66 V at tt after EN (fault soft_start_bypassed in the CI run of commit
a731f7b). The row startup_overshoot holds the peak under 1.26 V after an EN edge and after 1 and 10
us VIN ramps with EN tied to VIN. Once the ramp has ended the followers are closed switches, and the
soft start draws no quiescent current (iq row at tt: 186.76 uA in the CI runs of commits d61de03
and a731f7b, before and after it; 189.41 uA with the trim in the CI run of commit a540e1b). VREF1's follower carries no DC current, and VREF2's carries only
the trim string's mismatch, at most 35 nA (`signoff sim` of trim_block at the four corners on
the schematic of the trim's first cut).

The parallel amplifier's reference carries a 4-bit trim. The amplifier's offset and VREF2's own
error put a DC current into VP, which the common-source stage absorbs by moving its bias, and that
moves the slow path's gain at 100 kHz. `ldo_trim` hangs a string of fifteen 2.8 kOhm units on
REF2, with about 1.7 uA sourced at its top and the same sunk at its bottom, so its taps sit -8 to
+7 steps of 3.9 to 4.6 mV around REF2 and the pin sees only the mismatch of the two currents. A
tree of nfet switches picks the code's tap, and a 2.1 MOhm, 7.6 pF filter takes it to the pair
with a time constant of 12.3 to 19.6 us (`signoff sim` of trim_block at the four corners, on the
schematic of the final cell). The filter's capacitor returns to REF2, so the pair follows the
reference itself at once, through the soft start and supply steps, and only the offset is slowed.
The code is loaded through TCLK and TDI in a frame of its own and is cleared only by the power-on
reset's level. An SoC loads it after every power-up and keeps it while it toggles EN. Code 0, the
reset value, is no offset. The production procedure finds the code from VOUT in normal mode and in
a measuring mode that grounds VE and opens the VP pull-up, so that the parallel amplifier alone
sets VFB.

```
 VREF1 ──►┌────────┐ VE ┌────┐           ┌───────┐ VG ┌────────────┐
          │ EA     ├───►│ CS ├──┐  VP     │ BUF   ├───►│ PASS pfet  ├──┬──► VOUT
 VFB ──┬─►│ stage1 │    └────┘  ├────────►│ native│    │ divider    │  │
       │  └──┬─CE─┘   ┌───────┐ │         │ NMOS  │    │ MIM load   ├──┼─ VFB
       └──────────────►│ PA    ├─┘ ◄─ Cc ──┤ SF    │    └────────────┘  │
 VREF2 ─►┌──────┐ REFT ►│ OTA   │   (VOUT to VP)                          │
         │ TRIM │       └───────┘       ┌──────┐  ┌────────────────────┐ │
         └──────┘ IBIAS ─► PB, NB, NS ─►│ SINK ├──┤ 5 mA, 1:500 replica├─┘
                                        └──────┘  └────────────────────┘
 TCLK, TDI, EN ─► CTRL (sky130_fd_sc_hd on VIN) ─► SEL0..3, SINK_ON, SINK_EN, TRIM0..3, MEAS
 VOUT, VG, VFB, VREP ─► MUX (lvt transmission gates) ─► ATEST
```

Both references reach the pairs through the soft start (not drawn), and MEAS goes to the error
amplifier, where it grounds VE and opens the VP pull-up.

## Blocks

| Cell | File | Contents |
|---|---|---|
| `ldo_ea` | `cells/ldo_ea.spice` | Bias diode and PMOS bias line, lvt input pair on a long NMOS mirror with CE (9 MIM units of 30 by 30 um), common-source stage into VP, Cc from VOUT to VP (2 units), enable switches, the sink's own bias copy NS and the trim's measuring-mode switches on VE and the VP pull-up. Drawn |
| `ldo_pa` | `cells/ldo_pa.spice` | One pfet_01v8_lvt pair, each side split in halves, whose two sides are mirrored into VP (NMOS sink, NMOS and PMOS source). Drawn |
| `ldo_buf` | `cells/ldo_buf.spice` | nfet_03v3_nvt follower from VP to VG with a 40 uA sink, and the VG pull-up while disabled. Drawn |
| `ldo_pass` | `cells/ldo_pass.spice` | pfet_01v8 pass device 800/0.15, res_high_po divider of 12 x 1 kOhm, 10 pF cap_mim_m3_1 load |
| `ldo_mux` | `cells/ldo_mux.spice` | Four lvt transmission gates, 500 kOhm res_high_po ahead of the VG and VFB gates |
| `ldo_sink` | `cells/ldo_sink.spice` | 5 mA nfet_01v8 mirror on NS, switched in the source path through an RC, and a 1:500 replica into a 40 kOhm res_high_po |
| `ldo_softstart` | `cells/ldo_softstart.spice` | Soft start: a ramp from the PB bias line onto one MIM unit, released by EN and the reset's level, and two lvt nfet followers from the VREF1 and VREF2 pins to the references REF1 and REF2 that the input pairs see |
| `ldo_trim` | `cells/ldo_trim.spice` | VREF2 trim: a 15-unit res_high_po string on REF2 between a 1.7 uA source and a matched sink, switched on once the soft start's ramp is near VIN, a four-level tree of nfet switches, and a 2.1 MOhm, 7.6 pF filter to the parallel amplifier's input REFT |
| `ldo_por` | `cells/ldo_por.spice` | Power-on reset: level detector, brownout path, delay timer and Schmitt trigger, joined with EN into the controller's reset RST_N; its level (VIN_OK) also releases the soft start and clears the trim register (not on a 1 us VIN ramp from 0 V at ss_hot; see the datasheet's Known limitations) |
| `ldo_ctrl` | `rtl/ldo_ctrl.sv` | Test controller, synthesised to sky130_fd_sc_hd by `synth/ldo_ctrl.tcl` |

`cells/ldo_top.spice` joins the eight blocks and the reset. It brings out the divider's tap (VFBD)
and the amplifiers' and mux's input (VFB) as two ports. `cells/ldo_chip.spice` joins the two and
adds the controller's gate netlist, which `make` builds from the RTL into `build/ctrl/`. Every
bench instantiates `ldo_chip`, except the loop benches: their own short chip in
`benches/loop_open.inc` leaves the feedback wire open for the two injections.

The kit's cell netlists carry no junction areas, so `scripts/ctrl_netlist.py` writes its own copy
of each cell that the controller uses, with as, ad, ps and pd on every device from its width, an
estimated wire load on every net of the gate netlist (1 fF and 0.5 fF a pin) and 1 fF on every
inner net of a cell. These loads are estimates, not an extraction. `make kit-cell-caps` prints the
wiring capacitance that Magic extracts from the kit's own flip-flop layout: 1.2 to 3.1 fF on its
latch and clock nodes and under 0.4 fF on the nodes inside its transistor stacks. The benches that
clock the controller (system, sink and the production test) run with `.options trtol=1`, so that
the step follows each clock edge through the flip-flops. On top of the estimates the netlist
writer puts 6 fF from each of the controller's nets to ground, inner nets of its cells included.
This step aid is a numerical aid, not an estimate of wiring: with it a 3 ns step ceiling gives
the controller the logic of a 1 ns run, and without it a ceiling of 1.25 ns or more let a latch
settle in its other state with no clock edge to move it (design failure note on CI time). The
analog blocks carry no aid. With and without it, at 3 and 1 ns, the system and sink benches gave
function_ok of 1 at the four corners both ways and sink reads within 0.013 mA (design review,
DR18).

The [datasheet](doc/datasheet.md) describes the IP for an integrator.

## Layout

`layout/core.tcl` draws the core (`ldo_ea`, `ldo_pa` and `ldo_buf`) with Magic and the kit's
device generators, and `make layout-draw` writes the GDS into `build/layout/`. The input pairs are
split into halves with dummies at both ends (a cross-coupled quad in `ldo_ea`, an A B B A row in
`ldo_pa`), the mirrors sit between dummies, and guard rings surround the pairs. Every bench of
`signoff/ldo.toml` simulates these three cells from their extracted layout (capacitance only), and
`signoff/core.toml` judges their DRC, LVS and one row each on the block alone. `make layout` draws,
signs off the core and reruns vout, psr and loop at tt on the extracted core. The 0.1 V dropout
version's three changed amplifier cells are drawn the same way, one script each
(`layout/lowdrop_ea.tcl`, `layout/lowdrop_pa.tcl`, `layout/lowdrop_buf.tcl`, which source the
shared helpers in `layout/procs.tcl`), and `signoff/core.toml` holds their block rows beside the
first version's.

![Layout of ldo_pa](doc/core_layout.png)

![Layout of lowdrop_ea: the device rows and channels left, CE's nine units and Cc right](doc/lowdrop_ea_layout.png)

## Pins

| Pin | Bench drive or load | Function |
|---|---|---|
| VIN | 1.6 to 1.95 V | Input supply of every block and of the controller |
| VSS | | Ground |
| VOUT | 0.1 to 10 mA, 20 to 100 pF in all | Regulated 1.2 V |
| EN | 1 kOhm, 10 ns edges | Enable, active high. Low resets the controller and pulls VG to VIN |
| VREF1, VREF2 | 0.5 V through 10 kOhm | References of the error and parallel amplifiers |
| IBIAS | 10 uA into the pin, 1 MOhm shunt | Bias current |
| TCLK | 4 MHz through 1 kOhm, 10 ns edges | Tester clock |
| TDI | 1 kOhm, 10 ns edges, idles low | Serial frames |
| ATEST | 10 pF and 10 MOhm | Analog test pin |

## Test controller

The controller takes two frames on TDI, a test frame (key 1010) and a trim frame (key 0101, all
four bits away from the test key), described in the datasheet. The trim register is cleared only
by the power-on reset's level (VIN_OK, the port por_n), while test mode, the measuring bit and the
framer are cleared by RST_N, which EN also pulls low. A trim frame ends in a stop bit that must be
1, so a cut-off trim frame, which the idle zeros complete, changes nothing.

The controller's own bench (`logic`, `tests/logic/`) runs the RTL in Icarus against a reference
model, with good, wrong-key, cut-off and stray-edge frames of both kinds, every trim code with the
measuring bit low and high, trim frames while the sink runs, and EN and power-on reset pulses. The
reset bench (`reset`) simulates the gate netlist from `make ctrl-netlist` in Icarus with the kit's
Verilog cell models. It starts from unknown registers with TCLK running, pulls EN and the power-on
reset low and releases them, then sends a good frame, an exit frame and a trim frame with the
measuring bit set, pulls EN alone low, which must keep the code and clear the measuring bit, and
pulls both low again, which must clear the code. Any X or Z on an output is counted in unknown_outputs and any wrong
value in wrong_outputs. It takes about a second.

`make flow` (the `flow` bench) places and routes the same gate netlist with the stock OpenROAD flow
on sky130hd, with the ss_100C_1v60 and ff_n40C_1v95 libraries, a 5 % derate and TCLK at 250 ns. It
prints route violations and the worst setup and hold slack from the flow's own log and report, in
about 2 minutes on two threads. Its output stays under `build/flow`. The flow's hold repair adds no
buffer, since the least hold slack is 0.14 ns at the fast corner (CI runs of commits 3429ab7, a540e1b and bc923ce).

## Model

The Python model in `model/` fits the regulator at a corner from block benches that it runs on
the extracted core: the pass device at 0.1, 1 and 10 mA, the follower into the pass gate, and the
error and parallel amplifiers with VP held where the follower needs it. It solves the VP and VOUT
node equations for the two-path loop gain, for PSR against frequency with the pass device's
injection and gds, for the output noise from each block's noise density, and for the output
voltage. The `model` bench also runs the whole chip's PSR at 10 mA with 20 and 100 pF, and the
row model_psr holds the two within 3 dB at 100 kHz. `make model CORNER=ss_hot` prints the
parameters and writes the PSR and noise curves to `build/model/`.

## Production test

`make tester` runs the production procedure at each corner through the pins alone, with the
replica resistor calibrated by two forced voltages on ATEST. It prints the droop and the sink
current as read beside the sink current from the transistors, and a read more than 10 % off as
a miss. Each corner took 7.1 to 7.7 minutes with `make -j4 tester`, which runs all four at once on 8
cores (commit 3ebfa82). CI does not run
it. The procedure and its last figures are in the datasheet.

The same target runs the trim's procedure (`tester_trim`, a command bench in
`benches/tester_trim.py`) with VREF2 planted 17 mV low and high. It clocks trim frames into the
whole chip and reads VOUT in normal mode and in measuring mode at codes 0 and +7, with TCLK
stopped while the filter settles, and prints the code it finds beside the code from the parallel
amplifier's own current into VP. CI judges the trim instead on operating points (`trim_search`):
the register is held by `.ic` lines on the controller's flip-flops, each of the 16 codes is solved
in both modes as the bias point of a transient stopped after its first step, and AC runs at the
code found, from that point with the register on nodesets.

## Crossings

`make crossings` runs every bench once, with the core extracted, at the crossings that CI does
not run: ff at 1.6 V and 85 C, ff at 1.95 V and -40 C, ss at 1.6 V and 85 C with low passives,
and tt with high and with low passives. `scripts/crossings.py` writes the configurations for it
into `build/crossings/`. The results are in the design review's Crossings section.

## Results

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

## The 0.1 V dropout version

A second version makes 1.2 V from VIN of 1.3 to 1.95 V, at 0.1 to 10 mA into 20 to 100 pF, over
-40 to 85 C. At 0.1 V across it the pass device runs in triode at full load, so its gm is no
larger than its gds, its gate is several times larger, and the gate must swing several times
VIN's ripple to hold VOUT. Its pins are the first version's, with VIN from 1.3 V.

| Cell | File | What changes at 1.3 V |
|---|---|---|
| `lowdrop_pass` | `cells/lowdrop_pass.spice` | pfet_01v8_lvt 4800/0.5: VG 0.44 V for 10 mA on ss_cold, and off enough at the least load on ff_hot, where L = 0.35 leaked more than the load |
| `lowdrop_buf` | `cells/lowdrop_buf.spice`, `layout/lowdrop_buf.tcl` | The native follower at 60 uA into the larger gate, and a VG pull-up four times wider |
| `lowdrop_ea` | `cells/lowdrop_ea.spice`, `layout/lowdrop_ea.tcl` | A native nfet pair folded through 32/2 lvt sources into lvt pfet cascodes onto the first version's NMOS mirror, the cascodes biased from a replica under a resistor; an nfet common-source stage of 32/4; an lvt PMOS bias line |
| `lowdrop_pa` | `cells/lowdrop_pa.spice`, `layout/lowdrop_pa.tcl` | A native nfet pair with lvt PMOS diodes, both halves mirrored into VP |
| `lowdrop_softstart`, `lowdrop_trim` | `cells/lowdrop_softstart.spice`, `cells/lowdrop_trim.spice` | The first version's cells with their PMOS current sources lvt, to mirror the lvt bias line |
| `lowdrop_por` | `cells/lowdrop_por.spice` | Power-on reset whose rising trip is 0.93 to 1.20 V, under 1.3 V |
| `lowdrop_top`, `lowdrop_chip` | `cells/lowdrop_top.spice`, `cells/lowdrop_chip.spice` | The version's blocks with the first version's `ldo_mux` and `ldo_sink`, and the same controller on VIN |

The controller is the first version's gate netlist; its flow is also timed with the kit's one
sky130_fd_sc_hd library at or under 1.3 V, ss_n40C_1v28 (rows flow_setup and flow_hold of
`signoff/lowdrop.toml`). The benches in `benches/lowdrop/` are written from the first
version's by `scripts/lowdrop_benches.py`. Three things differ. The droop bench steps its load
10 us later, after the slower soft start at 1.3 V. The vout bench solves a point again, with
the controller's flip-flops held in their reset state, when a test output comes up high. The
PSR, loop and noise benches start Newton from nodesets of the whole chip that `make` writes with
`scripts/chip_nodesets.py`, and check the trim outputs as well. The system bench starts from the
enabled chip's regulating point, solved without bypass from the same nodesets, and the sink row
reads its true sink current. The
operating-point bench `benches/lowdrop/op.sp` prints the pass device's region, VG, VP and the
margin over VDSAT of every device meant to be saturated; `benches/lowdrop/op.py` runs it on the
extracted core, where it finds each device by its model and nets. The design review's section on
the version gives the operating point at each corner, and the design failure notes each failure
met on the way.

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

The run ended in SIGNOFF PASS. The stretch row psr_100k_stretch (30 dB), which gates nothing,
is missed at ss_hot and tt (`signoff/pending`, lowdrop-psr-stretch). In the CI run of commit
a688546, the first with both versions' configurations, `signoff/lowdrop.toml` ended in SIGNOFF
PASS too, but its PSR, loop and noise runs on ss_hot solved the trim register at half VIN and
read PSR at 100 kHz of 26.68 dB; the table above is from the run after that fix (design failure
note on the second version's AC benches).

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines and not
part of this repository. It judges every row of the specification from the benches in
`benches/`, at the corners locked in `signoff/ldo.limits.toml`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list
`signoff/pending`, which CI prints.

`signoff/lowdrop.toml` judges the 0.1 V dropout version with rows of the project's own: the
specification's binding rows with the same limits, on the version's chip and at its corners of
1.3 V (ff_hot at 1.95 V), with the benches that `scripts/lowdrop_benches.py` writes into
`benches/lowdrop/`. It is not locked. `signoff/core.toml` holds the drawn core's DRC, LVS and
block rows, for both versions' cells. CI runs all three, one at a time. `make lowdrop-signoff`
runs the version's alone.

## Build and test

The machine needs ngspice, Yosys, Icarus, Magic, Netgen, KLayout, OpenROAD with its flow scripts
in `FLOW_HOME`, the SKY130 kit under `PDK_ROOT`, and the `signoff` command. The Python packages
are installed by one set-up command:

```
python3 -m pip install pytest matplotlib
```

| Command | What it does |
|---|---|
| `make` | Synthesises the controller and writes its SPICE netlist, its reset, test-mode and channel states, the TCLK and TDI sources of the test-mode benches, and draws the core into `build/layout/` |
| `make layout` | Draws the core, runs `signoff run signoff/core.toml` (DRC, LVS, extraction and the block rows) and reruns vout, psr and loop at tt on the extracted core |
| `make layout-png` | Writes `doc/core_layout.png` and `doc/lowdrop_ea_layout.png` |
| `make ldo-tt` | Runs the whole regulator at typical and prints VOUT, PSR, phase margin and droop |
| `make model CORNER=ss_hot` | Fits the model at a corner and prints it beside the transistors, with its PSR and noise curves in `build/model/` |
| `make model-plots` | Writes the model's ss_hot curves into `doc/` |
| `make datasheet-plots` | Writes the loop gain, load step and start-up curves into `doc/` |
| `make lowdrop-plots` | Writes the same curves of the 0.1 V dropout version at VIN of 1.3 V into `doc/` |
| `make flow` | Places and routes the controller with the stock OpenROAD flow |
| `make tester` | Runs the production procedure at the four corners |
| `make crossings` | Runs every bench at the crossings outside CI |
| `make ctrl-smoke` | Runs the controller alone on transistors at tt |
| `make kit-cell-caps` | Prints the wiring capacitance of the kit's flip-flop, extracted by Magic from its layout |
| `make test` | What CI runs: the Python tests, the controller bench in Icarus, then `signoff run` on every configuration in `signoff/` |
| `make lowdrop-signoff` | `signoff run signoff/lowdrop.toml`, the 0.1 V dropout version's rows |

CI runs `.ci/run`, which installs what the checks use and calls `make test`.

The CI run of commit 48b8c52 passed on a clean clone with an empty HOME in 83 minutes on 8 cores
(`make test` 4951 s): SIGNOFF PASS for `signoff/core.toml` (27 s), `signoff/ldo.toml` (3063 s, its
spec check 2247 s and six faults 815 s) and `signoff/lowdrop.toml` (1809 s, its spec check 1749 s),
one after another. That is over the specification's 30-minute aim and over the 45 minutes that the
design review allows for both versions (`signoff/pending`, ci-time). Side by side, as CI ran them
before, the three took 71 minutes in the CI run of commit a688546 (`make test` 4238 s) and 85
minutes in that of commit 2c4b943 (5127 s). CI then failed on commit 52e9ed5 after 4954 s, most
likely on a trim search's 30-minute time-out, which a clean clone of that commit run here missed by
one minute (design failure note on both versions side by side). The CI run of commit 57cc85f, with
the first version alone, took 42 minutes (`make test` 2525 s; `signoff/ldo.toml` 2512 s, its spec
check 1844 s).
The CI run of commit bc923ce passed on a clean clone with an empty HOME in 57 minutes on 8 cores
(`make test` 3390 s, as its log's last line says), over the specification's 30-minute aim and
over the 45 minutes that the design review allows for both versions (B5); a block's simulations
shared the cores for its first 25 minutes. `signoff/core.toml` took 19 s and `signoff/ldo.toml`
3368 s: the spec check 2639 s and the six faults 728 s. Read from the file times of its run
folders, the largest users were trim_search (eight runs of up to 17.6 minutes, 116
CPU-minutes), the system bench (up to 22 minutes a corner, 84 CPU-minutes, its transient now
48.5 us for the trim frame), vout (248 runs, 40), sink (26), loop_channel (20) and startup (19).
Its figures equal those of the CI run of commit a540e1b, which took 69 minutes (4168 s) while
the search's measuring-mode points on ff_hot still fell back to gmin stepping, about 100 s a
point (design failure note on operating points that start from nodesets). The CI run of commit
a731f7b, before the trim, took 25 minutes
(`make test` 1475 s): the spec check 969 s and five faults 492 s, the longest fault being
soft_start_bypassed, which reruns all 48 runs of startup_overshoot on the patched copy. Earlier CI
runs took 22 minutes (commit d61de03, before the soft start and the calibrated sink read of the
system bench), 17 minutes (commit ad5ab2c), 66 minutes (commit 30fca4c) and 36 minutes (commit
c8d6e29, system bench at a 1 ns ceiling and no step aid); the failure note on CI time gives each
change. The CI time stays in `signoff/pending` (ci-time) until it is back under the aim.
