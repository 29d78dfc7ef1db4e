# Lane drops in the drawn core

Magic's capacitance-only extraction, which every sign-off bench uses, leaves out the IR drop of the shared source and supply lanes. The halves and the returns are common-centroid quads fed from one side, so those drops can unbalance the two drains. The `core_ir` bench measures this on the core extracted with resistance (`signoff/core_rc.toml`, outside CI). It holds both integrator inputs at the drain CM target in the integrate phase, with no field and no mismatch, and reads the difference of the currents that the two drains deliver. It also reads the mean source voltage of each side's halves and returns.

| Corner | Lanes | Drain imbalance, nA | As field, mT | Halves' sources, a less b, uV | Returns' sources, a less b, uV |
|---|---|---|---|---|---|
| tt | 0.42 um | -7.68 | -2.37 | -91.9 | +55.6 |
| slow_cold | 0.42 um | -9.53 | -2.94 | -92.0 | +55.4 |
| fast_hot | 0.42 um | -5.27 | -1.63 | -91.8 | +55.7 |
| tt | 1.4 um | -0.087 | -0.027 | -27.7 | +16.8 |
| slow_cold | 1.4 um | -1.09 | -0.34 | -27.7 | +16.8 |
| fast_hot | 1.4 um | +1.38 | +0.43 | -27.7 | +16.8 |

With capacitance only, the same bench reads under 0.001 nA and no source difference at every corner. The field is the current at 3.24 nA/mT, and the bench prints 81 nA as 25 mT beside it as a known answer.

With the metal1 lanes at their first width of 0.42 um, the drops gave a fixed offset of 1.6 to 2.9 mT to every part, beside the random spread of row 6, which the sign-off benches do not see. The `ms` and `vdd` lanes are now 1.4 um wide (`wide_lanes` in the layout script), which cuts the source differences by a factor of about 3.3 and the imbalance to under 0.5 mT, because the two sides' remaining drops nearly cancel. The core grew from 0.0808 to 0.0822 mm². The lanes are still fed from one end (design review Y7).

The first three rows come from `signoff sim signoff/core_rc.toml core_ir --corner C` at commit 50e50c8, with `-D parasitics=c` for the capacitance-only comparison, and the last three from the same command with the lanes of commit 6144758.
