# Lane drops in the drawn core

Magic's capacitance-only extraction, which every sign-off bench uses, leaves out the IR drop of the shared source and supply lanes. The halves and the returns are common-centroid quads fed from one side, so those drops can unbalance the two drains. The `core_ir` bench measures this on the core extracted with resistance (`signoff/core_rc.toml`, outside CI). It holds both integrator inputs at the drain CM target in the integrate phase, with no field and no mismatch, and reads the difference of the currents that the two drains deliver. It also reads the mean source voltage of each side's halves and returns.

| Corner | Drain imbalance, nA | As field, mT | Halves' sources, a less b, uV | Returns' sources, a less b, uV |
|---|---|---|---|---|
| tt | -7.68 | -2.37 | -91.9 | +55.6 |
| slow_cold | -9.53 | -2.94 | -92.0 | +55.4 |
| fast_hot | -5.27 | -1.63 | -91.8 | +55.7 |

With capacitance only, the same bench reads under 0.001 nA and no source difference at every corner. The field is the current at 3.24 nA/mT, and the bench prints 81 nA as 25 mT beside it as a known answer.

The drops add a fixed offset of about 2 to 3 mT to every part, beside the random spread of row 6, and the sign-off benches do not see it. Feeding the quads' source and supply lanes at their centre or from both ends (design review Y7) is not drawn yet.

The figures come from `signoff sim signoff/core_rc.toml core_ir --corner C` at commit 50e50c8, with `-D parasitics=c` for the capacitance-only comparison.
