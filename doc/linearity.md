# Linearity

The specification judges integral nonlinearity on the real-number model, over 41 fields at 512 clocks. This record checks the transistors against it at the two extreme corners. Nine fields from -50 to +50 mT, in steps of 12.5 mT, are each converted at 512 clocks on the schematic netlists at slow_cold and fast_hot, from power-up, through the same channel harness as the conversion benches. The ideal gain is 10.24 counts/mT.

The INL of a corner is the largest absolute difference, in counts, between a code and the least-squares line through that corner's nine (field, code) pairs. The line takes out gain and offset, so only the bend of the transfer curve is left. Rounding alone can leave up to half a count.

## Running it

`make linearity` netlists the schematics, builds the logic and runs the 18 conversions with `signoff sim` on `linearity/linearity.toml`, two at a time. Each 512-clock conversion takes a few minutes of CPU, so the whole record takes about half an hour. It then prints each code and each corner's INL, keeps the (field, code) pairs under `build/signoff/linearity/pairs/`, and rewrites the results below with the commit and date of the run. A conversion that gives no code is printed as a failure, and the target then fails after the record is written.

You can convert fewer fields or corners, for example `make linearity LINEARITY_CORNERS=slow_cold LINEARITY_FIELDS=0.025`. Fields are given in tesla. At least three fields are needed for an INL.

`scripts/inl.py PAIRS` computes the INL of any file of (field, code) lines. `make check-scripts` runs its tests on the inputs in `tests/cases/`.

## Results

No run is recorded yet.
