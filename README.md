# Kelmag

Kelmag is a magnetic-field-to-digital channel for SKY130. A split-drain MAGFET is read in current mode: its two drains sit at the virtual ground of a fully differential folded-cascode integrator, so the drain difference current is integrated directly. A dual-slope sequence then measures the integrated charge against a switched reference current and gives a signed 11-bit code, 2.56 counts/mT at 128 clocks and 10.24 counts/mT at 512 clocks, across ±50 mT. A test mode adds the differential current of +25 mT from an on-chip injector, so a production tester can check the gain without a magnet.

```
        vdd ──┬─────────────────────┬─────────────────────────────┐
        return A (20 uA)        return B     <── drain CM loop (trims the returns)
              │ da                  │ db
 inj n-unit <─┤   ┌──── ss ────┐    ├─< inj p-unit   (test mode)
              ├── si ──> ip     in <── si ──┤
              │   MAGFET halves (gate vg)   │     ip ──R──||24p── outn ─┐
              └───────── ms ────────────────┘     in ──R──||24p── outp ─┴─ comparator ── cmp ──> logic
                    tail sink 40 uA               OTA, lvt pair, output CMFB   (latched on clk fall)
 reference: 2 p-units into ip or in, 2 n-units out of the other (sign select), dumped to vcm when off
```

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet), in the CI run of `make test`, which is `signoff run signoff/kelmag.toml`, on commit df67216 (2026-12-23, 15 minutes on 8 cores; the run on commit 5b9a4c7 gave the same figures). The run ended in SIGNOFF OPEN, which is not a sign-off. The bench that made each figure is named in the last column.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| 1: code of +25 mT, 128 clocks | 62 to 66 at tt | 63 | | | `convert_pos` |
| 2: code of +25 mT, 128 clocks | 60 to 68 | 63 | 63 | 62 | `convert_pos` |
| 2: code of -25 mT, 128 clocks | -68 to -60 | -63 | -63 | -62 | `convert_neg` |
| 3: test-mode difference, counts | 61 to 67 | 63 | 63 | 61 | `testmode` |
| 4: INL at 512 clocks, counts | at most 1 | not built | | | model |
| 5: input noise, mT rms | at most 0.3 | 0.058 | 0.060 | 0.055 | `noise` |
| 6: offset sigma, 30 samples, mT | at most 8 | 5.38 | 5.77 | 5.13 | `offset` |
| 7: supply current, uA | at most 250 at tt | 151.1 | | | `convert_pos` |
| start-up settling, us | at most 10 | 3.15 | 3.28 | 4.80 | `convert_pos` |
| differential loop margin, degrees | at least 55 | 82.5 | 82.0 | 83.5 | `loops` |
| drain CM loop margin, degrees | at least 55 | 77.6 | 80.2 | 76.0 | `loops` |
| output CM loop margin, degrees | at least 55 | 94.9 | 97.3 | 92.5 | `loops` |
| model agreement, logic bench, flow | see `signoff/pending` | not built | | | |

The project adds its own rows on the block benches, from the same run.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| tail over reference current | 121.65 to 125.35 | 123.93 | 123.94 | 123.88 | `bias` |
| reference over injector current | 1.98 to 2.02 | 2.000 | 2.000 | 2.000 | `refgen` |
| comparator noise, uV rms | at most 200 | 145 | 117 | 191 | `comparator` |
| drain CM static error, mV | -15 to 15 | 1.4 | 1.1 | 0.5 | `loops` |
| OTA output range, V | 0.32 to 1.28 inside it | 0.19 to 1.34 | 0.22 to 1.34 | 0.19 to 1.31 | `loops` |
| OTA lag in de-integration, ns | -6 to 6 | 0.6 | -29.7 | 34.8 (open) | `loops` |
| input CM move over 1024 clocks, mV | -50 to 50 | | -4.3 | | `deint_cm` |

## Blocks

