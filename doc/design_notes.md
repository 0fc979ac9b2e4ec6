# Design notes

Each design failure met while building rind-flash, with its cause and the fix. Figures come from
schematic runs through `signoff sim` unless a note says otherwise.

## Bias and slices

| Failure | Cause | Fix |
|---|---|---|
| PMOS currents up to 20 times too low in early slice runs | The kit's PMOS model misbehaves for fingers wider than about 10 um | Every PMOS keeps its fingers at 4 um or less, through ng |
| Bias never started at ss_cold | The first start-up kicker ran from vbp into the core and tied the two nodes, so vbc stayed high | The kicker injects from vdd into the core's NMOS gate node |
| Slice current 30% high at ss_cold | The start-up sense device was weaker than its pull-up, so the kicker stayed partly on | The sense device is a mirror of half the core's NMOS |
| Slice source device in triode (Vsd 15 mV) | The vbc diode was too wide, so the cascode gate sat too high | vbc diode of W/L 40 |
| Slice current ratio 0.55 (ss_cold) to 1.7 (ff_hot) of typical | The beta multiplier ran in strong inversion | NMOS W/L raised to 200, giving 0.66 and 1.50; the resistor's temperature slope still leaves 42.8 uA at ss_cold |
| Start-up took 250 ns at tt | A weak kick, and 16 uA slewing about 2.5 pF of vbc line | A 64 uA vbc branch, an 8 um kicker and 20 um by 20 um decoupling capacitors |
| OTA gain of 3 to 4, input pair in triode at 8 slices of bleed | Replica loads at L = 0.13 um, input pair too short | Bleed and replica at L = 0.2 um, input pair 4 um by 0.5 um |
| Phase margin 16 to 20 degrees with a longer bleed | L of 0.3 to 0.5 um narrowed the rest spread but loaded the OTA output with the bleed's gate | Bleed at 200 um by 0.2 um |
| C_p read as 1.9 pF | Exciting vdd also moved the bias lines, whose transconductance read as capacitance | The reference copy's bias lines follow the excited supply |

## Benches

| Failure | Cause | Fix |
|---|---|---|
| Loop bench drove the bleed the wrong way | The converter load's sign was inverted | Load current drawn from the rail |
| Tone measurement accepted inverted codes one cycle late | At 63/128 of the clock an inverted previous sample equals the true sample 79 ps later, which the fitted aperture absorbs | Latency is fixed at the capturing edge, and the wake-up bench compares its DC code with an ideal quantizer |
