# tallrange-ldo

tallrange-ldo is a capless low-dropout regulator in SKY130. It delivers 1.2 V at up to 10 mA to
the 2.4 GHz VCO and divider of a wearable patch radio, from an input of 1.6 to 1.95 V, over -40 to
85 C, into 20 to 100 pF (the 10 pF on-chip load included). Its main figure is supply rejection:
at least 24 dB at 100 kHz and 10 mA at the worst corner.

The loop uses a loop-gain stabilizer after "Ultra-Low Power Quadrature LO-Generator" (Shin et al.,
Section II.B and II.C). A one-stage parallel amplifier, driven from a second reference VREF2, adds
its current at the error amplifier's output node VP. Near crossover the loop gain is the parallel
amplifier's alone, so crossover stays near 1.5 MHz from 0.1 to 10 mA while the pass pole moves by
a decade. Below about 150 kHz the two-stage error amplifier takes over and multiplies the loop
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
| `ldo_ea` | `cells/ldo_ea.spice` | Bias diode and PMOS bias line, lvt input pair on a long NMOS mirror with CE, common-source stage into VP, Cc from VOUT to VP, enable switches, the sink's own bias copy NS, and the power-on reset that joins EN to make the controller's reset RST_N |
| `ldo_pa` | `cells/ldo_pa.spice` | One pfet_01v8_lvt pair whose two halves are mirrored into VP (NMOS sink, NMOS and PMOS source) |
| `ldo_buf` | `cells/ldo_buf.spice` | nfet_03v3_nvt follower from VP to VG with a 40 uA sink, and the VG pull-up while disabled |
| `ldo_pass` | `cells/ldo_pass.spice` | pfet_01v8 pass device 800/0.15, res_high_po divider of 12 x 1 kOhm, 10 pF cap_mim_m3_1 load |
| `ldo_mux` | `cells/ldo_mux.spice` | Four lvt transmission gates, 500 kOhm res_high_po ahead of the VG and VFB gates |
| `ldo_sink` | `cells/ldo_sink.spice` | 5 mA nfet_01v8 mirror on NS, switched in the source path through an RC, and a 1:500 replica into a 40 kOhm res_high_po |
| `ldo_ctrl` | `rtl/ldo_ctrl.sv` | Test controller, synthesised to sky130_fd_sc_hd by `synth/ldo_ctrl.ys` |

`cells/ldo_top.spice` joins the six blocks and `cells/ldo_chip.spice` adds the controller's
gate netlist, which `make` builds from the RTL into `build/ctrl/`. Every bench instantiates
`ldo_chip`.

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

## Results

RESULTS_TABLE

Every figure above comes from the schematic: the blocks' transistor netlists with junction areas
and estimated wire loads. No block is drawn yet, so nothing is extracted. The rows that are not
built yet, and the parts of the specification still missing, stand in `signoff/pending`, which CI
prints. A stretch row is printed and gates nothing.


## Sign-off

The project needs the `signoff` command, which is installed on the project's machines and not
part of this repository. It judges every row of the specification from the benches in
`benches/`, at the corners locked in `signoff/ldo.limits.toml`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list
`signoff/pending`, which CI prints.

## Build and test

| Command | What it does |
|---|---|
| `make` | Synthesises the controller and writes its SPICE netlist and reset nodesets, and the TCLK and TDI sources of the test-mode benches |
| `make ldo-tt` | Runs the whole regulator at typical and prints VOUT, PSR, phase margin and droop |
| `make test` | What CI runs: the Python tests, the controller bench in Icarus, then `signoff run` on every configuration in `signoff/` |

CI runs `.ci/run`, which installs what the checks use and calls `make test`.
