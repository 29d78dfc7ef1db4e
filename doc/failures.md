# Design failures

Each entry gives what failed, its cause and the fix. Figures come from `signoff sim` runs of the named bench on the schematic.

## Drains collapsed after power-up

The first transistor conversion of +25 mT at tt read 52 counts, with the drain common mode at 0.10 V when the conversion started (`convert_pos`, tt). The return gates carry about 30 pF of gate capacitance to the supply, so the supply ramp dragged them up to 1.57 V, and the 2.5 uA return bias needed about 13 us to bring them back. Until then the returns gave less than the tail, the drains fell to ground and the trim pair had too little authority to lift them.

The return bias now runs at 5 uA, and a start-up kick in `returns` pulls the return gates low while both drains sit below an lvt threshold (about 0.4 V). It is off in operation.

## Drains overshot to the supply after the kick

With the kick alone, the drains rose to the supply and took 4 to 6 us to come down, because only the trim current (then 0.4 uA per side) could pull them back. The trim was raised to 1 uA per side, and `dcm_amp` gained a pull-down pair on the drains, driven when the drain common mode is about 40 mV above `vcm`. A first pull-down of W=1 L=1 overpowered the returns and fought the kick in a relaxation oscillation at every corner. At L=20 (about 5 uA) the start-up settles in 3.1 to 4.8 us over the corners (`convert_pos`).

## Conversion too slow to simulate

A 128-clock conversion took 223 s of CPU against a 60 s aim. The clock edges through the kit buffers and the comparator's latch set the time step. The comparator clock is now gated by a kit `nor3b` cell so that it runs only in the sign and de-integrate phases, the refgen and comparator unit arrays are single kit devices with `mult` (the kit's mismatch term divides by the multiplied area, so the spread is unchanged), `reltol` is back at the default, the transient step is 20 ns, and the bench clock starts at 6 us, after the supply ramp. The conversion now takes about 58 s (`convert_pos`, tt).

## Bridges failed at the operating point at fast_hot

`convert_pos` at fast_hot aborted with "Too many analog/event-driven solution alternations". At time zero the supply is 0 V, so every logic input sat exactly at the bridge threshold of half the supply. The input bridges now switch 50 mV above half the supply.

## Gain 20% low at slow_cold

+25 mT read 51 counts at slow_cold against 63 at tt. The steering and drain-short transmission gates were minimum-size standard-threshold devices, which at 0.8 V signal, 1.62 V and -10 C have about 130 kOhm. The drains then sat about 10 mV off the virtual ground, and the halves' output conductance took about 16% of the difference current. The gates of `steer` and the integrator reset are now lvt devices, nfet W=4 L=0.5 and pfet W=10 L=0.35, and +25 mT reads 63 at every corner.

## Start-up time measured against a moving value

`settle_us` took the common modes at 7.9 us as final, but at fast_hot the drains were still falling then. The bench now takes the final values in the idle phase at the end of the run, and prints no `settle_us` when the common modes are still outside 10 mV at the start of the conversion.

## OTA lag read the reset's drift

`ota_lag_ns` read 14.9, -12.3 and 46.4 ns at tt, slow_cold and fast_hot, because the output was still drifting by a few hundred microvolts after the reset was released, which is tens of nanoseconds at a 13 mV/us ramp. The `loops` bench now steps two equal cores with opposite reference currents and takes half their difference, so the drift cancels.

## Mismatch runs stopped on a co-simulation time reversal

Four of 30 mismatch samples of `offset` at tt reported "time reversal in Icarus Shim VPI", which voids the run. When ngspice rejects a time point just after a clock edge, it steps back a few picoseconds behind the time that Icarus has already reached, and at 1 ps precision the shim reports that as an error. The sequencer's co-simulation wrapper now has a 1 ns precision, so such step-backs stay within one tick. The RTL has no delays, and the control edges move by less than 1 ns, which is under 0.02 count. All 90 samples then ran (`offset`, CI run on commit 5b9a4c7).

## OTA lag residue over the corners

The de-integration ramp lags the reference step by C(1/gm - R), where R is the resistor in series with each 24 pF capacitor and gm that of one input transistor. With a fixed 6.0 kOhm poly resistor the lag was -29.7, +0.6 and +34.8 ns at slow_cold, tt and fast_hot (`loops`), because the weak-inversion pair's 1/gm rises with temperature while the resistor falls at the low-resistance corner. The OTA now biases itself from a constant-gm cell whose resistor is the same res_high_po type and width as the series resistors, so R tracks 1/gm. The resistor was sized from the simulated lag, which reads -3.1, +5.4 and -5.4 ns (`lag`, merge of the integrator repair).

