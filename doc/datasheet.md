<!-- Written by scripts/datasheet.py (make datasheet) from the sign-off run of CI on a clean clone of commit ebff46f, 2026-12-25 13:05 UTC. Do not edit. -->
# Kelmag datasheet

Kelmag converts a magnetic field to a signed 11-bit code on SKY130. A split-drain MAGFET sits with both drains at the virtual ground of a fully differential folded-cascode integrator, so the drain difference current that the field causes is integrated directly. A dual-slope conversion then measures the integrated charge against a switched reference current of ±0.324 uA. The gain is 2.56 counts/mT at 128 clocks and 10.24 counts/mT at 512 clocks, over ±50 mT. A test mode adds the current of +25 mT from an on-chip injector, so that a tester can check the gain without a magnet.

## Block diagram

```
             vdd
              |
     current returns A, B  <-- drain CM amplifier (trim)
              |  da, db
   MAGFET halves (gate vg, source ms, 40 uA tail)
              |
   steering switches (si, ss) ----- reference ±0.324 uA, injector +0.162 uA (refgen)
              |  ip, in
   folded-cascode OTA, 2 x 24 pF with lag resistors, CMFB
              |  outp, outn
   comparator, clocked on the falling edge
              |  cmp
   sequencer (kelmag_seq) --> code, valid, overrange, busy
```

The integrator's core (halves, returns, OTA with its constant-gm bias, CMFB and capacitors) is drawn in Magic and simulated from its extraction. The bias cell, steering switches, drain CM amplifier, reference generator and comparator are schematics with estimated wire loads.

## Pins

The analog front end (`kelmag_afe`) has these pins.

| Pin | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | supply | ground |
| `iref` | in | 10 uA bench reference current, into the bias cell |
| `ms` | inout | source of the MAGFET halves |
| `tail` | inout | 40 uA tail sink of the halves, joined to `ms` through the sensor |
| `da` | inout | drain of half A |
| `db` | inout | drain of half B |
| `outp` | out | positive integrator output |
| `outn` | out | negative integrator output |
| `clk` | in | 16 MHz clock, gated to the comparator in the sign and de-integrate phases |
| `int_rst` | in | integrator reset, from the sequencer |
| `sel_int` | in | drain steering to the integrator, from the sequencer |
| `short_d` | in | drain short, from the sequencer |
| `ref_on` | in | reference on, from the sequencer |
| `ref_neg` | in | reference sign, from the sequencer |
| `inj_on` | in | test injector on, from the sequencer |
| `cmp` | out | comparator decision, to the sequencer |

The sequencer (`kelmag_seq`) has these ports. Its analog controls drive the front end's pins of the same names.

| Port | Width | Direction | Function |
|---|---|---|---|
| `clk` | 1 | in | 16 MHz clock |
| `rst_n` | 1 | in | asynchronous reset, active low, which returns the sequencer to idle with `valid` low |
| `start` | 1 | in | starts one conversion on a rising clock edge, ignored while busy |
| `len512` | 1 | in | integration length, 0 for 128 clocks and 1 for 512 clocks, sampled at the start |
| `test` | 1 | in | adds the injector current of +25 mT for the conversion, sampled at the start |
| `cmp` | 1 | in | comparator decision, latched on the falling clock edge |
| `int_rst` | 1 | out | holds the integrator in reset |
| `sel_int` | 1 | out | steers the drains to the integrator |
| `short_d` | 1 | out | shorts the drains outside the integration window |
| `ref_on` | 1 | out | switches the reference current onto the integrator |
| `ref_neg` | 1 | out | selects the sign of the reference |
| `inj_on` | 1 | out | switches the test injector on |
| `code` | 11, signed | out | signed result, held until the next conversion ends |
| `valid` | 1 | out | a result is ready |
| `overrange` | 1 | out | the de-integration reached 1024 clocks and the code saturated |
| `busy` | 1 | out | a conversion is running |

## Operating conditions

| Condition | Value |
|---|---|
| Supply `vdd` | 1.62 to 1.98 V |
| Temperature | -10 to 85 °C |
| Clock `clk` | 16 MHz |
| Reference current `iref` | 10 uA |
| Field range | ±50 mT |

