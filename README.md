# Kelmag

Kelmag is a magnetic-field-to-digital channel for SKY130. A split-drain MAGFET is read in current mode: its two drains sit at the virtual ground of a fully differential folded-cascode integrator, so the drain difference current is integrated directly. A dual-slope sequence then measures the integrated charge against a switched reference current and gives a signed 11-bit code, 2.56 counts/mT at 128 clocks and 10.24 counts/mT at 512 clocks, across ±50 mT. A test mode adds the differential current of +25 mT from an on-chip injector, so a production tester can check the gain without a magnet. The integrator's core (halves, returns, OTA and capacitors) is drawn in Magic and simulated from its extraction.

```
        vdd ──┬─────────────────────┬─────────────────────────────┐
        return A (20 uA)        return B     <── drain CM loop (trims the returns)
              │ da                  │ db
 inj n-unit <─┤   ┌──── ss ────┐    ├─< inj p-unit   (test mode)
              ├── si ──> ip     in <── si ──┤
              │   MAGFET halves (gate vg)   │     ip ──R──||24p── outn ─┐
              └───────── ms ────────────────┘     in ──R──||24p── outp ─┴─ comparator ── cmp ──> logic
                    tail sink 40 uA               OTA, lvt pair, constant-gm bias, CMFB (latched on clk fall)
 reference: 2 p-units into ip or in, 2 n-units out of the other (sign select), dumped to vcm when off
```

## Results

The figures below come from the CI run of `make test` on a clean clone of commit ebff46f (2026-12-25, 2,016 s on 8 cores). `signoff run signoff/kelmag.toml` and `signoff run signoff/core.toml` ended in SIGNOFF PASS. `signoff run signoff/crossings.toml` ended in SIGNOFF OPEN, which is not a sign-off, on three rows of the output range at one crossing (see Open items). The last column names the bench and the netlist of the core: extracted means the drawn core's extraction with the other cells as schematics, schematic means the core's schematic sub-blocks (or, for the constant-gm loop, a schematic copy of the OTA), because the bench reads device operating points or breaks a loop that the flat extraction does not name, and model means the real-number model with parameters from block runs on the extracted core at the same corner.

| Row | Limit | tt | slow_cold | fast_hot | Bench, core |
|---|---|---|---|---|---|
| 1: code of +25 mT, 128 clocks | 62 to 66 at tt | 65 | | | `convert_pos`, extracted |
| 2: code of +25 mT, 128 clocks | 60 to 68 | 65 | 65 | 65 | `convert_pos`, extracted |
| 2: code of -25 mT, 128 clocks | -68 to -60 | -63 | -63 | -63 | `convert_neg`, extracted |
| 3: test-mode difference, counts | 61 to 67 | 63 | 63 | 64 | `testmode`, extracted |
| 4: INL over 41 fields at 512 clocks, counts | at most 1 (stretch 0.5) | 0.49 | 0.52 | 0.55 | `model`, model |
| 5: input noise, mT rms (estimate from `.noise`) | at most 0.3 | 0.091 | 0.093 | 0.090 | `noise`, extracted |
| 6: offset sigma, 30 samples, mT | at most 8 | 3.78 | 4.10 | 3.48 | `offset`, extracted |
| 7: supply current, uA | at most 250 at tt | 199.2 | | | `convert_pos`, extracted |
| model against transistors, ±25 mT, counts | at most 2 | 0 | 1 | 0 | `model`, model and extracted |
| start-up settling, us | at most 10 | 5.02 | 4.24 | 5.36 | `convert_pos`, extracted |
| differential loop margin, degrees | at least 55 | 63.8 | 68.8 | 57.2 | `loops`, extracted |
| drain CM loop margin, degrees | at least 55 | 64.0 | 68.0 | 61.5 | `loops`, extracted |
| output CM loop margin, degrees | at least 55 | 76.1 | 80.3 | 70.5 | `loops`, extracted |
| drawn core's differential margin, degrees | at least 55 | 63.8 | 68.8 | 57.2 | `core_loop`, extracted |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | `logic` |
| route violations | 0 | 0 | | | `flow` |
| setup and hold slack at slow and fast, ns | at least 0 | 15.24, 0.37 (slow); 17.86, 0.10 (fast) | | | `flow` |

