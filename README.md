# tallrange-ldo

tallrange-ldo is a capless low-dropout regulator in SKY130. It delivers 1.2 V at up to 10 mA to
the 2.4 GHz VCO and divider of a wearable patch radio, from an input of 1.6 to 1.95 V, over -40 to
85 C, into 20 to 100 pF (the 10 pF on-chip load included). Its main figure is supply rejection:
at least 24 dB at 100 kHz and 10 mA at the worst corner.

The loop uses a loop-gain stabilizer after "Ultra-Low Power Quadrature LO-Generator" (Shin et al.,
Section II.B and II.C). A one-stage parallel amplifier, driven from a second reference VREF2, adds
its current at the error amplifier's output node VP. Near crossover the loop gain is the parallel
amplifier's alone, so the model's crossover stays between 1.14 and 1.56 MHz from 0.1 to 10 mA and 20 to
100 pF at every corner (model bench, CI run of commit 30fca4c, core extracted) while the pass
pole moves by a decade. Below a few hundred kHz the two-stage error amplifier takes over and multiplies the loop
gain, which carries PSR at 1 kHz and the DC accuracy.

```
 VREF1 ──►┌────────┐ VE ┌────┐           ┌───────┐ VG ┌────────────┐
          │ EA     ├───►│ CS ├──┐  VP     │ BUF   ├───►│ PASS pfet  ├──┬──► VOUT
 VFB ──┬─►│ stage1 │    └────┘  ├────────►│ native│    │ divider    │  │
       │  └──┬─CE─┘   ┌───────┐ │         │ NMOS  │    │ MIM load   ├──┼─ VFB
       └──────────────►│ PA    ├─┘ ◄─ Cc ──┤ SF    │    └────────────┘  │
 VREF2 ───────────────►│ OTA   │   (VOUT to VP)                          │
                       └───────┘       ┌──────┐  ┌────────────────────┐ │
 IBIAS ─► bias lines PB, NB, NS ─────► │ SINK ├──┤ 5 mA, 1:500 replica├─┘
                                       └──────┘  └────────────────────┘
 TCLK, TDI, EN ─► CTRL (sky130_fd_sc_hd on VIN) ─► SEL0..3, SINK_ON, SINK_EN
 VOUT, VG, VFB, VREP ─► MUX (lvt transmission gates) ─► ATEST
```

## Blocks

| Cell | File | Contents |
|---|---|---|
| `ldo_ea` | `cells/ldo_ea.spice` | Bias diode and PMOS bias line, lvt input pair on a long NMOS mirror with CE (9 MIM units of 30 by 30 um), common-source stage into VP, Cc from VOUT to VP (2 units), enable switches and the sink's own bias copy NS. Drawn |
| `ldo_pa` | `cells/ldo_pa.spice` | One pfet_01v8_lvt pair, each side split in halves, whose two sides are mirrored into VP (NMOS sink, NMOS and PMOS source). Drawn |
| `ldo_buf` | `cells/ldo_buf.spice` | nfet_03v3_nvt follower from VP to VG with a 40 uA sink, and the VG pull-up while disabled. Drawn |
| `ldo_pass` | `cells/ldo_pass.spice` | pfet_01v8 pass device 800/0.15, res_high_po divider of 12 x 1 kOhm, 10 pF cap_mim_m3_1 load |
| `ldo_mux` | `cells/ldo_mux.spice` | Four lvt transmission gates, 500 kOhm res_high_po ahead of the VG and VFB gates |
| `ldo_sink` | `cells/ldo_sink.spice` | 5 mA nfet_01v8 mirror on NS, switched in the source path through an RC, and a 1:500 replica into a 40 kOhm res_high_po |
| `ldo_por` | `cells/ldo_por.spice` | Power-on reset: level detector, delay timer and Schmitt trigger, joined with EN into the controller's reset RST_N |
| `ldo_ctrl` | `rtl/ldo_ctrl.sv` | Test controller, synthesised to sky130_fd_sc_hd by `synth/ldo_ctrl.tcl` |

`cells/ldo_top.spice` joins the six blocks and the reset, and `cells/ldo_chip.spice` adds the
controller's gate netlist, which `make` builds from the RTL into `build/ctrl/`. Every bench
instantiates `ldo_chip`.

The kit's cell netlists carry no junction areas, so `scripts/ctrl_netlist.py` writes its own copy
of each cell that the controller uses, with as, ad, ps and pd on every device from its width, an
estimated wire load on every net of the gate netlist (1 fF and 0.5 fF a pin) and 1 fF on every
inner net of a cell. These loads are estimates, not an extraction. The benches that clock the
controller (system, sink and the production test) run with a 1 ns step ceiling and
`.options trtol=1`. With ngspice's default truncation tolerance a whole clock edge and the
flip-flops' new outputs could fall into one time step, which acts as a hold violation that the
circuit does not have (see the design failure notes).

