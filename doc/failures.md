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

## OTA lag residue over the corners (open)

The de-integration ramp lags the reference step by C(1/gm - R), where R is the resistor in series with each 24 pF capacitor and gm that of one input transistor. With R = 5.2 kOhm the lag was -12.3, +14.9 and +46.4 ns at slow_cold, tt and fast_hot, and with R = 6.0 kOhm, centred at tt, it is -29.7, +0.6 and +34.8 ns (`loops`). The input pair sits near weak inversion, so its 1/gm rises with temperature, while the poly resistor falls at the low-resistance corner, which the locked corners pair with 85 C. The spread is about 2.7 kOhm, or 65 ns, against the 6 ns that the project's `ota_lag` row allows. A series device whose conductance tracks gm, or a second stage that carries the capacitor current so that the lag becomes Cc/gm, is the next step. The row stays in `signoff/pending`.