## Returns starved after the 40 uA tail

With only the tail raised to 40 uA, the drain CM error went from +1.4 to -20.3 mV at tt and the fast_hot output range fell to 0.36 to 1.15 V (`loops`). The returns were biased from a replica sized for the old 38.75 uA tail, and the 1 uA trim ran out of range. The replica sink is now made of tail units, so the returns follow the tail. The error is -1.5, -1.9 and -2.6 mV at tt, slow_cold and fast_hot.

## Output common mode stuck after power-up

With 20 MOhm sense resistors the output CM was still at 1.47 V at 7.9 us (`convert_pos`, tt), because the sense node settles through the resistors and their own substrate capacitance in tens of microseconds. Each sense resistor now has a 1.7 pF MIM capacitor across it, and small switches short the sense node to the outputs during the integrator reset. Start-up settles in 3.1 to 4.8 us.

## Constant-gm return ratio read above one

The first return-ratio measurement of the constant-gm cell drove only a voltage at a gate that is capacitive at high frequency, and read 1.55. The `cgm_start` bench now injects a voltage and a current and combines them, and reads a peak of 0.81.

## Gain sweep read AC values

The first `loops` gain sweep read the outputs' levels from the AC plot. Each step now takes its own operating point.

## Wider cascodes cost the differential margin

Widening the OTA's pfet cascodes from 160/4 to 240/4 um to hold the top of the output range at slow_cold dropped the fast_hot differential margin to 54.7 degrees, under the 55 of the specification. They are back at 160/4 um, and a 1 um shorter CMFB resistor keeps the top of the range at 1.30 V.

## Loss over 0.5% at the corners

With the pair at 20 uA a side and the halves at 0.40 V, the loss between the drains and the capacitors was 0.54 and 0.57% at slow_cold and fast_hot (`loss`). The halves turn the steering switches' resistance into lost current as they do the OTA's input voltage. Four times wider switches gave 0.50% at fast_hot, and eight times wider switches give 0.36, 0.45 and 0.49% at tt, slow_cold and fast_hot.

## Return replica out of room at slow_cold

The nfet cascode of the return replica's sink had 9 to 14 mV above saturation at slow_cold (`bias`, `stack_margin`), because its drain was the return gate at 0.23 V. Two stacked nfets of about 90 mV saturation voltage each cannot share 0.23 V with 50 mV of margin each, so sizing could not mend it. Removing the cascode gave the sink room, but the replica current then followed the gate voltage, the drain CM error rose to 28 mV at tt and the fast_hot loop bench failed, so that change was reverted.

The replica's drain is now its own node, and a 140 um res_high_po_0p35 resistor carrying one tail unit drops about 0.2 V from it to the return gate. The cascoded sink keeps three units at the drain, and the fourth unit sinks the shift current at the gate. The return cascode gate resistor grew from 372 to 450 um, so the return sources keep over 100 mV of margin at fast_hot as well. The smallest margin is now 68, 64 and 58 mV at tt, slow_cold and fast_hot (`bias`, schematic sub-blocks). The lone shift sink and the higher replica drain raised the return current by about 1.5%, which moved the drain CM error to 11 mV at fast_hot, so the replica source is 1% wider than its ratio, and the drain CM error reads 3.0, -0.8 and 7.4 mV (`loops`, extracted core).

## Final common modes read outside the run

`convert_pos` failed at tt after the merge with "measure dcm_final find(AT): out of interval", because the last time point fell a rounding step short of the requested time. The bench now reads the final common modes 1 ns inside the end of the run.

## Lag residue grew on the extracted core

The lag that read -3.1, +5.4 and -5.4 ns on the schematic reads +2.6, +13.8 and -1.4 ns at tt, slow_cold and fast_hot on the extracted core (`lag`, CI run on commit 2e3c2ea). The extraction adds wiring capacitance at the OTA's inputs and outputs, whose share of the lag is that capacitance over gm, largest at slow_cold where gm is lowest. The 15 ns spread is wider than the 12 ns window, so the series resistor alone cannot centre it. The row stayed in `signoff/pending` with its three attempts until the cause below was found.

## Constant-gm cell did not track the resistor