The [datasheet](doc/datasheet.md) describes the IP for an integrator.

## Layout

`layout/core.tcl` draws the core (`ldo_ea`, `ldo_pa` and `ldo_buf`) with Magic and the kit's
device generators, and `make layout-draw` writes the GDS into `build/layout/`. The input pairs are
split into halves with dummies at both ends (a cross-coupled quad in `ldo_ea`, an A B B A row in
`ldo_pa`), the mirrors sit between dummies, and guard rings surround the pairs. Every bench of
`signoff/ldo.toml` simulates these three cells from their extracted layout (capacitance only), and
`signoff/core.toml` judges their DRC, LVS and one row each on the block alone. `make layout` draws,
signs off the core and reruns vout, psr and loop at tt on the extracted core.

![Layout of ldo_pa](doc/core_layout.png)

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

The controller's own bench (`logic`, `tests/logic/`) runs the RTL in Icarus against a reference
model, with good, wrong-key, cut-off and stray-edge frames. The reset bench (`reset`) simulates
the gate netlist from `make ctrl-netlist` in Icarus with the kit's Verilog cell models. It starts
from unknown registers with TCLK running, pulls the reset low and releases it, then sends a good
frame and an exit frame. Any X or Z on an output is counted in unknown_outputs and any wrong value
in wrong_outputs. It takes about a second.

`make flow` (the `flow` bench) places and routes the same gate netlist with the stock OpenROAD flow
on sky130hd, with the ss_100C_1v60 and ff_n40C_1v95 libraries, a 5 % derate and TCLK at 250 ns. It
prints route violations and the worst setup and hold slack from the flow's own log and report, in
about 2 minutes on two threads. Its output stays under `build/flow`. The flow's hold repair adds no
buffer, since the least hold slack is 0.22 ns at the fast corner.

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
a miss. Each corner takes 16 to 17 minutes (`make -j4 tester` runs all four at once). CI does not run
it. The procedure and its last figures are in the datasheet.

## Crossings

`make crossings` runs every bench once, with the core extracted, at the crossings that CI does
not run: ff at 1.6 V and 85 C, ff at 1.95 V and -40 C, ss at 1.6 V and 85 C with low passives,
and tt with high and with low passives. `scripts/crossings.py` writes the configurations for it
into `build/crossings/`. The results are in the design review's Crossings section.

## Results

