# Crossings

CI runs every bench at the three corners of the specification: tt, slow_cold (ss, 1.62 V, -10 C, high resistors and capacitors) and fast_hot (ff, 1.98 V, 85 C, low resistors and capacitors). Those corners put every slow or fast parameter on the same side. The crossings mix them where the specification's ranges allow it, and each block bench is run once at each crossing outside CI, because a block can fail where its transistors and its passives pull apart or where a fast process meets a low supply.

| Crossing | Process | Supply, V | Temperature, C | Resistors and capacitors |
|---|---|---|---|---|
| `slow_cold_typical_rc` | ss | 1.62 | -10 | typical |
| `fast_hot_low_supply` | ff | 1.62 | 85 | low |
| `slow_low_rc` | ss | 1.62 | -10 | low |
| `fast_high_rc` | ff | 1.98 | 85 | high |

The crossings have their own configuration, `crossings/crossings.toml`, which CI never runs. It lists the cells, the block benches and the project's rows on those benches. It does not include the locked limits, whose corners are the three above, so every row that a crossing must meet is written in it again.

## Running it

`make crossings` netlists the schematics and runs every bench of the configuration at every crossing, two simulations at a time, with `signoff sim`. It prints each figure and each row that is not met, and rewrites the results below with the commit and date of the run. The target fails when a row is not met, after the record is written. You can run fewer crossings while you work, for example `make crossings CROSSINGS=fast_hot_low_supply`. A run at all four crossings takes a few minutes, most of it in the `loops` bench.

To add a bench, add its `[[bench]]` entry to `crossings/crossings.toml`, and its rows if it has any. A bench without a row is still run, and its figures are recorded.

## Results

No run is recorded yet.