Row 7 is the analog channel's current. The sequencer's power at 16 MHz from the flow's report is 79.9 uW at typical (64.6 at slow, 92.8 at fast), about 44 uA at 1.8 V, which gives about 243 uA for the whole channel at tt.

The project adds its own rows on the block benches, from the same run.

| Row | Limit | tt | slow_cold | fast_hot | Bench, core |
|---|---|---|---|---|---|
| OTA gain, outputs 0.45 to 1.15 V, dB | at least 66 | 70.4 | 68.8 | 71.2 | `loops`, extracted |
| OTA gain, outputs 0.48 V either side of their common mode, dB | at least 60 | 69.3 | 65.6 | 69.8 | `loops`, extracted |
| OTA output range, V | 0.32 to 1.28 inside it | 0.21 to 1.42 | 0.19 to 1.29 | 0.25 to 1.53 | `loops`, extracted |
| output range beyond the common mode ±0.48 V, low and high, mV | at least 0 | 92, 161 | 115, 33 | 57, 261 | `loops`, extracted |
| output CM error, outputs at the range ends, mV | at most 50 | | 7.5 | | `loops`, extracted |
| drain CM static error, mV | -15 to 15 | 0.9 | -6.4 | 5.3 | `loops`, extracted |
| known loop's margin through the loop arithmetic, degrees | 44.5 to 45.6 | 45.06 | 45.06 | 45.06 | `loops` and `core_loop` |
| OTA lag in de-integration, ns | -6 to 6 | 0.66 | 5.45 | -1.62 | `lag`, extracted |
| loss between drains and capacitors, % | at most 0.5 | 0.16 | 0.19 | 0.14 | `loss`, extracted |
| input CM move over 1024 clocks, mV | -50 to 50 | | -0.9 | | `deint_cm`, extracted |
| smallest stack margin, mV | at least 50 | 61.6 | 62.2 | 62.4 | `bias`, schematic |
| smallest stack margin over 30 mismatch samples, mV | at least 50 | 56.2 | 56.7 | 56.0 | `bias`, schematic |
| halves' drain-source voltage, V | at least 0.46 | 0.502 | 0.509 | 0.492 | `bias`, schematic |
| drain common mode, V | 0.75 to 0.85 | 0.791 | 0.780 | 0.804 | `bias`, schematic |
| tail current, uA | 39.6 to 40.4 | 39.96 | 40.06 | 39.87 | `bias`, schematic |
| tail over reference current | 121.65 to 125.35 | 123.8 | 123.8 | 123.8 | `bias`, schematic |
| tail over reference, from refgen's side | 121.65 to 125.35 | 124.0 | 124.0 | 124.0 | `refgen` |
| reference over injector current | 1.98 to 2.02 | 2.000 | 2.000 | 2.000 | `refgen` |
| noise known answer, 25 mT read back, mT | 24.5 to 25.5 | 24.97 | 25.03 | 24.92 | `noise`, extracted |
| comparator noise, uV rms | at most 200 | 143 | 115 | 188 | `comparator` |
| constant-gm start-up, us | at most 10 | 1.34 | 2.41 | 0.86 | `cgm_start`, extracted |
| constant-gm return ratio at DC | at most 0.7 | 0.32 | 0.32 | 0.31 | `cgm_start`, schematic `ota` |
| constant-gm return ratio, peak | at most 0.9 | 0.71 | 0.71 | 0.71 | `cgm_start`, schematic `ota` |
| `vg` buffer margin, degrees | at least 55 | 75.3 | 75.5 | 74.6 | `buffers` |
| `vcm` buffer margin, degrees | at least 55 | 88.5 | 89.0 | 88.0 | `buffers` |