Reading the extracted core's operating point at each corner (`lag` with the reset held, scratch decks outside the project) showed that gm·R of the input pair was 1.60, 1.70 and 1.77 at slow_cold, tt and fast_hot, where a constant-gm bias should hold it fixed. The ratio of the pair's gm to the cell unit's moved by under 2% over the corners, so the error was in the cell. Its resistor sat in the source of the four-unit transistor, whose body stays at vss, so the loop set I·Rb to about UT·ln4 rather than n·UT·ln4, and gm = I/(n·UT) kept a factor 1/n that moves by 6% over the corners. An eightfold or sixteenfold ratio instead of fourfold changed the spread by under a nanosecond, which ruled out drain-voltage effects in the cell as the main cause.

The cell now takes its resistor between the gate and the drain of the one-unit transistor (attempt 4): both transistors have their sources at vss, the current through Rb sets the difference of their gate voltages to n·UT·ln4, and gm·Rb no longer holds n. The loop has a gain of about 1 - ln4 and so stays below one (return ratio 0.49 to 0.59 at DC). The first start-up sensed the drain of the one-unit transistor, which a start-up current could hold low with that transistor in triode, and the cell latched at 240 uA at fast_hot; the start-up now senses the resistor's top node instead. Rb is 24.6 um and the lag resistors 7.08 um, sized from the simulated lag on the extracted core. gm·R moves by 8.5% instead of 10.6% over the corners, and the lag reads -2.8, +4.1 and -4.7 ns at tt, slow_cold and fast_hot (`signoff sim ... lag` on the drawn core of this change). What remains is the pair's moderate inversion, whose gm/Id ratio to the cell's changes with the inversion level.

## Core over its area budget

The core was 0.121 mm² against the 0.08 mm² of the plan, because the two 20 MOhm CMFB sense resistors took 36 mm of res_high_po_0p35 beside the capacitor array. They are now res_xhigh_po_0p35 (2000 Ohm/sq against 318), one 2,713 um segment of 81 folds per side, in the top device row, and the CMFB's sense capacitors moved into the ring of dummy units. The core is 0.077 mm² with zero DRC errors and an LVS match (`signoff run signoff/core.toml` on commit f655d74).

The first cut drew eight xhigh segments per side. `loops` then aborted at fast_hot on an overflow and read -62 dB of gain at slow_cold, because the kit's xhigh model is behavioural and its body resistance turns negative at a few kV across a device, so Newton found false operating points with the chain's inner nodes at kilovolts. A sweep of 369 operating points over the three corners on the schematic core gave 19 false points with eight segments, 2 with two and none with one, so each side is one segment, which leaves the chain no inner node.

The old high_po chain read 17.9 MOhm at tt in the models that signoff loads, not the 20 MOhm it was sized for with the other model set of the kit. The xhigh resistor is sized in the models signoff loads, and reads 20.0, 23.0 and 17.0 MOhm at tt, slow_cold and fast_hot.

## Sequencer routing stalled on one violation

At 30% core utilisation, one metal 2 spacing violation between VSS and the `ref_on` pin at the die edge lasted 27 detailed-route iterations, and the flow took 199 s. At 20% the route is clean after 4 iterations and the flow takes about 130 s (`flow`).

## Flow report gave one slack for both corners

The stock flow's final report gives the worst slack over the slow and fast corners together, so hold at slow and setup at fast were missing. The flow script now reopens the routed design with its parasitics once per corner, with only that corner's Liberty loaded. Its figures agree with the flow's own report where both exist (slow setup 15.244 against 15.25 ns, fast hold 0.100 against 0.10 ns).

## Model missed the extracted core's reset step

The first model read +64 and -64 where the transistors read +65 and -63 (`model`, agreement 1 count at tt and slow_cold, commit 6b849f0). The extracted core steps its outputs by -0.69, -0.57 and -0.95 mV at tt, slow_cold and fast_hot when the reset opens, and the schematic core shows no such step, so it comes from the layout. The model bench now measures the step on a zero-field core driven through kit buffers, and the model carries it.

## Co-simulation image not found from the model bench

ngspice lower-cases the argument of `d_cosim`, so the logic image under a path with capitals was not found and the conversion never finished. The model bench links the image into its run folder under a lower-case name.

## OTA range not read at fast_hot

The model bench reads the OTA's linear range from an overdriven ramp, which dips slightly after it clips at fast_hot, so a check that the ramp only rises rejected it. The range is now read up to where the ramp first stops rising.

## Layout script failures