Every row at every corner, from the CI run of commit 30fca4c on 2026-12-23 (signoff run signoff/ldo.toml, core extracted). Each cell is the least to the greatest value over the row's loads and capacitances (the 3-sigma row: over its 30 mismatch samples). Rows held at tt alone read not run at the other corners. Generated by scripts/results_table.py from the run's spec/values.csv and spec/table.md.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | From | Status |
|---|---|---|---|---|---|---|---|---|
| vout | >= 1.164 and <= 1.236 | V | 1.1997 to 1.1998 | 1.1996 to 1.1997 | 1.1996 to 1.1998 | 1.1996 to 1.1998 | schematic | met on the schematic |
| vout_3sigma | >= 1.164 and <= 1.236 | V | 1.1838 to 1.2175 | 1.1837 to 1.2176 | 1.1839 to 1.2174 | 1.1838 to 1.2174 | schematic | met on the schematic |
| psr_1k | >= 45 | dB | 72.941 | 71.345 | 69.151 | 69.683 | schematic | met on the schematic |
| psr_100k | >= 24 | dB | 32.845 | 33.413 to 33.414 | 28.971 | 33.313 | schematic | met on the schematic |
| psr_100k_stretch | >= 30 | dB | 32.845 | 33.413 to 33.414 | 28.971 | 33.313 | schematic | missed on the schematic (stretch) |
| pm | >= 45 | deg | 53.51 to 69.56 | 55.03 to 69.13 | 53.08 to 70.3 | 52.36 to 69.04 | schematic | met on the schematic |
| gm | >= 10 | dB | 18.63 to 33.79 | 19.24 to 34.17 | 18.94 to 34.18 | 18.41 to 33.4 | schematic | met on the schematic |
| undershoot | <= 80 | mV | 34.38 to 35.21 | 28.5 to 29.09 | 47.46 to 48.57 | 40.7 to 41.82 | schematic | met on the schematic |
| undershoot_stretch | <= 40 | mV | 34.38 to 35.21 | 28.5 to 29.09 | 47.46 to 48.57 | 40.7 to 41.82 | schematic | missed on the schematic (stretch) |
| settle | <= 3 | us | 1.332 to 1.333 | 1.221 to 1.226 | 1.614 | 1.398 to 1.399 | schematic | met on the schematic |
| noise | <= 80 | uV | 41.674 | not run | not run | not run | schematic | met on the schematic |
| iq | <= 250 | uA | 186.76 | not run | not run | not run | schematic | met on the schematic |
| sink | >= 3.75 and <= 6.25 | mA | 4.6631 | 4.4828 | 4.5264 | 4.7237 | schematic | met on the schematic |
| startup | <= 20 | us | 1.07 to 1.219 | 1.256 to 1.561 | 1.408 to 1.628 | 1.029 to 1.28 | schematic | met on the schematic |
| function_tt | >= 1 |  | 1 | not run | not run | not run | schematic | met on the schematic |
| function | >= 1 |  | 1 | 1 | 1 | 1 | schematic | met on the schematic |
| model_psr | <= 3 | dB | 0.79185 | 1.1701 | 0.73757 | 1.0082 | schematic | met on the schematic |
| logic_bench | <= 0 |  | 0 | not run | not run | not run | configured | met |
| logic_reset | <= 0 |  | 0 | not run | not run | not run | configured | met |
| flow_route | <= 0 |  | 0 | not run | not run | not run | configured | met |
| flow_setup | >= 0 | ns | 112.94 | not run | not run | not run | configured | met |
| flow_hold | >= 0 | ns | 0.2 | not run | not run | not run | configured | met |
| ctrl_reset_at_op | <= 0.16 | V | 2.7951e-08 | 1.6694e-08 | 2.84e-08 | 5.6216e-07 | schematic | met on the schematic |
| powerup_test_off | <= 0.16 | V | 0.00020135 | 2.0796e-05 | 9.5747e-05 | 8.1923e-05 | schematic | met on the schematic |
| powerup_release | >= 2 and <= 12 | us | 5.2488 | 7.3721 | 8.321 | 4.8508 | schematic | met on the schematic |
| logic_reset_values | <= 0 |  | 0 | not run | not run | not run | configured | met |
| model_crossover_high | <= 2 | MHz | 1.5119 | 1.5601 | 1.2244 | 1.4895 | schematic | met on the schematic |
| model_crossover_low | >= 1 | MHz | 1.4193 | 1.4872 | 1.1388 | 1.3583 | schematic | met on the schematic |
| pm_channel1 | >= 45 | deg | 53.49 | 55.02 | 53.06 | 52.34 | schematic | met on the schematic |
| pm_channel2 | >= 45 | deg | 53.56 | 55.1 | 53.27 | 52.41 | schematic | met on the schematic |

The From and Status columns are signoff's own words. It says "schematic" for every transistor row
because ldo_pass, ldo_mux, ldo_sink and ldo_por stay schematics, while ldo_ea, ldo_pa and
ldo_buf are simulated from their extracted layout in every run of the table. The two stretch rows
are printed and gate nothing.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines and not
part of this repository. It judges every row of the specification from the benches in
`benches/`, at the corners locked in `signoff/ldo.limits.toml`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list
`signoff/pending`, which CI prints.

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
| `make layout-png` | Writes `doc/core_layout.png` |
| `make ldo-tt` | Runs the whole regulator at typical and prints VOUT, PSR, phase margin and droop |
| `make model CORNER=ss_hot` | Fits the model at a corner and prints it beside the transistors, with its PSR and noise curves in `build/model/` |
| `make model-plots` | Writes the model's ss_hot curves into `doc/` |
| `make datasheet-plots` | Writes the loop gain, load step and start-up curves into `doc/` |
| `make flow` | Places and routes the controller with the stock OpenROAD flow |
| `make tester` | Runs the production procedure at the four corners |
| `make crossings` | Runs every bench at the crossings outside CI |
| `make ctrl-smoke` | Runs the controller alone on transistors at tt |
| `make test` | What CI runs: the Python tests, the controller bench in Icarus, then `signoff run` on every configuration in `signoff/` |

CI runs `.ci/run`, which installs what the checks use and calls `make test`.

The CI run of commit 30fca4c took 66 minutes on 8 cores (3984 s), well over the 30-minute aim.
`signoff/core.toml` took 26 s and `signoff/ldo.toml` 3970 s, of which the spec check took 3636 s
and the four faults 332 s. signoff started the system bench about 35 minutes into the run, after
the other benches, and its four corners then took about 25 minutes each. The system bench needs
`trtol=1` and a 1 ns step ceiling to get the controller's logic right (see the design failure
notes), so the whole-circuit row is met at every corner at the price of the CI time.