| Cell | Source | Contents |
|---|---|---|
| `bias` | `xschem/bias.sch` | cascode mirror from the 10 uA bench reference, 40 uA cascoded tail sink, return bias, `vg`, replica-based `vcm`, currents for refgen and the comparator |
| `core` | `xschem/core.sch` and its sub-blocks | MAGFET halves, cascoded pfet returns with trim, drain CM amplifier, steering switches, folded-cascode OTA with CMFB, 24 pF integrating capacitors with lag-cancelling resistors, reset switches |
| `refgen` | `xschem/refgen.sch` | 0.081 uA cascoded units, the ±0.324 uA reference and the +0.162 uA injector |
| `comparator` | `xschem/comparator.sch` | preamplifier and latch, latched on the falling clock edge |
| `kelmag_afe` | `spice/kelmag_afe.spice` | the analog top, with kit buffers on every logic control and on the comparator output, and a kit `nor3b` that clocks the comparator only in the sign and de-integrate phases |
| `kelmag_seq` | `rtl/kelmag_seq.sv` | dual-slope sequencer and 11-bit signed counter with the 1024-clock timeout |
| `kelmag_logic` | `spice/kelmag_logic.spice` | `kelmag_seq` in ngspice through `d_cosim` and Icarus, with its bridges |

## Using it

You need the tools of this machine: ngspice 45 with XSPICE `d_cosim` and its Icarus bridge (`ivlng`), Icarus Verilog, xschem, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, builds the logic and converts +25 mT at tt, printing the code |
| `make test` | what CI runs: builds everything from source, runs `signoff run signoff/kelmag.toml` whole and prints `signoff/pending` |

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

Every bench is a plain ngspice deck under `benches/` that prints its figures as `name = value`. The conversion benches share `benches/channel.spice`, which ramps the supply over 2 us, releases `rst_n` at 0.5 us, starts the clock at 6 us and pulses `start` at 8 us. Every logic input and the clock reach the chip through 200 Ohm and a kit buffer.

| Bench | What it runs | Figures |
|---|---|---|
| `convert_pos`, `convert_neg` | a 128-clock conversion of +25 mT or -25 mT from power-up | `code`, `idd_ua`, `settle_us` |
| `testmode` | two zero-field conversions, injector on then off | `difference` |
| `offset` | a zero-field conversion, 30 mismatch samples at each corner | `field_mt` |
| `noise` | `.noise` of the core in the integrate phase, 100 Hz to 15.6 kHz | `field_mt_rms` |
| `loops` | loop gain of the differential, drain CM and output CM loops in reset, integrate and de-integrate, the OTA's linear output range, the drain CM static error and the de-integration lag | `pm_diff_deg`, `pm_drain_cm_deg`, `pm_output_cm_deg`, `swing_low_v`, `swing_high_v`, `drain_cm_error_mv`, `ota_lag_ns` |
| `bias` | operating point of bias and core in reset | each stacked device's margin above saturation, the bias voltages, `tail_ref_ratio` |
| `refgen` | reference and injector currents into fixed voltages, and their switching | `ratio_ref_inj`, `ratio_tail_ref` |
| `comparator` | gain, lag, noise, trip point, delay and kickback | `noise_uv`, `delay_ns`, `lag_ns` |
| `deint_cm` | a 1024-clock de-integration from reset | `icm_shift_mv`, the move of the integrator input common mode |

One 128-clock conversion on the transistor netlists, from the supply ramp to the code, takes about 58 s of CPU on this machine (`signoff sim signoff/kelmag.toml convert_pos --corner tt`, 2026-12-23). The clock edges through the kit cells and the comparator's regeneration set the time step, which is why the bench clock starts only after the supply ramp and the comparator is clocked only when it is read.

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure and what was tried, and every part of the specification that is not built yet: the real-number model and its bench, the logic's self-checking bench and reset test, the sequencer's OpenROAD flow, the drawn and extracted core, three of the four planted faults and the datasheet. `tests/faults/` holds the planted circuit fault that `signoff run` applies to a copy of the project. The design review of the plan is kept in `doc/design_review.rst`, and the design failures met so far, with their causes and fixes, in `doc/failures.md`.