- Halving odd whole lengths in Tcl (`$l/2`) rounded, so source and drain pins were misread and Magic crashed on empty pin boxes. The script divides by 2.0.
- Magic exits 0 after a script error, which left an old GDS in place. The make rule deletes the GDS first and checks that a new one exists.
- The kit's generator reuses a cell for identical parameters, so a second device kind with those parameters got no cell of its own. The script reuses the earlier kind's cell.
- Magic's contact size includes the enclosure, but the one-direction enclosure rules failed. Every via gets metal 0.12 um wider, and 0.24 or 0.4 um on via4.
- A via4 on a MIM top plate overlapped the cap cell's own contact and failed Magic's hierarchy check. The top plate is brought out on metal 4 into the gap between rows.
- The route of one drain capacitor's top plate crossed the bottom-plate strip of the array and shorted `db` to ground in LVS. Both drain capacitors now exit below the array.
- The kit's folded resistor has no metal 1 on its ends, and 2,250 um over 21 folds was off the grid (160 DRC errors). Contacts and metal 1 are added at each end, and the resistor is 25 folds of 90 um.
- pfets 1.2 um apart broke the 1.27 um n-well spacing. They sit 1.8 um apart.
- Magic wrote the xhigh poly resistor cells on the coarse 0.01 um grid without a `magscale` line, so the script read their pins at half size. It now reads each cell's `magscale`.

## Planted fault no longer applied after the redraw

The lag-resistor fault was written against the capacitor array's label-grid schematic. Once that schematic was redrawn with wires, the patch's context no longer matched and `signoff run` stopped with a patch error in the faults check (CI run of commit eeb768d). The patch is regenerated against the redrawn schematic, with the same change.

## Planted fault rejected

After the reference-leg fault was rebased on the 40 uA tail units, signoff refused it ("must say in its first lines that it is a deliberate test bug"), because regenerating the patch had dropped its header. The header is restored.

## Halves longer than the kit's models

Doubling the halves' area at their W/L (50/18) needs L = 25.9 um, and ngspice stopped with "could not find a valid modelname", because the kit's nfet_01v8 and pfet_01v8_lvt models end at L = 20.2 um. Each half is now two series segments of W = 72, L = 12.96 (1,866 um² a half), which also gives sensor spinning the segments that it needs.

## Drain CM loop lost its margin with a longer trim pair

A trim pair of W = 10, L = 20 gave the drain CM loop 22 degrees with the drains shorted at a mirror ratio of 2.5, and 46 degrees at 1.25 (`loops`, slow_cold, schematic), because the trim gates' capacitance over the small gm of the `dcm_amp` diode put a pole near the loop's 1 MHz crossing. A 3/20 trim pair with a 2.4/20 diode cut the trim's share of the offset from 2.6 to 1.2 mT at slow_cold. The margins in this note came from a voltage probe at `trim`, which reads high there, and the pair with that diode had 26 to 32 degrees (see "Drain CM loop read through a high-impedance break" below).

## Halves' row wider than the capacitor array

The halves' common-centroid row of drain and source segments came to 212 um against the 196 um array above it. The drain kick sensors moved to the bottom row, which brought it to 205 um.

## Buffers bench ignored the halves' size

The `buffers` bench drew its own copies of the 50/18 halves, so the `vg` buffer's margin did not follow the design. It now instantiates the `magfet` cell.

## Lag spread of 25 ns on the loaded bench

With the comparator and 150 fF of wire on each output, the lag read -1.5, +5.7 and -3.6 ns at the three corners but +9.2 ns at slow_low_rc and -16.0 ns at fast_high_rc. The constant-gm cell's gm·Rb moved ±5.6% over the conditions, because the four-unit transistor's drain sat at vdd less the pfet diode's source-gate voltage (0.92 to 1.61 V), and drain-induced barrier lowering followed it. A cascode that held that drain near the one-unit transistor's, gated from a diode stacked on the resistor's branch, brought gm·Rb within ±2.4%, and with the series resistors at 7.98 um the lag read +2.0, +5.1 and +0.9 ns at the corners and +7.4, +3.9, +8.9 and -9.7 ns at the crossings (`lag`, extracted core, commit e058ae1).

## Cascoded constant-gm cell failed the channel's start-up at slow_cold

On the channel, the cascoded cell of the last entry left the common modes 0.28 V from their final values when the conversion started at slow_cold (`convert_pos`, "start-up still outside 10 mV"), and a 1024-clock de-integration moved the input common mode by 275 mV (`deint_cm`, slow_cold). The cell's own start-up bench had settled in 4.7 us, so its row did not see it. Both figures were normal on the same channel without the cascode (3.9 us and -0.9 mV). The cascode and the 7.98 um resistors were taken back out; the lag benches keep their comparator and wire load.