The drawn core has zero DRC errors in Magic's full rules and the kit's KLayout deck, matches its schematic in LVS, and catches its planted layout fault, in the same run (`signoff/core.toml`). It covers 0.084 mm². The datasheet, `doc/datasheet.md`, is written from the same run by `make datasheet`.

Outside CI, `make linearity` converted nine fields at 512 clocks on transistors with the core extracted, with an INL of 0.433 counts at slow_cold and 0.000 at fast_hot (`doc/linearity.md`, commit 18aa9eb, whose circuit is that of 2ff8cef), and `make crossings` records the block benches at the four crossings, misses included (`doc/crossings.md`, from the CI run of commit ebff46f). At both ends of the supply and temperature ranges with tt, ss and ff transistors, twelve conditions run with `signoff sim` of `loops` outside CI on ebff46f, the drain CM loop keeps 60.2 to 68.0 degrees, the differential loop 57.2 to 68.8 and the output CM loop 70.4 to 80.5.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| `bias` | `xschem/bias.sch`, with `vg_buffer` and `vcm_buffer` | cascode mirror from the 10 uA bench reference with L = 4 pfet mirrors, 40 uA cascoded tail sink, return bias from tail units, `vg` from a replica half over a follower that tracks the tail stack's need, `vcm` 0.53 of an nfet's Vgs above it through a poly divider, currents for refgen and the comparator |
| `core` (drawn) | `xschem/core.sch` and its sub-blocks, `layout/core.tcl` | MAGFET halves and current returns as common-centroid quads, folded-cascode OTA with its own constant-gm bias and start-up (`ota`, `cgm`), CMFB with 20 MOhm average sense (`cmfb`), two 24 pF arrays of 14 MIM units with their lag-cancelling resistors and reset switches (`intcap`) |
| `steer` | `xschem/steer.sch` | the drain steering switches `si` and `ss` with their make-before-break drivers |
| `dcm_amp` | `xschem/dcm_amp.sch` | the drain common-mode amplifier that trims the returns |
| `refgen` | `xschem/refgen.sch` | 0.081 uA cascoded units, the ±0.324 uA reference and the +0.162 uA injector |
| `comparator` | `xschem/comparator.sch` | preamplifier and latch, latched on the falling clock edge |
| `kelmag_afe` | `spice/kelmag_afe.spice` | the analog top, with estimated wire loads between the cells, kit buffers on every logic control and on the comparator output, and a kit `nor3b` that clocks the comparator only in the sign and de-integrate phases |
| `kelmag_seq` | `rtl/kelmag_seq.sv` | dual-slope sequencer and 11-bit signed counter with the 1024-clock timeout |
| `kelmag_logic` | `spice/kelmag_logic.spice` | `kelmag_seq` in ngspice through `d_cosim` and Icarus, with its bridges |
| `kelmag_model` | `rtl/model/` | the real-number model of the channel: sensor, reference and injector, switch delays, integrator with its loss, range and lag, and comparator, one module a block, driven by the same `kelmag_seq` (`doc/model.md`) |

The cells that stay schematic carry an estimated wire capacitance on each net, commented with its length. The core is drawn, so its wiring comes from extraction instead.

The OTA biases itself from a constant-gm cell. Its input pair runs near the cell's current density, so the pair's 1/gm follows the cell's res_high_po resistor, and the resistor in series with each integrating capacitor is the same type and width. The cell's resistor carries its current between the gate and the drain of its one-unit transistor, and both of the cell's transistors have their sources at vss, so gm·R holds no factor of the body effect. The four-unit transistor sits under an lvt cascode, gated from two stacked diodes on an always-on weak pull-up, so that its drain does not follow the supply and gm·R stays within a narrow band at every supply. The lag of the de-integration ramp then stays within ±6 ns at the corners and the crossings. Every other OTA current is mirrored from the same cell in fixed ratios.

## Layout

![Drawn core](doc/core_layout.png)