The benches run at these sign-off corners. A row is judged at every corner unless the specification names fewer, and the corner of its worst figure is given.

| Corner | Process | Supply, V | Temperature, °C | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| slow_cold | ss | 1.62 | -10 | high |
| fast_hot | ff | 1.98 | 85 | low |

## Conversion

You start a conversion by holding `start` high on a rising clock edge while `busy` is low. A start while busy is ignored. The sequencer then runs these phases.

| Phase | Clocks | What happens |
|---|---|---|
| Reset | 16 | The integrator is held in reset and the drains are shorted. |
| Integrate | 128 or 512 | The drain difference current is integrated, for the length that `len512` had at the start. |
| Sign | 1 | The comparator reads the sign of the integrated charge on the falling edge. |
| De-integrate | up to 1024 | The reference of the opposite sign is integrated until the comparator flips. |

The number of de-integration clocks, with the sign of the field, is the code, round(N × ΔI / 0.324 uA), where N is the integration length and ΔI the drain difference current. When the code is ready, `valid` is asserted and the code is held until the next conversion ends. A de-integration that reaches 1024 clocks saturates the code at +1023 or -1024 and asserts `overrange`.

With `test` high at the start, the injector adds the current of +25 mT for that conversion, so a part with no field reads about +64 at 128 clocks. The difference between a conversion with the injector and one without it is row 3.

## Performance

The figures come from the sign-off run of CI on a clean clone of commit ebff46f, finished 2026-12-25 13:05 UTC. `signoff/kelmag.toml` ended in SIGNOFF PASS and `signoff/core.toml` in SIGNOFF PASS. Only SIGNOFF PASS is a sign-off. The worst figure is the one closest to its limit over the corners, and the source tells what the bench simulated: the extracted layout of the core beside the schematic cells, the schematics alone, or the real-number model. Rows that are not built yet read "not built" and are listed in `signoff/pending`.

These are the specification's rows.

