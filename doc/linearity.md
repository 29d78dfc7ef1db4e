# Linearity

The specification judges integral nonlinearity on the real-number model, over 41 fields at 512 clocks. This record checks the transistors against it at the two extreme corners. Nine fields from -50 to +50 mT, in steps of 12.5 mT, are each converted at 512 clocks on the transistor netlists, with the core extracted, at slow_cold and fast_hot, from power-up, through the same channel harness as the conversion benches. The ideal gain is 10.24 counts/mT.

The INL of a corner is the largest absolute difference, in counts, between a code and the least-squares line through that corner's nine (field, code) pairs. The line takes out gain and offset, so only the bend of the transfer curve is left. Rounding alone can leave up to half a count.

## Running it

`make linearity` netlists the schematics, builds the logic and runs the 18 conversions with `signoff sim` on `linearity/linearity.toml`, two at a time. Each 512-clock conversion takes a few minutes of CPU, so the whole record takes about half an hour. It then prints each code and each corner's INL, keeps the (field, code) pairs under `build/signoff/linearity/pairs/`, and rewrites the results below with the commit and date of the run. A conversion that gives no code is printed as a failure, and the target then fails after the record is written.

You can convert fewer fields or corners, for example `make linearity LINEARITY_CORNERS=slow_cold LINEARITY_FIELDS=0.025`. Fields are given in tesla. At least three fields are needed for an INL.

`scripts/inl.py PAIRS` computes the INL of any file of (field, code) lines. `make check-scripts` runs its tests on the inputs in `tests/cases/`.

## Results

Run on commit 18aa9eb, 2026-12-25 03:10 UTC, on the transistor netlists, the core extracted. 18 of 18 conversions gave a code.

| Field, mT | Ideal code | slow_cold code | slow_cold residue | fast_hot code | fast_hot residue |
|---|---|---|---|---|---|
| -50 | -512 | -512 | +0.267 | -511 | +0.000 |
| -37.5 | -384 | -384 | +0.033 | -383 | +0.000 |
| -25 | -256 | -256 | -0.200 | -255 | +0.000 |
| -12.5 | -128 | -128 | -0.433 | -127 | +0.000 |
| 0 | 0 | 1 | +0.333 | 1 | +0.000 |
| 12.5 | 128 | 129 | +0.100 | 129 | +0.000 |
| 25 | 256 | 257 | -0.133 | 257 | +0.000 |
| 37.5 | 384 | 385 | -0.367 | 385 | +0.000 |
| 50 | 512 | 514 | +0.400 | 513 | +0.000 |

| Corner | INL, counts | Worst at, mT | Gain, counts/mT | Offset, counts |
|---|---|---|---|---|
| slow_cold | 0.433 | -12.5 | 10.2587 | 0.667 |
| fast_hot | 0.000 | -50 | 10.2400 | 1.000 |