## Shared tail replica cost OTA gain

Holding the OTA's sink diode at the tail's drain voltage through two half-unit replicas gated from `ip`/`in`, shared by every `vbn` sink, shifted every sink's current: the gain at the range ends fell to 58.9 dB and the output CM error there rose to 30 mV at fast_hot (schematic). It was reverted.

## Separate tail reference latched

A separate one-unit tail reference through the same replicas had a second operating point at ss, with the input common mode at 0.48 V and the tail at 4 mV (its sink in triode), because the gate feedback from `ip`/`in` made the loop regenerative. It was reverted.

## Output range above centre at ss

Raising the drains into 0.75 to 0.85 V with the new `vcm` raised the output common mode, which the CMFB takes from `vcm`, to 0.805 to 0.825 V at ss. The top of the output range (1.28 to 1.29 V) then sits 6 to 13 mV short of the common mode plus 0.48 V. The fix is an output CM reference of its own, near 0.72 to 0.74 V, which is not built yet.

## Longer triode device in the cascode replica

A replica stack whose triode device was W = 1.1, L = 8 at the same W/L gave about 10 mV less sink margin than L = 4 and moved about 4 mV per 0.1 um of W, so L = 4 was kept.

## Lane drops unbalanced the quads

Extracted with resistance, the core's drains delivered -7.7 nA of imbalance at tt with no field and no mismatch (-2.4 mT, and -2.9 mT at slow_cold), because the 0.42 um metal1 lanes that feed the halves' sources and the returns' supplies are fed from one end, so the two sides' sources sat 92 and 56 uV apart. The capacitance-only extraction of every sign-off bench reads zero. The `ms` and `vdd` lanes are now 1.4 um wide, and the imbalance is -0.34 to +0.43 mT over the corners (`core_ir` on `signoff/core_rc.toml`).

## Sine clock changed the comparator's decisions

To cut the channel benches' run time, the bench clock was tried as a raised cosine without breakpoints, which halved the time points per clock and saved about a third of the run. With it, three of four zero-field mismatch samples at tt read codes 2 to 7 counts from the pulse clock's, and the comparator flipped in de-integration with 7 mV still on the integrator, so the coarser steps mis-simulated the latch. The pulse clock was kept, and the offset run now starts its conversion four clocks after the clock instead, which left its 30 codes at slow_cold unchanged and cut its CPU time by 14%.

## Stack margins over mismatch set by the replica's current

Over 30 mismatch samples the smallest stack margin read 43.0 mV at slow_cold and 46.2 mV at fast_hot (`bias`, rows judged at all three corners). The `vbnc` replica's current came from short pfets (Mpd and Mpn at L = 1) and an uncascoded sink (Mps), and spread with σ about 8%, which moved every sink's Vds together, while the return cascode gate's own cascoded sink ran out of room at slow_cold. Tried first and dropped: the replica at m = 4 (45.9 mV worst), the reference cascode widened (tail 39.58 uA, because the reference and the tail lost their equal Vds), the return replica's sink at twice W and L (drains at 1.3 V), that branch's sink at L = 4 (`vbpc_return` at 0.09 V), Mpn at L = 4, W = 20 (27 to 35 mV), every cascode at twice W (their Vdsat fell only 7 mV), Mps at L = 4 instead of a cascode (currents ±11% over the corners), and Mpg at L = 8 (no change). The mirror pfets are now L = 4, Mps has an lvt cascode gated from `vbn`, and the return cascode gate's sink drives it directly with no cascode. The worst sample reads 56.0 to 56.7 mV at the three corners.

## Halves' room set by a Widlar drop

The halves' drain-source voltage is the drop from `vcm` to `ms`, which a Widlar current through poly set: it spread from 0.396 V at slow_low_rc to 0.503 V at fast_high_rc, because the Widlar read the resistor corner through its own ΔVgs and the supply through its pfet. Neither a larger Widlar pfet (m = 3, 5 and 20, ratio 1.08 to 1.12 over the corners), nor a follower for `ms` with the lvt diode kept for `vcm` (0.387 V at fast_hot_low_supply), nor an lvt diode as the drop (a 92 mV tilt over the corners) held 0.46 V with the drains in 0.75 to 0.85 V. The drop is now 0.53 of a strong-inversion nfet's Vgs through a high_po divider, and `ms` follows `vbnc` through an lvt follower, so the halves keep 0.48 to 0.51 V at the corners and crossings. An xhigh_po divider was tried first and dropped, because one fast_hot_low_supply sample converged with `vcmr` at 1.5e15 V: the kit's xhigh_po model admits a runaway solution.