| Row | Limit | Worst | Corner | Bench | Source | Status |
|---|---|---|---|---|---|---|
| 128-clock conversion of +25 mT on transistors | 62 to 66 counts | 65 | tt | `convert_pos` | extracted layout | met |
| 128-clock conversion of +25 mT on transistors | 60 to 68 counts | 65 | tt | `convert_pos` | extracted layout | met |
| 128-clock conversion of -25 mT on transistors | -68 to -60 counts | -63 | tt | `convert_neg` | extracted layout | met |
| Code with the injector on less code with it off, 128 clocks, no field, on transistors | 61 to 67 counts | 63 | tt | `testmode` | extracted layout | met |
| INL over 41 fields from -50 to +50 mT at 512 clocks, real-number model | at most 1 counts | 0.55105 | fast_hot | `model` | model | met |
| Stretch goal for row 4 | at most 0.5 counts | 0.55105 | fast_hot | `model` | model | missed (stretch) |
| .noise of the core, 100 Hz to 15.6 kHz (512-clock conversion), an estimate from `.noise` of the extracted core, because ngspice has no periodic noise analysis | at most 0.3 mT rms | 0.093189 | slow_cold | `noise` | extracted layout | met |
| Stretch goal for row 5, an estimate from `.noise` of the extracted core, because ngspice has no periodic noise analysis | at most 0.15 mT rms | 0.093189 | slow_cold | `noise` | extracted layout | met (stretch) |
| Zero-field code of a 128-clock conversion, as field, over 30 mismatch samples | at most 8 mT | 4.1022 | slow_cold, sigma of 30 samples | `offset` | extracted layout | met |
| Mean supply current over a conversion, from the transient | at most 250 uA | 199.21 | tt | `convert_pos` | extracted layout | met |
| Largest difference between model and transistor codes at +25 and -25 mT, 128 clocks | at most 2 counts | 1 | slow_cold | `model` | model | met |
| Differential integrator loop | at least 55 deg | 57.25 | fast_hot | `loops` | extracted layout | met |
| Drain common-mode loop through the current returns | at least 55 deg | 61.519 | fast_hot | `loops` | extracted layout | met |
| Output common-mode feedback of the OTA | at least 55 deg | 70.504 | fast_hot | `loops` | extracted layout | met |
| From the supply reaching 90% until the drain and output common modes stay within 10 mV of their final values | at most 10 us | 5.3574 | fast_hot | `convert_pos` | extracted layout | met |
| Self-checking bench of the sequencer around the real-number model | at most 0 checks | 0 | none (Icarus) | `logic` | logic bench | met |
| Outputs unknown after reset in Icarus | at most 0 outputs | 0 | none (Icarus) | `logic` | logic bench | met |
| Detailed-route violations of the sequencer in the kit's stock OpenROAD flow | at most 0 violations | 0 | slow and fast (the flow's own) | `flow` | stock flow | met |
| Worst setup slack at the slow corner with a 5% derate | at least 0 ns | 15.244 | slow and fast (the flow's own) | `flow` | stock flow | met |
| Worst hold slack at the slow corner with a 5% derate | at least 0 ns | 0.367 | slow and fast (the flow's own) | `flow` | stock flow | met |
| Worst setup slack at the fast corner with a 5% derate | at least 0 ns | 17.858 | slow and fast (the flow's own) | `flow` | stock flow | met |
| Worst hold slack at the fast corner with a 5% derate | at least 0 ns | 0.1 | slow and fast (the flow's own) | `flow` | stock flow | met |

Row 7 reads the analog channel's current on transistors (199.2 uA at tt, `convert_pos` bench). The sequencer takes 79.9 uW at 16 MHz at the typical corner in the flow's power report (`flow` bench), about 44.4 uA at 1.8 V, so the whole channel draws about 244 uA of the 250 uA that row 7 allows.

The INL of a set of codes is the largest absolute difference, in counts, between a code and the least-squares line through all the (field, code) pairs of that corner. The codes are the integers that the converter gives, so rounding is included, and the line takes out gain and offset.

These rows are the project's own, on the block benches of the same run.

| Row | Limit | Worst | Corner | Bench | Source | Status |
|---|---|---|---|---|---|---|
| Tail current over the differential reference current, 123.5 within 1.5% | 121.65 to 125.35 | 123.84 | fast_hot | `bias` | schematic | met |
| Reference over injector current, 2 within 1% | 1.98 to 2.02 | 1.9999 | slow_cold | `refgen` | schematic | met |
| 25 mT from the Lorentz source read back through row 5's referral to the field, an estimate from `.noise` of the extracted core, because ngspice has no periodic noise analysis | 24.5 to 25.5 mT | 24.919 | fast_hot | `noise` | extracted layout | met |
| Comparator input-referred noise | at most 200 uV rms | 188.2 | fast_hot | `comparator` | schematic | met |
| 45.06 degrees of a known two-pole loop behind a high-impedance driver, read through the loops bench's double injection | 44.5 to 45.6 deg | 45.057 | tt | `loops` | extracted layout | met |
| Drain common-mode loop in reset, drains shorted and off the integrator | at least 55 deg | 61.519 | fast_hot | `loops` | extracted layout | met |
| Drain common-mode loop in de-integration, drains shorted and off the integrator | at least 55 deg | 61.519 | fast_hot | `loops` | extracted layout | met |
| Static error of the drain common-mode loop in the integrate phase | -15 to 15 mV | -6.3938 | slow_cold | `loops` | extracted layout | met |
| Lowest OTA output that keeps half the peak gain | at most 0.32 V | 0.25003 | fast_hot | `loops` | extracted layout | met |
| Highest OTA output that keeps half the peak gain | at least 1.28 V | 1.2945 | slow_cold | `loops` | extracted layout | met |
| Lowest output that keeps half the peak gain, below the output CM less 0.48 V | at least 0 mV | 56.77 | fast_hot | `loops` | extracted layout | met |
| Highest output that keeps half the peak gain, above the output CM plus 0.48 V | at least 0 mV | 33.371 | slow_cold | `loops` | extracted layout | met |
| Lag of the de-integration ramp behind the reference step, the OTA's share of the 12 ns delay budget | -6 to 6 ns | 5.4452 | slow_cold | `lag` | extracted layout | met |
| Shift of the integrator input common mode over a 1024-clock de-integration | -50 to 50 mV | -0.9431 | slow_cold | `deint_cm` | extracted layout | met |
| Worst differential DC gain with the outputs up to 0.35 V either side of their CM (0.45 to 1.15 V at a CM of 0.8 V) | at least 66 dB | 68.773 | slow_cold | `loops` | extracted layout | met |
| Differential DC gain with the outputs 0.48 V either side of their CM (0.32 and 1.28 V at a CM of 0.8 V) | at least 60 dB | 65.55 | slow_cold | `loops` | extracted layout | met |
| Output CM error with the outputs 0.48 V either side of their CM | at most 50 mV | 7.4953 | slow_cold | `loops` | extracted layout | met |
| Share of a 50 mT drain current lost between the drains and the capacitors over 512 clocks | at most 0.5 % | 0.19182 | slow_cold | `loss` | extracted layout | met |
| Smallest margin above saturation over the stacked devices of bias and core | at least 50 mV | 61.631 | tt | `bias` | schematic | met |
| Smallest margin above saturation over the stacked devices of bias and core, in every mismatch sample | at least 50 mV | 56.046 | fast_hot sample 11 | `bias` | schematic | met |
| Drain-source voltage of the MAGFET halves in reset, whose drain conductance sets most of the loss | at least 0.46 V | 0.49182 | fast_hot | `bias` | schematic | met |
| Common mode of the halves' drains in reset | 0.75 to 0.85 V | 0.77974 | slow_cold | `bias` | schematic | met |
| From the supply reaching 90% until the constant-gm cell's nfet gate stays within 1 mV of its final value | at most 10 us | 2.407 | slow_cold | `cgm_start` | extracted layout, with a schematic cgm and ota beside it | met |
| Magnitude of the constant-gm loop's return ratio at DC | at most 0.7 | 0.32343 | slow_cold | `cgm_start` | extracted layout, with a schematic cgm and ota beside it | met |
| Largest magnitude of the constant-gm loop's return ratio over frequency, which must stay under 1 | at most 0.9 | 0.71398 | fast_hot | `cgm_start` | extracted layout, with a schematic cgm and ota beside it | met |
| Loop of the vg buffer into the halves' gates | at least 55 deg | 74.601 | fast_hot | `buffers` | schematic | met |
| Loop of the vcm buffer into the drain CM amplifier and the CMFB | at least 55 deg | 88.009 | fast_hot | `buffers` | schematic | met |
| Tail sink current of the halves, 40 uA within 1% | 39.6 to 40.4 uA | 39.871 | fast_hot | `bias` | schematic | met |
| 40 uA tail over the reference that refgen makes from its bias current, 123.5 within 1.5% | 121.65 to 125.35 | 124.02 | slow_cold | `refgen` | schematic | met |

This row is judged on the drawn core alone (`signoff/core.toml`).

| Row | Limit | Worst | Corner | Bench | Source | Status |
|---|---|---|---|---|---|---|
| Phase margin of the integrator's differential loop on the extracted core, worst of its phases | at least 55 degrees | 57.25 | fast_hot | `core_loop` | extracted layout | met |
| 45.06 degrees of a known two-pole loop behind a high-impedance driver, read through the bench's double injection | 44.5 to 45.6 deg | 45.057 | tt | `core_loop` | extracted layout | met |

## Noise

![Noise density](noise_density.png)

*Input-referred field noise density of the extracted core in the integrate phase, from the `noise` bench of the sign-off run of CI on a clean clone of commit ebff46f (2026-12-25 13:05 UTC).*

## Layout

![Drawn core](core_layout.png)

*The drawn core, as `make layout-png` drew it at commit 493f4da.*

The core covers 0.084 mm². In the sign-off run of CI on a clean clone of commit ebff46f, DRC passed (no violation) and LVS passed (112 devices and 19 ports match).

## Transfer curve and linearity

![Transfer curve and INL](transfer.png)

*Code against field at 512 clocks and its INL against each corner's best-fit line, from the real-number model in the sign-off run of CI on a clean clone of commit ebff46f (2026-12-25 13:05 UTC), with the transistor codes of the linearity record beside it (run on commit 18aa9eb, 2026-12-25).*

## Conversion waveform

![Integrator outputs over a conversion](conversion.png)

*Integrator outputs over a 128-clock conversion of +25 mT at tt on transistors with the core extracted, from the `convert_pos` bench of the sign-off run of CI on a clean clone of commit ebff46f (2026-12-25 13:05 UTC).*
