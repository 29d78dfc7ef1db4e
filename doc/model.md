# Real-number model

The real-number model describes the channel's analog part in SystemVerilog at the level of its currents and charges, and runs in Icarus Verilog under the same sequencer as the transistor benches (`rtl/kelmag_seq.sv`). Each parameter is measured by a short block simulation at the corner being judged, so the model converts a field as the transistors of that corner do. The specification judges row 4 (INL over 41 fields at 512 clocks) on the model, and holds model and transistors within 2 counts of each other on row 2.

## Blocks and equations

Each block is one module under `rtl/model/`, and `kelmag_model` joins them. Currents are counted as in the rest of the project, as the current drawn from one node less the current drawn from the other, so a positive field, the injector and the reference with `ref_neg` low are positive. The integrator's state V is the differential output `outp - outn`, which a positive field drives negative.

| Module | Block | Equation |
|---|---|---|
| `kelmag_sensor_model` | MAGFET halves | ΔI = 0.162/T × I_tail × B |
| `kelmag_refgen_model` | reference and injector | I_ref = +I_ref,pos, or -I_ref,neg with `ref_neg` high, while `ref_on` is high, else dumped; I_inj added to ΔI while `inj_on` is high |
| `kelmag_switch_model` | buffer and switch of each control | each edge of a control reaches its switch after its own rise or fall delay |
| `kelmag_integrator_model` | halves, OTA and capacitors | C dV/dt = -(I_ref + D × (ΔI × (1 - loss) - G_leak × (-V))), with D = 1 while the drain short `ss` is open |
| `kelmag_comparator_model` | preamplifier and latch | on each falling clock edge with `int_rst` and `sel_int` low, `cmp` = (V_out(t - t_lag) > V_os) after t_delay |

The integrator has four more terms that the transistors show:

- The output seen by the comparator is V_out = V - τ dV/dt, which is the charge of τ earlier (the OTA's lag, negative when the output leads).
- V stays within -V_neg and +V_pos, where the OTA leaves its linear range.
- V is zero in reset. When the reset is released, V starts from the open step, and when the drain short closes at the end of the window, the close step is added. Both steps are the charge that the switches leave on the capacitors.
- G_leak acts only while the steering switches `si` join the drains to the integrator, because it is the halves' conductance seen through the OTA's finite gain.

The window is set by the `ss` edges, so the model integrates ΔI exactly from the delayed fall of `short_d` to its delayed rise. The integrator is stepped every 10 ns and at every input change, and the comparator extrapolates the output to the instant it samples, so a code does not depend on the step.

## Interface

`kelmag_model` has the analog controls of the channel as its ports.

| Port | Direction | Meaning |
|---|---|---|
| `clk` | in | 16 MHz clock, which the comparator latches on its falling edge |
| `int_rst`, `sel_int`, `short_d`, `ref_on`, `ref_neg`, `inj_on` | in | the sequencer's analog controls |
| `cmp` | out | comparator decision, low from time zero |

The field is the real variable `field_mt` inside `kelmag_model`, which a testbench sets by its hierarchical name, for example `model.field_mt = 25.0;`. The parameters are read at time zero from the file named by the plusarg `+params=FILE`, one `name value` pair a line, and lines that begin with `#` are comments. An unknown name, a line that is not a name and a number, or a missing file stops the simulation with `$fatal`. Without the plusarg the model keeps its built-in values, which are the tt figures of the model bench at commit 90eb528, rounded. They are not updated with each run, because the logic bench runs on them and needs no corner.

`rtl/model/model.f` lists the sources in compile order. `make model` compiles them with the sequencer and `benches/model_tb.sv` into `build/model/model_tb.vvp`, which converts the fields listed one a line in a file:

```
make model
vvp -n build/model/model_tb.vvp +params=PARAMS +fields=FIELDS +clocks=512
```

Each conversion prints its field, clock count, code and overrange flag.

## Parameters

| Parameter | Meaning | Block run | How it is read |
|---|---|---|---|
| `tail_ua` | tail current of the halves | `model_core` | operating point of bias and core in the integrate phase |
| `ref_pos_ua`, `ref_neg_ua` | reference current of each sign | `model_core` | refgen fed from the same bias, outputs into ammeters at `vcm` |
| `inj_ua` | injector current | `model_core` | as the reference, on the drain outputs |
| `ota_lag_ns` | OTA lag in de-integration | `model_core` | -C × Re(Z) of the integrator's impedance Z at 100 kHz in the de-integrate phase |
| `cap_pf` | integrating capacitance, each side | `model_integrator` | slope of a core fed 0.324 uA straight into its inputs |
| `loss_pct`, `leak_ns` | fixed loss and swing-dependent leak | `model_integrator` | loss of a 50 mT drain current through halves and returns against the straight-fed core, over seven 4 us segments of 512 clocks, fitted as a line against the swing |
| `swing_pos_v`, `swing_neg_v` | linear range of the differential output | `model_integrator` | output where a ramp driven by 1.4 uA slows to half its slope, one core for each sign |
| `open_step_mv`, `close_step_mv` | output steps at the window's edges | `model_integrator` | a zero-field core whose controls switch through kit buffers as in the channel |
| `int_rst_rise_ns`, `int_rst_fall_ns` | reset delay | `model_switches` | from the control to the kit buffer's output at the core's `int_rst` pin |
| `sel_int_rise_ns`, `sel_int_fall_ns` | `si` delay | `model_switches` | from the control to the `join` gate in `steer` |
| `short_rise_ns`, `short_fall_ns` | `ss` delay | `model_switches` | from the control to the `short` gate in `steer` |
| `ref_on_rise_ns`, `ref_on_fall_ns` | reference delay | `model_switches` | the charge of each `ref_on` edge, divided by the settled reference current |
| `inj_rise_ns`, `inj_fall_ns` | injector delay | `model_switches` | as the reference, on `inj_on` |
| `cmp_offset_mv` | comparator trip point | `model_comparator` | mid-point of the trips on a slow ramp up and down through zero, read at the falling clock edges, so to ±31 uV (the ramp moves 62.5 uV a clock) |
| `cmp_lag_ns` | preamplifier lag | `model_comparator` | phase of the preamplifier at 1 MHz with the latch in reset |
| `cmp_delay_ns` | clock to `cmp` delay | `model_comparator` | at 1 mV overdrive, the later of the two edges |

`ref_neg` drives the same unit gates in refgen as `ref_on`, so the model delays it by `ref_on_rise_ns`. The reset delay stops at the core's pin, because the reset gates sit inside the drawn core.

The `lag` bench extrapolates a transient ramp 1 to 3 us after the step, while the model reads the plateau of the impedance, which at tt is flat within 0.1 ns from 50 to 170 kHz. The two agree within 1 ns at every corner (`lag` bench 2.6, 13.8 and -1.4 ns at tt, slow_cold and fast_hot in the README's CI run, against the model's 1.75, 12.88 and -0.90 ns). One nanosecond moves a code by 0.016 count.

Over the first 2 us after the reset release the integrator loses less than the settled loss (0.11% against 0.34% at tt), because the drains still settle. The model applies the settled loss from the start. The difference is a gain error of under 0.1 count at 50 mT and 512 clocks, which the best-fit line of the INL takes out.

## The model bench

`signoff sim signoff/kelmag.toml model --corner tt` runs the bench at one corner. Its command, `benches/model.py`, works in the run folder and does the following:

1. It runs the four block decks (`benches/model_core.sp`, `model_switches.sp`, `model_comparator.sp`, `model_integrator.sp`) through ngspice with the corner's models and cells from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with the core extracted, and reads the integrator's table with `benches/model_params.py`.
2. It writes `model_params.txt`, compiles the model with the sequencer, and converts the 41 fields from -50 to +50 mT in steps of 2.5 mT at 512 clocks, and +25 and -25 mT at 128 clocks.
3. It converts +25 and -25 mT at 128 clocks on transistors through `benches/convert.spice`, with the sequencer in `d_cosim`, as `convert_pos` and `convert_neg` do.
4. It prints every parameter, every model and transistor code, `inl_counts` and `agree_counts`.

The bench fails when a simulation exits with an error, when ngspice reports an error or a failed measure, when a figure is missing, when a current or the capacitance is not positive, or when the model misses a conversion or reads one as over range. The run folder keeps each deck, its log, the parameter file and the code lists.

The INL is the largest absolute difference between a code and the least-squares line through the 41 (field, code) pairs. The codes are the integers that the sequencer returns, so rounding is part of the INL. The agreement is the larger of |model code - transistor code| at +25 and -25 mT. Both are computed by `scripts/inl.py`, which you can also run on any list of (field, code) lines, as `scripts/inl.py PAIRS` or `scripts/inl.py --agree MODEL_PAIRS TRANSISTOR_PAIRS`. `make check-scripts` runs the tests of `scripts/inl.py` and of `benches/model_params.py` on the inputs in `tests/cases/`.

One corner takes 220 to 280 s of CPU. The block runs take about 45 s of it, and the two transistor conversions the rest.

## Results

Taken from the model bench of the CI run of `make test` on a clean clone of commit 2ff8cef, with the core extracted and the other cells as schematics.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| INL over 41 fields at 512 clocks, counts | 0.553 | 0.618 | 0.544 |
| worst field, mT | -5 | 2.5 | 10 |
| gain, counts/mT | 10.255 | 10.260 | 10.251 |
| offset, counts | 0.83 | 0.73 | 0.95 |
| model code of +25 and -25 mT, 128 clocks | 65, -63 | 65, -63 | 65, -63 |
| transistor code of +25 and -25 mT, 128 clocks | 65, -63 | 65, -63 | 65, -63 |
| agreement, counts | 0 | 0 | 0 |
| CPU time of the bench, s | 316 | 275 | 322 |

Row 4 (at most 1 count) and the agreement (at most 2 counts) are met at every corner. The stretch row of 0.5 count is missed at every corner. The three delays that shift every code's magnitude (OTA lag, comparator lag and reference turn-on) add to 5.8, 11.0 and 4.6 ns at tt, slow_cold and fast_hot, which is 0.09, 0.18 and 0.07 count, and rounding of the integer codes adds up to half a count.

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| `tail_ua` | 39.96 | 40.05 | 39.87 |
| `ref_pos_ua`, `ref_neg_ua` | 0.3228 | 0.3233 | 0.3223 |
| `inj_ua` | 0.1614 | 0.1617 | 0.1612 |
| `cap_pf` | 24.87 | 27.78 | 22.11 |
| `loss_pct` | 0.124 | 0.156 | 0.109 |
| `leak_ns` | 0.077 | 0.111 | 0.069 |
| `swing_pos_v`, `swing_neg_v` | 1.65 | 1.55 | 1.70 |
| `ota_lag_ns` | 0.04 | 4.84 | -1.14 |
| `open_step_mv` | -0.658 | -0.520 | -0.872 |
| `close_step_mv` | -0.001 | -0.001 | -0.0004 |
| `cmp_offset_mv` | 0 | 0 | 0 |
| `cmp_lag_ns` | 4.34 | 5.08 | 3.69 |
| `cmp_delay_ns` | 0.52 | 0.81 | 0.39 |
| `short_fall_ns`, `short_rise_ns` | 5.10, 0.29 | 10.31, 0.45 | 3.12, 0.22 |
| `sel_int_rise_ns`, `sel_int_fall_ns` | 1.25, 6.82 | 2.01, 12.37 | 0.94, 4.68 |
| `ref_on_rise_ns`, `ref_on_fall_ns` | 1.45, 1.33 | 1.06, 1.09 | 2.06, 1.85 |
| `inj_rise_ns`, `inj_fall_ns` | 2.65, 2.81 | 1.88, 1.94 | 3.64, 4.66 |
| `int_rst_fall_ns`, `int_rst_rise_ns` | 0.09, 0.06 | 0.15, 0.09 | 0.07, 0.04 |

The open step is what gives the transistors their offset of about one count on the extracted core. Without it, the first version of the model read +64 and -64 at 128 clocks against the transistors' +65 and -63 (agreement 1 at tt and slow_cold, same commit apart from the model).

## Against the transistor linearity record

The linearity record converts nine fields at 512 clocks on transistors with the core extracted, at slow_cold and fast_hot (`make linearity` on commit 18aa9eb, whose circuit is that of 2ff8cef, `doc/linearity.md`). It reads an INL of 0.433 counts at slow_cold and 0.000 counts at fast_hot, with zero field reading +1. The model bench of the CI run of 2ff8cef gives these codes beside it.

| Field, mT | -50 | -37.5 | -25 | -12.5 | 0 | 12.5 | 25 | 37.5 | 50 |
|---|---|---|---|---|---|---|---|---|---|
| record, slow_cold | -512 | -384 | -256 | -128 | 1 | 129 | 257 | 385 | 514 |
| model, slow_cold | -512 | -384 | -256 | -128 | 1 | 129 | 257 | 385 | 514 |
| record, fast_hot | -511 | -383 | -255 | -127 | 1 | 129 | 257 | 385 | 513 |
| model, fast_hot | -512 | -383 | -255 | -127 | 1 | 129 | 257 | 385 | 513 |

No field differs by more than a count, and 17 of the 18 codes are equal. The offset of +1 count in both is the open step of the extracted core, -0.52 mV at slow_cold and -0.87 mV at fast_hot, which the schematic core does not show.

## Planted fault

`tests/faults/intcap_series_doubled.patch` draws each lag-cancelling resistor twice its length (13.12 um instead of 6.56 um, and 14.16 instead of 7.08 um before the constant-gm cell was cascoded), in `layout/core.tcl` and `xschem/intcap.sch` alike. In the CI run of 2ff8cef it is caught by row 4, with an INL of 1.18 to 1.47 counts over the three corners. The figures below are from its first form. On a patched copy of commit 90eb528 at tt the model bench reads an OTA lag of -82.4 ns and an INL of 1.30 counts, so row 4 fails, while the transistors still convert +25 and -25 mT to 64 and -62 at 128 clocks, inside row 2, and the model agrees with them. At slow_cold and fast_hot only the lag was simulated on the patched copy (-90.5 and -67.9 ns, `model_core`), and the model with that lag in place of the corner's own gives an INL of 1.72 and 1.42 counts. `signoff/kelmag.toml` lists it as a `[[fault]]` of row 4.
