# Sequencer

`kelmag_seq` (`rtl/kelmag_seq.sv`) runs the dual-slope conversion. It holds the integrator in reset, steers the drain current into it for 128 or 512 clocks, picks the reference sign from the comparator and counts the de-integration clocks until the comparator flips. The count, with the sign of the field, is the code. A de-integration that reaches 1024 clocks ends the conversion with a saturated code. The same RTL runs in the transistor benches through `d_cosim`, around the real-number model and in the OpenROAD flow.

## Ports

| Port | Width | Direction | Meaning |
|---|---|---|---|
| `clk` | 1 | in | 16 MHz clock (62.5 ns) |
| `rst_n` | 1 | in | asynchronous reset, active low |
| `start` | 1 | in | starts a conversion on a rising edge while idle, ignored while busy |
| `len512` | 1 | in | integration length, 0 for 128 clocks and 1 for 512, latched at the start |
| `test` | 1 | in | turns the injector on for the conversion, latched at the start |
| `cmp` | 1 | in | comparator decision, latched by the comparator on the falling edge |
| `int_rst` | 1 | out | integrator reset, high in reset and idle |
| `sel_int` | 1 | out | steers the drains to the integrator |
| `short_d` | 1 | out | shorts the drains together, low only while integrating |
| `ref_on` | 1 | out | reference current into the integrator |
| `ref_neg` | 1 | out | reference sign, high for a positive field |
| `inj_on` | 1 | out | injector, equal to the latched `test` during the conversion |
| `code` | 11 | out | signed result, held until the next conversion ends |
| `valid` | 1 | out | `code` is the result of the last conversion, cleared at the next start |
| `overrange` | 1 | out | the last conversion timed out |
| `busy` | 1 | out | a conversion is running |

Every output is a flip-flop. Reset sets `int_rst` and `short_d` high and every other output, `code` included, to zero.

## Conversion sequence

Clocks are counted from the rising edge that samples `start` high (clock 0), with N the integration length. A start seen at any later edge before `valid` has no effect, and neither do `len512` and `test`.

| Clock | Event |
|---|---|
| 0 | `busy` rises, `valid` and `overrange` fall, `inj_on` follows `test` |
| 16 | `int_rst` and `short_d` fall and `sel_int` rises, so integration starts |
| 16 + N | `sel_int` falls and `short_d` rises, so the window is exactly N clocks |
| 17 + N | `ref_neg` takes the inverse of `cmp` and `ref_on` rises |
| 18 + N + k | `cmp` has flipped after k clocks, `code` is ±k, `valid` rises and `busy` falls |
| 17 + N + 1024 | timeout, `code` is +1023 or -1024 and `overrange` rises with `valid` |

At the end, `int_rst` rises and `ref_on` and `inj_on` fall on the same edge as `valid`. The comparator is latched half a clock before each rising edge, so k is the de-integration time rounded to whole clocks. The code is positive when `ref_neg` was high. A new start may be given on the edge right after `valid`.

The ideal code is N × ΔI / 0.324 uA, which is 2.56 counts/mT at 128 clocks and 10.24 counts/mT at 512 clocks. The timeout is reached above about 100 mT at 512 clocks, and test mode adds the current of +25 mT (64 counts at 128 clocks).

## Logic bench

`make logic` runs the self-checking testbench and the reset test in Icarus. `signoff sim signoff/kelmag.toml logic --corner tt` runs the same script (`benches/logic.sh`) as the `logic` bench. It prints `failures` and `reset_unknowns`, which the specification's rows hold at zero, and exits non-zero when a testbench does not compile, does not finish or prints no figure.

`benches/logic/kelmag_seq_tb.sv` connects `kelmag_seq` to `kelmag_model` at its typical parameters, sets `model.field_mt` and converts the cases below. On every conversion it checks each control edge against the table above, that each control switches exactly twice, that `busy`, `inj_on` and the old `code` hold until `valid`, that the code's sign matches `ref_neg`, and that `valid` comes exactly 18 + N + |code| clocks after the start. A timed-out conversion must read +1023 or -1024 with `overrange` set at clock 17 + N + 1024.