`layout/core.tcl` draws the core in Magic from the kit's devices (`magic::gencell`) and paints its own wiring in local interconnect, metal 1 and metal 2. The halves are one common-centroid row of their series segments (drain segments A and B, source segments C and D, in the order ACBDDBCA), the return sources an ABBA quad, the OTA input pair and its top sources are common-centroid, and the two capacitor arrays sit over the devices in metal 3 and 4, in ABBA columns with a ring of units that holds the drain capacitors (a 30 um unit and three array units on each drain), the output loads, the CMFB's sense capacitors and eight dummies. The CMFB's two 20 MOhm sense resistors are one xhigh poly resistor each, in the top device row. The `da`/`db` and `ip`/`in` trunks are mirrored. The loop break points are ports of the core: the level above joins `ip` to `ip_g`, `in` to `in_g` and `cmc` to `cmc_g`, and `trim` comes from `dcm_amp`, so every bench can break each loop at a gate on the extracted netlist. `dcm_amp` brings its sense gates out the same way (`da_g`, `db_g`), where the whole drain CM loop, trim and pull-down paths together, passes through one pair of gates. The `ms` and `vdd` lanes are 1.4 um wide and the other metal 1 lanes 0.42 um, because a drop along the halves' source lane or the returns' supply lane, each fed from one end, unbalances the quads. Extracted with resistance (`signoff/core_rc.toml`, outside CI), the core's drains deliver -0.34 to +0.43 mT of imbalance with no field and no mismatch, against -1.6 to -2.9 mT with 0.42 um lanes (`doc/lane_drops.md`). The picture is drawn by `make layout-png`. The core covers 0.084 mm² (83,889 um², `signoff run signoff/core.toml` in the CI run of 2ff8cef), about 5% over the 0.08 mm² of the plan, because the halves doubled their area, the lanes widened and the constant-gm cell gained its cascode.

## Using it