## A removed net kept its wire capacitor

Removing the return cascode gate's cascode left its source net held by its estimated wire capacitor alone, so the operating point was singular and ngspice fell back to a transient operating point. The bias bench's `tail_ua` then read 40.5 to 42.5 uA while the tail devices carried 39.99 uA. A net that is removed now takes its wire capacitor with it.

## Lag spread of 25 ns, third attempt

With the comparator and wire on the outputs, the lag still read +7.1 and +8.2 ns at ss, 1.62 V, -10 C and -15.8 ns at fast_high_rc. The constant-gm cell's four-unit transistor is now held under an lvt cascode whose gate comes from two stacked diodes fed by an always-on weak pull-up, so the cell starts from a supply ramp without waiting for its own current, unlike the cascode of the second attempt, which left the channel unsettled at slow_cold. The spread had three parts of 2 to 3% each: the four-unit transistor's drain conductance as its drain followed the supply (gm·Rb rose 3.7% from 1.62 to 1.98 V), the pair current lost at the fold, and the pair's gate capacitance against the capacitor corner. Lengthening the cell's transistors alone (L = 4 and 8) left a predicted -7.0 to +11.4 ns, the cell and the pair at L = 4 the same spread shifted by the pair's capacitance, both deeper in weak inversion a non-linear ramp, a cascode gated from a third pfet unit a cell latched at its start-up current at slow_cold, and the small pair under the L = 4 pfet cascodes 49.3 degrees of differential margin at fast_hot. The cell's transistors are now W = 30, L = 4, the OTA's input pair W = 20, L = 1 (four units) and its pfet cascodes L = 3, and the lag resistors are 6.56 um, sized from the extracted lag. The lag reads +0.66, +5.44 and -1.62 ns at tt, slow_cold and fast_hot and -4.42 to +5.07 ns at the crossings (`lag` on the extracted core, `signoff sim` of both configurations on commit 3152e09), and the channel starts within 4.3 to 5.1 us.

## Drain CM loop read through a high-impedance break

The `loops` bench read the drain CM loop with a voltage source alone at `trim`, where the drain CM amplifier's diode-loaded output drives the return trim gates, so the driver's impedance was far above the load's, and it left the pull-down path closed. It read 60.8 to 68.5 degrees. Broken at the amplifier's sense gates and read by voltage and current injection together, the loop had 26.0 to 32.4 degrees in reset and de-integration at the three corners, crossing unity near 1 MHz (`signoff sim` of `loops` on commit b43d847). With the drains shorted and off the integrator they carry only their own capacitance, one 30 x 30 um MIM capacitor each and their devices and wiring, and the trim node, a 2.4/20 diode at 0.85 uA (3.5 uS) under about 1.1 pF of trim gates, put its pole near 0.5 MHz.

Tried first and dropped, on the loop section of the deck in ngspice: a native nfet follower driving the trim gates from the diode's drain read 78 degrees at the sense gates, but the follower's own loop through the diode had -64 degrees, and enough capacitance on its input to steady it took the drain loop back to 26 degrees. A wider diode alone (W = 4.8) gave 47 degrees at fast_hot and doubled the static error to -9.9 mV at slow_cold, and 8.4 pF more on each drain alone gave 57.4 degrees at fast_hot.

The diode is now W = 3.6 at 1.26 uA (5.3 uS), Mf is W = 6.6 so that the pairs balance at the new diode current, and three ring units of the capacitor array, dummies until now, join each drain, about 7 pF a drain with its 30 x 30 capacitor. The core's area is unchanged. At both ends of the supply and temperature ranges with tt, ss and ff transistors, the twelve conditions of `signoff sim` of `loops` with `--at vdd=1.62,1.98 --at temp=-10,85` on the corners' processes on ebff46f, the loop keeps 60.2 to 68.0 degrees, worst at ff, 1.98 V, -10 C, and its static error is -6.5 to +6.6 mV (it was -3.8 to +3.6 mV at the three corners). The lower trim gain also widens the drain common mode's spread over row 6's samples at slow_cold from σ 17.4 to 21.5 mV (CI run of ebff46f), while row 6 itself reads 3.78 to 4.10 mT.