| Group | Fields and settings |
|---|---|
| 128 clocks | 0, ±25, ±50, +3.3 and -7.9 mT |
| 512 clocks | ±25, ±50, ±80, +95 and +0.1 mT |
| Test mode | 0 mT at both lengths, -25 and +10 mT at 128 clocks |
| Overrange | ±105 mT at 512 clocks, +90 mT at 512 clocks in test mode |
| Start while busy | start pulses in reset, integration and de-integration, each with the other length and test setting |
| Back to back | five conversions, each started on the edge after the last `valid`, with the length changed between them and one timeout |
| Reset in mid-conversion | reset between clock edges in integration, in de-integration and before integration, each followed by a conversion |

A code that is not a timeout must lie within 1 count plus 2% of the ideal code. Rounding and the 12 ns delay budget of comparator, switches and OTA move a code by at most 0.7 count. The integrator loss (at most 0.5%) and the tail-to-reference ratio (within 1.5%) scale it. At the typical parameters the model reads +257 and -255 at ±25 mT and 512 clocks, against an ideal ±256, because its comparator and switch delays and its offset of about one count move every code the same way (`make logic` on commit 4d8b169).

Each reset must take every output to its reset value at once, without a clock edge, and the conversion that follows must be correct. The reset values are checked on every output, `ref_neg` included, which is low after a reset and otherwise keeps the sign of the last conversion in idle.

## Reset test

`benches/logic/kelmag_seq_reset_tb.sv` drives `kelmag_seq` alone. It starts with every input unknown and the clock stopped, asserts `rst_n`, and checks each output bit for x and z with `===`. It then runs the clock in reset, releases reset with the inputs driven, and resets one conversion in integration and another in de-integration with the inputs set back to x. `reset_unknowns` is the number of unknown output bits summed over its eight checks.

## Planted fault

`tests/faults/seq_timeout_one_early.patch` makes the timeout compare the count with 1022 instead of 1023. The conversion then times out one clock early, and a count of exactly 1023 would read as an overrange. The logic bench reports 4 failures with it, one for each timeout case, because `valid` comes at clock 1552 instead of 1553.

## OpenROAD flow

`make flow` runs `flow/run.sh`, which places and routes `kelmag_seq` with the stock OpenROAD flow for sky130hd (`flow/config.mk`, `flow/constraint.sdc`) under `build/flow`, on two cores and without the GDS. The script then times the routed design with its extracted parasitics once for each corner, with only that corner's Liberty loaded, because the flow's own report gives the worst slack over both corners together. It fails when a stage fails or a figure is missing. The `flow` bench runs the same script.

| Setting | Value |
|---|---|
| Clock | 62.5 ns, 0.25 ns uncertainty |
| Slow corner | `sky130_fd_sc_hd__ss_100C_1v60` |
| Fast corner | `sky130_fd_sc_hd__ff_n40C_1v95` |
| Derate | 0.95 early and 1.05 late on every delay |
| Repair margins | 0.1 ns for setup and hold |
| Inputs | 12.5 ns late and 0.5 ns early after the rising edge, `cmp` 12 ns late and 0.5 ns early after the falling edge |
| Outputs | 12.5 ns before the next rising edge, 20 fF load |
| Core utilisation | 20% |

The results below come from `signoff sim signoff/kelmag.toml flow --corner tt` and `... logic --corner tt` on commit 10931c7.

| Figure | Slow | Fast | Typical |
|---|---|---|---|
| Route violations | 0 | | |
| Setup slack, ns | 15.244 | 17.858 | |
| Hold slack, ns | 0.367 | 0.100 | |
| Power at 16 MHz, uW | 64.6 | 92.8 | 79.9 |
| Logic bench failures | | | 0 |
| Reset test unknowns | | | 0 |

The worst setup path is the `cmp` input, which has only half a clock after its 12 ns budget. The power is OpenSTA's estimate with its default input activity. The clock tree and the flip-flops take about three quarters of it. At 1.8 V the typical figure is 44 uA. The design has 37 flip-flops and the die is about 104 um on a side. The run took 123 s of wall time, most of it in pin access and detailed routing.

The flow's `make lvs` is not used, because it fails as installed.