You need the tools of this machine: ngspice 45 with XSPICE `d_cosim` and its Icarus bridge (`ivlng`), Icarus Verilog, xschem, Magic, Netgen, KLayout, OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `make datasheet` installs matplotlib from PyPI into `build/venv` for its plots. Only a run of `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, builds the logic and converts +25 mT at tt, printing the code |
| `make layout` | draws the core into `build/layout/core.gds` |
| `make test` | what CI runs: builds everything from source, runs the script tests, `signoff run signoff/kelmag.toml`, `signoff run signoff/core.toml` and `signoff run signoff/crossings.toml` whole, and prints `signoff/pending` |
| `make crossings` | the block benches at the four crossings, two at a time, recorded in `doc/crossings.md` (CI runs the same configuration, `signoff/crossings.toml`, whole) |
| `make fixtures` | netlists bias, steer and dcm_amp as subcircuits, which the drawn core's bench holds as its own fixtures |
| `make linearity` | nine 512-clock conversions at slow_cold and fast_hot, outside CI, recorded in `doc/linearity.md` |
| `make check-scripts` | the tests of the project's own scripts: INL and agreement, the model's parameter reading and the netlist comparison |
| `make model` | compiles the real-number model with the sequencer and its conversion testbench |
| `make logic` | the sequencer's self-checking bench around the model and its reset test, in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow, with each corner's slack |
| `make compare-netlists COMPARE_REF=commit` | compares every cell's netlist with the one at a commit, device for device |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the outputs of `make test` |
| `make layout-png` | redraws `doc/core_layout.png` |

`signoff sim signoff/kelmag.toml BENCH --corner tt` runs one bench at one corner while you work on a block.

## Conversion

A conversion starts on the first rising clock edge that sees `start` high while the sequencer is idle. A start while busy is ignored. The integrator is held in reset for 16 clocks, then the drain difference current is integrated for 128 or 512 clocks, as `len512` was at the start. The comparator reads the sign on the next falling edge, and the reference of the opposite sign then de-integrates until the comparator flips. The number of de-integration clocks, with the sign of the field, is the code, which is round(N × ΔI / 0.324 uA), or 2.56 counts/mT at 128 clocks and 10.24 counts/mT at 512 clocks. A de-integration that reaches 1024 clocks saturates the code at +1023 or -1024 and sets `overrange`. With `test` high at the start, the injector adds the current of +25 mT for that conversion, so a production tester reads about +64 at 128 clocks with no field.

| Port | Width | Direction | Meaning |
|---|---|---|---|
| `clk` | 1 | in | 16 MHz clock |
| `rst_n` | 1 | in | asynchronous reset, active low; returns to idle with `valid` low |
| `start` | 1 | in | starts one conversion, ignored while busy |
| `len512` | 1 | in | 0 for 128 clocks, 1 for 512 clocks, sampled at the start |
| `test` | 1 | in | injector on for the conversion, sampled at the start |
| `cmp` | 1 | in | comparator decision, latched on the falling clock edge |
| `int_rst`, `sel_int`, `short_d`, `ref_on`, `ref_neg`, `inj_on` | 1 each | out | analog controls |
| `code` | 11 | out | signed result, held until the next conversion ends |
| `valid`, `overrange`, `busy` | 1 each | out | status |

## Benches

Every analog bench is a plain ngspice deck under `benches/` that prints its figures as `name = value`. The model, logic and flow benches are commands that print their figures the same way. The conversion benches share `benches/channel.spice`, which ramps the supply over 2 us, releases `rst_n` at 0.5 us, starts the clock at 6 us and pulses `start` at 8 us, except the offset run, which starts at 6.25 us because the clock edges cost most of its time. Every logic input and the clock reach the chip through 200 Ohm and a kit buffer. In `signoff/kelmag.toml` the core is simulated from its extraction, while the other cells are schematics. `bias` reads device operating points, which the flat extraction does not name, so it rebuilds the core from its schematic sub-blocks for the stack margins. `cgm_start` runs the start-up on the extracted core, but breaks the constant-gm loop in a schematic copy of the OTA, because that loop is closed inside the drawn core.

| Bench | What it runs | Figures |
|---|---|---|
| `convert_pos`, `convert_neg` | a 128-clock conversion of +25 mT or -25 mT from power-up | `code`, `idd_ua`, `settle_us` |
| `testmode` | two zero-field conversions, injector on then off | `difference` |
| `offset` | a zero-field conversion, 30 mismatch samples at each corner, ended when `valid` rises | `field_mt`, and the drain and output common modes in reset, `drain_cm_v` and `output_cm_v` |
| `noise` | `.noise` of the core in the integrate phase, 100 Hz to 15.6 kHz, referred to the field at 3.24 nA/mT of floating current between the drains, and 25 mT from the Lorentz source read back through the same arithmetic; `benches/noise_rank.py` writes the three largest contributors to the run's `post.log` | `field_mt_rms`, `known_answer_mt` |
| `loops` | return ratio of the differential, drain CM and output CM loops in reset, integrate and de-integrate, each by voltage and current injection at its break, and of a known loop of 45.06 degrees through the same arithmetic, the OTA's DC gain with the outputs 0.35 and 0.48 V either side of their common mode, the output CM error there, the linear output range and the drain CM static error | `pm_diff_deg`, `pm_drain_cm_deg` and each phase's figure, `pm_output_cm_deg`, `loop_known_pm_deg`, `ota_gain_mid_db`, `ota_gain_ends_db`, `output_cm_error_ends_mv`, `swing_low_v`, `swing_high_v`, `drain_cm_error_mv` |
| `lag` | two integrators stepped with opposite reference currents after reset | `ota_lag_ns` |
| `loss` | 512 clocks of a 50 mT drain current through the halves and returns, against the same current fed straight to the integrator | `loss_pct` |
| `bias` | operating point of bias and core in reset, also over 30 mismatch samples at each corner | `stack_margin_min_mv` and each stack's margin, `halves_vds_v`, the bias voltages, `tail_ua`, `tail_ref_ratio` |
| `cgm_start` | the constant-gm cell from a supply ramp, and its return ratio by voltage and current injection | `settle_us`, `cgm_return_ratio_dc`, `cgm_return_ratio` |
| `buffers` | loop gain of the bias cell's `vg` and `vcm` buffers into their loads | `pm_vg_deg`, `pm_vcm_deg` |
| `refgen` | reference and injector currents into fixed voltages, and their switching | `ratio_ref_inj`, `ratio_tail_ref` |
| `comparator` | gain, lag, noise, trip point, delay and kickback | `noise_uv`, `delay_ns`, `lag_ns` |
| `deint_cm` | a 1024-clock de-integration from reset | `icm_shift_mv`, the move of the integrator input common mode |
| `core_loop` | the drawn core, its differential loop in every phase by voltage and current injection, and the known loop (`signoff/core.toml`); bias, steer and dcm_amp are the bench's own schematic fixtures from `make fixtures`, not cells of that configuration, so the row is judged on the core's extraction | `pm_diff_deg`, `loop_known_pm_deg` |
| `core_ir` | the drawn core extracted with resistance (`signoff/core_rc.toml`, outside CI), in the integrate phase with both integrator inputs held at the drain CM target; `benches/core_ir.py` reads each side's source voltages from the extraction | `drain_imbalance_na`, `imbalance_mt` with 81 nA read as 25 mT beside it, `halves_source_diff_uv`, `returns_source_diff_uv` |
| `model` | command bench `benches/model.py`: short block runs give the model's parameters at the corner, Icarus converts 41 fields at 512 clocks on the model, and ±25 mT at 128 clocks is converted on the model and on transistors | `inl_counts`, `agree_counts`, the parameters and the codes |
| `logic` | command bench `benches/logic.sh`: the sequencer's self-checking bench around the model and its reset test, in Icarus (`doc/logic.md`) | `failures`, `reset_unknowns` |
| `flow` | command bench `flow/run.sh`: the sequencer through the stock OpenROAD flow for sky130hd at 16 MHz, timed at the slow and fast corners with a 5% derate | `route_violations`, `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns`, power |

The constant-gm cell's loop has a return ratio of 0.49 to 0.59 at DC and at most 0.73 over frequency over the three corners (`signoff sim` of `cgm_start` on the rewired cell), and never reaches one, so it has no unity-gain crossing and no phase margin to read. Its rows bound the return ratio instead (at most 0.7 at DC and 0.9 at its peak), beside its start-up row.

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure and what was tried. Every part of the specification is built. The drawn core's own row, `core_pm_diff`, is judged on the core's extraction, with bias, steer and dcm_amp as the bench's own fixtures. The open rows are these:

- At fast_hot_low_supply, the top of the output range, its margin about the output common mode and the gain at the range ends, because the output stacks leave about 0.94 V of range there against the 0.96 V needed, and the top of the range at slow_low_rc, 0.6 mV short. Outside CI, the top of the range also falls short at 1.62 V and 85 C with tt and ss transistors (1.215 and 1.233 V, `signoff sim` of `loops` at both ends of supply and temperature on ebff46f). An output CM reference of its own is planned, with the capacitors preset in reset (design review Q3), and the output devices need a saturation-voltage budget.
- Not built yet: a vss lane between the integrator inputs and the reset lanes, mirrored drain lanes and a centre feed of the quads (design review Y7 to Y9), lower offsets of the drain CM amplifier and the CMFB (Y15), and the loss judged over mismatch samples.

The schematic leaf cells around the core (bias, steer, dcm_amp, refgen, comparator) are still grids of devices joined by labels; the core's sub-blocks are drawn with wires.

`tests/faults/` holds the four planted faults that `signoff run` applies to a copy of the project: a reference leg of two units in the bias cell (caught by row 1), lag resistors drawn twice as long in the capacitor arrays (caught by row 4 on the model), a crossed drain in the halves' row of the layout (caught by LVS) and a de-integration timeout one clock early in the sequencer (caught by the logic bench). The design reviews are kept in `doc/design_review.rst`, and the design failures met so far, with their causes and fixes, in `doc/failures.md`.
