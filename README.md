# rind-flash

rind-flash is a 4-bit, 200 MS/s differential flash ADC in IHP SG13G2 whose supply current does not
reveal its codes. The converter runs from an internal 0.90 V rail. Cascoded PMOS current-source
slices feed that rail from the supply pin, a 120 pF MIM capacitor holds it, and a bleed PMOS driven
by a one-stage OTA shunts the surplus to ground. The supply pin therefore sees the slices' constant
current, while the converter's code-dependent charge circulates between the rail capacitor, the
converter and ground. A clocked window comparator watches the rail, and the slice control steps the
slice count only when the rail leaves its window. The technique is current-domain signature
attenuation, as described by Das et al. in "EM and power SCA-resilient AES-256 through >350x
current-domain signature attenuation and local lower metal routing" (IEEE JSSC, 2021), applied here
to a data converter.

```
 refp refn (bench)      inp inn (50 ohm)          clk   en  rst_n
     |    |                 |  |                   |     |    |
  +--v----v--+  tap[1:15] +-v--v---------+ t[15:1] +-------+   +-----------+
  |  ladder  |----------->| comparator x15|------->|encoder|-->| code[3:0] |  (rail domain)
  +----------+            +---------------+        | + reg |   +-----------+
                                  ^ rail            +-------+
        vdd pin                   |                     ^ rail
          |        +--------------+---------------------+
          |        |  rstrap (rail strap)
  +-------v--------+--+   slice_on[15:0]   +-------------+  lo, hi  +--------+
  | sa_core: 16 slices|<-------------------| slice_ctrl  |<---------| window |<- rail, refp
  | bleed, OTA, Crail,|  bleed_hold, pd,   |  (logic)    |--------->| inner/ |
  | boost             |  boost             +-------------+  outer   | outer  |
  +--------^----------+                          |                  +--------+
           | vbp, vbc, vbn                       +--> ready, conv_en
       +---+--+
       | bias |  (self-biased, start-up, power-down)
       +------+
```

## Results

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| function: largest code error | 1 LSB | 1 LSB (aperture 0.82 ns) | 1 LSB (aperture 0.90 ns) | 1 LSB (aperture 0.74 ns) | extracted core |
| sndr | 21 dB or more | 24.7 dB | 24.5 dB | 24.6 dB | extracted core |
| attenuation | 26 dB or more (stretch 32 dB) | 38.1 dB | 38.7 dB | 40.8 dB | extracted core |
| rail: largest distance from 0.90 V in the record | 30 mV | 5.9 mV (dip 4.8 mV, rest -0.6 mV) | 11.5 mV (dip 3.4 mV, rest +5.0 mV) | 15.5 mV (dip 6.9 mV, rest +9.7 mV) | extracted core |
| count steps in the record | 0 | 0 (count 12) | 0 (count 16) | 0 (count 12) | extracted core |
| power | 3.0 mW | 1.83 mW, of which the slice control 0.109 mW | 1.47 mW | 2.93 mW | extracted core |
| slice control's own draw, from the first clock edge to ready, and in the record | | 0.132 mW, 0.109 mW | 0.116 mW, 0.095 mW | 0.178 mW, 0.145 mW | extracted core |
| slice control's per-cycle charge in the record, RMS about its mean | | 0.57 fC | 0.56 fC | 0.64 fC | extracted core |
| correlation (stretch) | 0.1 | 0.025 (shuffled 95th percentile 0.174) | 0.087 (shuffled 95th percentile 0.168) | 0.142, missed (shuffled 95th percentile 0.173) | extracted core |
| wakeup, larger of two wake-ups | 80 cycles | 52 cycles | 60 cycles | 50 cycles | extracted core |
| settled code of both wake-ups against the ideal code | 0 LSB | 0 | 0 | 0 | extracted core |
| count stepped by the load, and reloaded at SETTLE | 1 or more, 0 error | 12 to 14, 14 | 14 to 16, 16 | 11 to 13, 13 | extracted core |
| rail through the load after ready | 30 mV | 24.0 mV | 24.8 mV | 25.0 mV | extracted core |
| offset_sigma, 30 seeds | 8 mV | 5.27 mV | 5.03 mV | 6.75 mV | schematic |
| phase_margin, lowest of 0.1, 3 and 8 slices of bleed | 45 degrees (50 on the schematic) | 83.9 | 88.4 | 78.9 | extracted core |
| OTA offset at the rail (rest point at 4 slices), sigma of 30 seeds | 2 mV | 1.80 mV | 1.72 mV | 2.01 mV, missed | extracted core |
| bleed at the lower and upper inner thresholds, and span, worst of 10 seeds | 1 or more, 7 or less, 2 or more slices | 1.71, 6.43, 3.26 | 1.41, 7.59 (missed), 4.02 | 1.99, 5.73, 2.56 | extracted core |
| capacitance from the rail to vdd-side nodes | 1 pF (plan) | 808 fF | 1,024 fF | 698 fF | extracted core |
| bias_startup | 100 ns | 44.7 ns | 81.3 ns | 24.2 ns | extracted core |
| window thresholds, sigma of 30 seeds: outer lo, outer hi, inner lo, inner hi | 1 mV | 0.60, 0.80, 0.60, 0.81 mV | 0.56, 0.74, 0.56, 0.75 mV | 0.67, 0.90, 0.67, 0.92 mV | schematic |
| window thresholds, worst distance from nominal over 30 seeds | 3 mV | 1.62 mV | 1.81 mV | 2.32 mV | schematic |
| model_agreement: the model's attenuation at the transistor tone's count, against the transistors' | 3 dB | 1.39 dB (39.4 against 38.1 dB at a count of 12) | | | model and extracted core |
| model_rest: the model's rest at the transistor tone's count, against the transistors' | 1 mV | 1.54 mV, missed (+0.9 against -0.6 mV at a count of 12) | | | model and extracted core |
| model: attenuation over the tone, and the count at ready | 26 dB or more | 47.9 dB (14) | 33.7 dB (14) | 50.9 dB (11) | model |
| model_attenuation_any_count: the model's lowest attenuation over the counts that rest, the count and the rest point's shift | 26 dB or more | 31.2 dB (11) | 28.8 dB (13, +2.1 mV) | 31.9 dB (9, +2.9 mV) | model |
| model: SNDR over the tone | 21 dB or more | 24.7 dB | 24.5 dB | 24.6 dB | model |
| model: wake-up, larger of one from reset and one with a held count of 16 | 80 cycles | 60 (46, 60) | 58 (58, 51) | 78 (49, 78) | model |
| logic_bench: failed checks of the logic bench, RTL and gate netlist | 0 | 0 of 6,967 (and the listed miss, 3 checks) | | | RTL and gate netlist around the model |
| logic_reset: outputs unknown after rst_n, RTL and gate netlist | 0 | 0 | | | RTL and gate netlist |
| flow_routing: detailed-routing violations | 0 | 0 | | | stock OpenROAD flow |
| flow_slack_slow and flow_slack_fast: worst setup or hold slack, 5% derate | 0 ns or more | 0.298 ns (slow), 0.126 ns (fast) | | | stock OpenROAD flow |

Every figure above comes from the run of `.ci/run` in a clean clone of commit 523728a beside the
specification's locked files, with an empty HOME (eight cores, wall time 60 min 34 s, 413.2 CPU
minutes), which ended SIGNOFF OPEN with only listed items open. Commit 259e5fc made the window's
latch tail smaller (see `doc/design_notes.md`), which moved every figure of the whole-IP benches,
and the model's. The earlier run of commit
259e5fc, the same circuit, stopped on one of its 90 window runs (see `doc/design_notes.md`), and its
tone figures are the same as these to the digits given. Before the change, the CI runs of commits
50bc2c5 and aa4adf3 gave 33.3, 38.4 and 38.5 dB of attenuation at tt, ss_cold and ff_hot. Every bench that holds
sa_core (tone, wakeup, loop, startup) simulated the extracted core, with the other blocks from
their schematics. Those figures are therefore from the extracted core, although signoff's own
table names their netlist "schematic", because most of each bench still is, and the table's
last column says "extracted core". The phase margin is
also judged in `signoff/sa_core.toml` alone on the extracted core, where signoff names it
"layout". The offset and window benches hold no sa_core and are schematic figures. Three rows are missed and
listed in `signoff/pending`: the OTA's offset at ff_hot, the bleed at the upper inner threshold
at ss_cold (see below), and the model's rest point (see Real-number model). The tone
runs the slice control on the kit's transistors, so its attenuation and power count the logic's
own charge, and the wake-up bench runs it as an event model (see Blocks).

On the schematic (the CI run of commit fb67371, with the window's first latch tail) the same rows
gave an attenuation of 32.9, 38.0 and 38.2 dB, a phase margin of 83.4, 88.2 and 78.1 degrees, an
OTA offset of 1.51, 1.47 and 1.66 mV and 730, 939 and 620 fF from the rail to vdd-side nodes. The
attenuation depends on the count at which the loop rests: the tone at tt reaches ready at a count
of 12, with the rail resting 0.6 mV below 0.90 V, and the attenuation at every count that can rest
is given under Real-number model. In the first cycles of the record the supply charge
differs from the record's median by at most 8 fC at any corner (schematic), and the slice
control's own per-cycle charge varies by 0.4 to 0.7 fC RMS.

The OTA's offset row and the upper inner-window row are within about 10% of their limits on any
draw of the mismatch. The extracted netlist lists its devices in another order than the
schematic's, so each of the 30 fixed seeds draws other values. With those draws the offset's
sigma is 18 to 21% higher at every corner than with the schematic's, and two of the first ten
seeds at ss_cold (6 and 10) put the upper inner threshold at 7.59 and 7.03 slices of bleed. On the
schematic, seeds 26, 28 and 30 at ss_cold already gave 7.01 to 7.15 slices. A run of one
sg13_lv_nmos drawn as w=32u ng=8 and as w=4u m=8 over 40 seeds gave the same current spread
(0.27% and 0.28%), so the merged extraction does not change the mismatch model. The OTA's input
pair needs more area to give both rows margin: a scratch run of the schematic's loop bench with it
doubled gave 1.35 mV at ff_hot and 6.65 slices at most at ss_cold (`doc/design_notes.md`).

The correlation is a stretch row, which gates nothing: at ff_hot it is above 0.1, and below the
95th percentile of the same record with its codes shuffled, so over 128 cycles it is within what
chance gives. The rows marked "model" come from the real-number model with parameters from block
runs at each corner (see Real-number model). The rows that are not met, and the parts that are not
built, are listed in `signoff/pending`, which CI prints.

## Wake-up budget

The wake-up bench at each corner, first wake-up after reset and second wake-up with the count that
its load stepped, in cycles (the CI run of commit 50bc2c5, phases read from its waveforms; the run
named under Results gave the same wake-up figures, counts and steps):

| Phase | tt | ss_cold | ff_hot |
|---|---|---|---|
| synchroniser and BIAS, to the start of CHARGE | 13, 13 | 13, 13 | 13, 13 |
| CHARGE with 16 slices and the boost | 13, 11 | 19, 14 | 9, 8 |
| SETTLE and TRACK to ready | 18, 25 | 25, 18 | 25, 25 |
| count steps before ready | 0, 1 | 1, 0 | 1, 1 |
| count reloaded, count at ready | 12 to 12, 14 to 13 | 12 to 14, 16 to 16 | 12 to 11, 13 to 12 |
| wake-up figure (enable to the first valid code) | 47, 52 | 60, 48 | 50, 49 |

SETTLE and TRACK take 18 cycles without a step (12 of SETTLE, 4 in-window samples and 2 while the
window moves to its outer taps) and 7 more for each step. A count of 16 held into a wake-up at
ff_hot, the slowest case, steps down four times and takes 71 cycles (a scratch run of the wake-up
bench on a copy whose reset count is 16). At ss_cold a count of 14 rests about 5 mV inside the
lower inner threshold, so the count at ready there depends on the path: the wake-up bench, with a
DC input, reaches ready at 14, and the tone bench, with its tone, at 16 (ready after 67 cycles).

The window's divider has no compensation caps: in a run of the window alone through the wake-up's
ramp to 0.96 V and back to 0.885 V, its gates were within 0.02 mV of their taps 55 ns after the
ramp at every corner, so CHARGE ends and ready is confirmed on the rail itself. With the first
divider the gates read the rail 13 mV high at that point at ss_cold (18 mV 5 ns after the ramp),
and ready was once confirmed with the rail at 0.883 V (see `doc/design_notes.md`). After the
larger CHARGE overshoot of the whole IP (1.08 to 1.25 V), the window's decisions stay high for 3
to 6 cycles after the rail has come back, which sets the length of SETTLE.

## Rail budget

The tone bench prints the converter's dip below the rail sampled by the window, with the count
held through the record, and the rail's mean at the window's sampling instants.

| Term | tt | ss_cold | ff_hot |
|---|---|---|---|
| dip below the sampled rail | 4.8 mV | 3.3 mV | 6.9 mV |
| rest of the sampled rail from 0.90 V | -0.7 mV | +5.0 mV | +9.8 mV |
| largest distance from 0.90 V in the record | 6.0 mV | 11.5 mV | 15.6 mV |
| lowest rail with the rail resting at the lower outer threshold: 0.889 V less 3 sigma of the window (1.8, 1.7 and 2.0 mV) and the dip | 0.882 V | 0.884 V | 0.880 V |

The dip stays below 15 mV at every corner, so the lower thresholds stay at 0.889 V (outer) and
0.897 V (inner), and the budget closes within 20 mV of 0.90 V.

## Real-number model

`model/rind_flash_model.sv` models the whole IP for a chip's simulations. It has the IP's ports,
with inp, inn, refp, refn and vdd as reals, and one more output, `supply_charge`, the charge drawn
from the supply pin in the cycle that ended at the last rising edge of clk. It instantiates
`rtl/slice_ctrl.sv` unchanged, so its control is the product's own. It reads the parameters of one
corner from a text file (`PARAMETERS`, one line a parameter: name, count, values), and it can draw
a random offset for each comparator (`OFFSET_SIGMA` in volts and `SEED`). It runs in Icarus Verilog
(`iverilog -g2012`), and it builds and runs in Verilator 5 with `--binary --timing`, where a
scratch run of the tone at tt gave the same figures as Icarus. The model benches and the long
records use Icarus. A testbench can hang a load on the rail through the model's variable
`rail_load` (in amperes, drawn from the rail; a negative value feeds it), as the transistor
benches hang one on the rail node.

The model integrates the rail in steps of 25 ps. Each equation takes its parameters from a block
run that the model bench makes at the corner through signoff's header and netlist, so that the
extracted core is the one characterised. The block runs, the converter's three pieces among them,
run side by side, each in its own folder on one ngspice thread, at a lower priority (nice 10), so
that they take the cores that the transistor tones leave idle:

| Part | Equation | Block run (deck) |
|---|---|---|
| slices | I = N I_slice(V) s(t - t_pd), N from the slice control's enables | core with the bias, rail forced: DC sweep with all slices on and off; start-up after pd falls (`benches/model_core.sp`) |
| boost | I_boost(V) during CHARGE | the same deck, boost alone |
| OTA and divider | I_held(V) drawn from the rail | the same deck, bleed held |
| bleed | d ln I_b / dt = (ln max(I_static(V), I_floor) - ln I_b) / tau_b; I_b = 0 while held | the same deck: DC sweep with the loop released (I_static); the rail's admittance from 10 kHz to 120 MHz fitted with C_rail and one pole (tau_b); the drain of a 1.13 V rail after CHARGE fitted for I_floor |
| rail | C_rail dV/dt = I_slices + I_boost - I_held - I_b - G_div V - I_conv | G_div, the window divider's load, from the window deck |
| converter | Q[n] = (Q_code[c_n] + q_flip abs(c_n - c_n-1)) V / 0.9, spread over the cycle by a measured shape of 20 bins | converter and clock block on a held 0.90 V rail, with the tone bench's code loads: two cycles at each code's centre, a coherent near-Nyquist tone, whose cycles give the shape (`benches/model_converter.sp`) |
| comparators | decision at t_edge + t_ap of the input through a low-pass tau_in, against (k - 8)(refp - refn) / 8 + dV_k + offset_k | the same deck in three more pieces, each of five staircases: a staircase across each threshold (dV_k), after two cycles at the piece's first level; and the tone's 720 decisions (tau_in and t_ap) |
| encoder | three-input majority, one-hot top, registered at the next edge | none |
| window | lo and hi at the falling edge, from the rail through a lag tau_w, against its four thresholds chosen by outer | the window bench's own bisection (`benches/window.sp`); a rail step for tau_w (`benches/model_window.sp`) |
| supply | Q_supply[n] = integral of (I_slices + I_boost + I_bias) dt - C_p(N) dV + Q_window(V, outer) + Q_logic + Q_clock | C_p from the core deck's admittance from the rail to the core's and the bias's supply, all slices on and off; Q_window from a 1 mV staircase of the rail at each setting of outer; Q_clock from the converter deck |
| slice control's charge | Q_logic = Q_quiet + q_flop (flops toggled at the edge) | the gate netlist on the kit's transistors through a wake-up, a step and a quiet spell (`benches/model_logic.sp`), with the toggles of the RTL on the same inputs (`model/control_tb.sv`) |

`model/rind_flash_tb.sv` runs the model on the tone bench's tone, on a DC input, or on a ramp, and
writes one record a cycle. `python3 -m model.bench corners` (bench `model_corners`, every corner)
makes the block runs, writes `rind_flash_model.par` in its run folder and runs three cases: the
tone, a wake-up from reset and a wake-up with a count of 16 held into it, both with a DC input in
the middle of code 12. `python3 -m model.bench model` (bench `model`, at tt) makes the same runs
and, beside them, the tone bench's own deck on the kit's transistors with the slice control's gate
netlist, and prints the distance between the two attenuations (`model.attenuation_error_db`).

The model's figures beside the transistors' (the model benches at every corner, and the tone on
the transistors with the extracted core; the run is named under Results):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| count at ready in the tone, model (transistors) | 14 (12) | 14 (16) | 11 (12) |
| attenuation, model (transistors) | 47.9 (38.1) dB | 33.7 (38.7) dB | 50.9 (40.8) dB |
| attenuation with the model's count held at the transistors' | 39.4 (38.1) dB | | |
| rest with the model's count held at the transistors', model (transistors) | +0.9 (-0.6) mV | | |
| SNDR, model (transistors) | 24.7 (24.7) dB | 24.5 (24.5) dB | 24.6 (24.6) dB |
| supply power, model (transistors) | 1.98 (1.83) mW | 1.30 mW | 2.70 mW |
| wake-up from reset, model (transistors' first wake-up) | 46 (47) cycles | 58 (60) cycles | 49 (50) cycles |
| wake-up with a held count of 16 | 60 cycles | 51 cycles | 78 cycles |

The supply charge that varies with the code comes from the window comparator, the slices and
paths that do not go through the rail's rest. The rail follows the converter's charge through the
bleed loop's droop, the slices' current falls 6.7 uS a slice as the rail rises (tt), and the
window's latch draws a little more charge the nearer the rail lies to one of its thresholds: with
its latch tail at 1u/0.5u, 569.7 fC a decision at 0.897 V against 567.5 fC at 0.905 V with the
outer taps at tt, where the first latch tail gave 721.9 and 714.0 fC. The attenuation therefore
depends on where the rail rests, and so on the count at which the count search stops. That stop is
decided by window samples within a millivolt or two of the lower inner threshold, in the model as
on the transistors, and the model stops at other counts than the transistors at tt and ss_cold. The
model bench therefore compares the two attenuations and rests with the model's count held at the
one that the transistor tone reached (12 at tt), and prints the free-running model's figures
beside them.

### Attenuation at every count that can rest

The count at which the loop rests decides the attenuation: at the bottom of the inner window the
bleed carries a slice or two, the loop holds the rail loosely, and the rail follows the
converter's charge more. The `model_corners` bench therefore runs the model's tone with the count
held at each count from 1 to 16. A held count rests when ready rises and the window never reads the
rail outside its outer thresholds after it (where the slice control would step the count). A count
that does not rest as it is gets its rest point moved, as an offset of the OTA would (the model's
`rest_shift`), by the least shift within three sigma of the OTA's and the window's mismatch with
which it rests; the sigmas are taken at their limits, 2 and 1 mV, so the shift reaches 6.7 mV. The
bench prints the lowest attenuation over the counts that rest, which the row
model_attenuation_any_count holds at 26 dB or more at every corner (model, the CI run named under
Results):

| Corner | Counts that rest, attenuation (rest point moved by) | Worst |
|---|---|---|
| tt | 11: 31.2 dB; 12: 39.4; 13: 44.5; 14: 47.6; 15: 48.6; 16: 47.0 (-1.3 mV) | 31.2 dB at 11 |
| ss_cold | 13: 28.8 dB (+2.1 mV); 14: 33.7; 15: 39.8; 16: 42.4 | 28.8 dB at 13 |
| ff_hot | 9: 31.9 dB (+2.9 mV); 10: 43.8; 11: 51.0; 12: 53.5; 13: 50.4 (-0.8 mV); 14: 50.8 (-5.9 mV) | 31.9 dB at 9 |

Every other count either never reaches ready or, once ready, lets the rail leave the outer window,
where the slice control steps the count: below the lowest count in the table the slices cannot
feed the converter with any bleed to spare, and the rail sags.

`make rest-sweep` (outside CI) runs the tone bench on the kit's transistors with the extracted core
at the counts that rest at ready at tt, and at the worst count of ss_cold and ff_hot with its rest
point moved into the window. Each case is a copy of the project with the count held by
`tests/cases/rest_count.patch` and the OTA's reference moved by `tests/cases/rest_shift.patch`,
never the product, and the model's tone runs at the same count and shift on the corner's
parameters in `tests/cases`. "Largest deviation" is the rail's largest distance from 0.90 V in the
transistors' record, and "window outside" counts the model's cycles after ready in which the window
read the rail outside its outer thresholds:

| corner | count | rest shift | transistors: attenuation | rest | largest deviation | model: attenuation | rest | window outside | model - transistors: attenuation | rest |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | +0.0 mV | 33.6 dB | -6.4 mV | 12.1 mV | 31.2 dB | -5.2 mV | 0 cycles | -2.4 dB | +1.2 mV |
| tt | 12 | +0.0 mV | 39.1 dB | -0.5 mV | 5.9 mV | 39.4 dB | +0.9 mV | 0 cycles | +0.4 dB | +1.4 mV |
| tt | 13 | +0.0 mV | 40.3 dB | +4.2 mV | 10.2 mV | 44.5 dB | +5.7 mV | 0 cycles | +4.1 dB | +1.5 mV |
| tt | 14 | +0.0 mV | 39.8 dB | +8.3 mV | 14.1 mV | 47.6 dB | +10.0 mV | 0 cycles | +7.7 dB | +1.6 mV |
| tt | 15 | +0.0 mV | 39.1 dB | +12.2 mV | 17.9 mV | 48.6 dB | +14.0 mV | 0 cycles | +9.5 dB | +1.7 mV |
| ss_cold | 13 | +3.0 mV | 30.5 dB | -4.7 mV | 10.3 mV | 29.0 dB | -4.4 mV | 0 cycles | -1.6 dB | +0.3 mV |
| ss_cold | 14 | +0.0 mV | 35.0 dB | -2.1 mV | 6.4 mV | 33.7 dB | -1.3 mV | 0 cycles | -1.3 dB | +0.8 mV |
| ss_cold | 13 | +0.0 mV | 23.8 dB | -7.1 mV | 12.7 mV | 7.0 dB | -7.1 mV | 45 cycles | -16.8 dB | +0.0 mV |
| ff_hot | 10 | +0.0 mV | 42.0 dB | -1.8 mV | 9.5 mV | 43.8 dB | -0.1 mV | 0 cycles | +1.8 dB | +1.7 mV |

These cases ran on the working tree that became commit 259e5fc, each on one ngspice thread (25 to
28 CPU minutes a case, 42 at tt's count of 11, which reached ready only after 184 cycles), and the
table was written again with `--reuse` once the model's parameters in `tests/cases` were final.
The row ss_cold 13 without a shift is not a rest: the rail sags past the outer threshold after
ready (largest deviation 12.7 mV, and 45 cycles outside in the model), where the product steps the
count up by two; it is shown because the transistors' record of it made the criterion. At ff_hot
the worst count, 9, needs its rest point moved by about 5 mV on the transistors; the case at +5.0 mV
stopped at 157 ns on "timestep too small" at node refp, and the case at +4.5 mV (the one in the
Makefile), run at the lowest priority beside CI, reached signoff's 115-minute time-out with about
20 CPU minutes done, so ff_hot's worst count has no transistor figure yet (listed in
`signoff/pending`). Every transistor figure in the table of a count that rests is 26 dB or more; the stretch level
of 32 dB is missed only at ss_cold's count of 13 moved by +3.0 mV (30.5 dB).

The model stays within 3 dB of the transistors at tt's counts of 11 and 12 and at ss_cold, but
gives 4.1, 7.7 and 9.5 dB more at tt's counts of 13, 14 and 15: the transistors level off at 39 to
40 dB from a count of 12 on, about 1.2 fC RMS at the pin that does not depend on the count, and the
model lacks whatever sets it (listed in `signoff/pending`). The model also rests 0.3 to 1.7 mV
above the transistors at the same count.

### Full-scale range

The tone at -1 dBFS peaks at 267.3 mV differential, 4.8 mV beyond the ideal end thresholds of
+/-262.5 mV, yet the transistor tone gives no code 0 or 15 at any corner. The converter's DC
staircases show why: the end thresholds already lie outside at DC, at -266.3 and +267.8 mV at tt,
-264.8 and +269.3 mV at ss_cold and -266.3 and +266.3 mV at ff_hot (each within 0.75 mV, the half
step of the end staircases). The ladder's end taps, read at the sampling edges, sit 2.7 and 4.0 mV
above their ideal levels at tt, which accounts for about 1.3 mV of the spread, and the rest lies in
the end comparators themselves. Near Nyquist the full scale grows a little more: the pins see
99.93% of the source's amplitude in the transistor tone at tt, and the comparators' input low-pass
(180 ps at tt, 240 and 220 ps at ss_cold and ff_hot, fitted to the tone's decisions) passes 99.4%
(98.9 and 99.1%), so at 98.4 MHz the end thresholds stand at about -268 and +270 mV referred to the
source at tt, beyond the tone's peak.

### Long records

Records too long for CI run on the model with the parameters of tt (`make linearity` and `make
spectrum`, which first run the `model_corners` bench at tt; figures of the run on the working tree
of commit d928182 with the fix of commit bb60b7b, whose model gives the same records as the
committed one):

| Record | Figure |
|---|---|
| DNL and INL, slow ramp at 64 samples a code, comparator offsets drawn with the offset bench's sigma at tt (5.27 mV) under seeds 1 to 100; INL against the line through the end transitions | worst DNL 0.83 LSB (median over the seeds 0.37 LSB); worst INL 0.57 LSB (median 0.33, 95th percentile 0.49, standard deviation 0.09 LSB); gain of the end-point line 1.016 (median) |
| 4,096 coherent samples at -1 dBFS, 3.27 MHz (bin 67), no mismatch | SNDR 24.2 dB, SFDR 35.0 dB |
| 4,096 coherent samples at -1 dBFS, 98.49 MHz (bin 2017), no mismatch | SNDR 24.6 dB, SFDR 33.8 dB |

The median end-point gain of 1.016 is the full scale set wide by the end thresholds (see above).
An ideal 4-bit quantizer gives about 24.8 dB at -1 dBFS over a long record.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice with its XSPICE code models and its d_cosim
library for Icarus Verilog (`ivlng`), Icarus Verilog, xschem, Yosys, Magic, Netgen, KLayout, the
stock OpenROAD flow under `FLOW_HOME` with OpenROAD, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off.

Run the tone at the typical corner, which prints its figures:

```
make tone
```

Run the tests of the measurements:

```
make test
```

Run the slice control's logic bench and reset test, and take it through the stock OpenROAD flow,
each of which prints its figures:

```
signoff sim signoff/rind_flash.toml logic flow
```

`make all` netlists the schematics, synthesises the slice control, and draws and extracts the
core into `build/`. `make crossed`
runs the short benches at four crossed corners (slow and cold at 1.32 V, fast and hot at 1.14 V,
and each process with the other extreme of the passives) and the whole-IP wake-up at fast and hot
at 1.14 V, outside CI; their figures are recorded in `doc/design_notes.md`.
`signoff sim signoff/rind_flash.toml BENCH --corner CORNER` runs one bench at one corner, and
`make signoff` runs every check as CI does.

To use the model in your own simulation, first write its parameters for a corner, which runs the
`model_corners` bench at that corner and leaves the file in its run folder:

```
make model-parameters
```

This writes `build/model/tt/spec/model_corners/tt/rind_flash_model.par`. Compile
`model/rind_flash_model.sv` and `rtl/slice_ctrl.sv` with your testbench, and give the file's path
in the model's `PARAMETERS`. The parameters hold one corner's supply, and the model warns at enable
when its supply input differs from it by more than 1%. `make linearity` and `make spectrum` run the long records
below on the parameters of tt.

The logic bench reads the model's parameters of all three corners from `tests/cases`. After a
change to a block that the model characterises, write them again, which runs the model_corners
bench at the three corners side by side (9 min 24 s of wall time and 68.6 CPU minutes here, on the
working tree of the commit that cut the converter deck into pieces):

```
make logic-parameters
```

## Layout

![sa_core layout](doc/sa_core_layout.png)

The core (sa_core: the 16 slices, the CHARGE boost, the bleed with its hold switch, the discharge
device, the OTA with its divider and compensation capacitor, and Crail) is drawn by
`layout/sa_core.tcl` in Magic with the kit's own device generators, and `make layout` writes it
to `build/layout/sa_core.gds`. It measures 302.2 by 410.7 um (124,114 um2), most of it the rail
capacitor. It is clean in the kit's KLayout DRC deck and matches `schematic/sa_core.sch` in netgen
LVS, with every port labelled on metal in the top cell in the schematic's order
(`signoff/sa_core.toml`, kind analog). The picture is made by `make plots-layout`
(`layout/render.py`, KLayout in batch mode).

| Part | Placement |
|---|---|
| slices | one slice cell placed 16 times in a row, 10 um apart, slice 0 at the left. Each source device is split into two rows of 13 fingers. vbp runs between the two source rows and vbc along the switch row, so neither runs beside the rail strap |
| boost | at the right end of the slice row, beside the rail bridge |
| bleed and hold | two rows of 52 fingers at the left of the loop part, under its rail strap, in an NWell tied to the rail |
| OTA | load pair as 22 two-finger units in the order DOOD with a dummy at each end; input pair as 10 units in the order ABBAABBA with a dummy at each end |
| divider | eight rppd bars side by side in one orientation (dummy, top resistor, five bottom resistors, dummy) |
| gain resistor | 32 rsil bars of 50 um in series |
| Crail | 15 cap_cmim units of 73 by 73 um (5,329 um2) in a 4 by 4 grid above the parts, bottom plates joined on Metal5 at vss, top plates on one TopMetal1 sheet that a TopMetal1 riser joins to the rail strap between the two parts |

Magic's sg13g2 generator stops the cap_cmim at 30 um, so the Crail units are painted with the
generator's own layers and enclosures. Magic writes rppd without the EXTBlock layer that the kit's
rules expect, and `layout/extblock.py` adds it over each rppd body after Magic has written the
GDS.

The rail and vdd straps of the slice row are Metal4 and Metal3, 9 um wide and 174 um long
(1.7 ohm at 0.088 ohm a square). In CHARGE, 16 slices at ff_hot (126 uA each in the loop bench)
feed 2.0 mA along the rail strap, and the boost's 1 mA enters beside the bridge, so the far end of
the strap lies about 1.7 mV from the bridge (half of I times R for a current spread along the
strap). The loop part's rail strap is 20 um wide (0.49 ohm over its 112 um) and carries the bleed's
1 mA at most, about 0.5 mV. The vss straps are Metal3, 6 um wide, and carry the bleed current and
little else; from the bleed to the vss pin on the slice row's strap they drop at most 2.6 mV,
with the Metal5 risers and the Crail's bottom plates in parallel. These are estimates from the
kit's sheet resistances, not an extraction of resistance.

### Extraction

Magic extracts each finger of a multi-finger device as a device of its own, and a whole-IP bench's
CPU time follows its device instances. The benches therefore simulate the project's own
extraction, which `layout/extract.tcl` writes with Magic's `ext2spice merge aggressive`, so that
the fingers of each device fold back into one instance with a multiplier. Each MOS gets
pre_layout=0, so that the model takes the drawn junctions, and each poly resistor's body, a
node of Magic's that only capacitors touch, gets 1e15 ohm to vss so that the operating point
is not singular. Magic writes the capacitors in another order on each run, and a capacitor's two
nodes may come either way round, which moves the whole-IP figures by a few tenths of a dB through
the solver's numerics, so the script puts each capacitor's nodes in order and then sorts the
capacitors; `tests/test_layout.py` draws and extracts the core twice and compares the two netlists
byte for byte. `signoff/rind_flash.toml` names this netlist with `extracted`, and signoff checks
that it matches the schematic and holds Magic's capacitance.

| Netlist of sa_core | MOS instances | Other devices |
|---|---|---|
| schematic | 77 | 9 (7 resistors, 2 MIM devices) |
| Magic's extraction, as signoff's own lvs and pex read it | 841 (833 fingers and 8 dummy fingers) | 56 (32 rsil bars, 8 rppd bars, 16 MIM units) and the wiring capacitance |
| merged, as the benches simulate it | 79 (77 and the two dummy groups) | 56, and 792 capacitors (1,677 fF, all of Magic's) |

Before the rest of the core was drawn, the first layout of the slice row with the boost was
extracted both ways and put under the schematic's loop devices, and the first 60 ns of the tone
at tt were timed on one ngspice thread each: 281 s with the schematic, 267 s with the merged
slices (67 instances) and 360 s with Magic's unmerged slices (665 instances), which is 28% more.

The loop bench on the extracted core (`signoff run signoff/sa_core.toml`) gives these figures,
beside the schematic's:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase margin, extracted core (schematic) | 83.9 (83.4) degrees | 88.4 (88.2) degrees | 78.9 (78.1) degrees |
| capacitance from the rail to vdd-side nodes, extracted core (schematic) | 808 (730) fF | 1,024 (939) fF | 698 (620) fF |

With the extracted core, the start-up bench's operating point at ss_cold converges only through
ngspice's transient fallback (gmin and source stepping fail, and no node is named singular), where
the schematic's converges directly; signoff notes it, and the start-up row is met (81.3 ns).

The wiring adds about 80 fF from the rail to vdd-side nodes. Most of it lies inside the
cascodes, whose drain (rail) and source stripes alternate along each device (7.6 fF a slice in
the extraction), and the rest is the rail strap over the cascode gate lines and the vdd feed of
the switch row.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V | supply pin whose current must not reveal the codes |
| inp, inn | input | 0.6 V common mode, up to 0.6 Vppd | analog input, driven through 50 ohm per side |
| refp, refn | input | 0.75 V, 0.45 V | ladder ends; refp also sets the rail |
| clk | input | 0 to vdd, 200 MHz | sample clock |
| en | input | 0 to vdd | 1 runs, 0 powers down and holds the slice count |
| rst_n | input | 0 to vdd | reset, active low, sets the slice count to 12 |
| code0 to code3 | output | 0 to 0.90 V | binary code, code0 the LSB |
| ready | output | 0 to vdd | high once the rail is in its window and the codes are valid |

The code is registered on the rising edge of clk. The code of a sample taken at one rising edge
is captured by the output register at the next rising edge, so the latency is one cycle, counted
to the capturing edge. No code counts before ready rises.

You must receive code0 to code3 in a 0.90 V domain, or with logic whose supply is not the IP's
vdd pin. A 1.2 V receiver on vdd draws a static current from each high bit and reveals the Hamming
weight of the code. The testbenches load the code with flip-flops on a separate 0.9 V supply.

## Operation

After reset the slice count is 12. When en rises, the slice control synchronises it in two cycles
and starts the bias (BIAS, 12 cycles). In CHARGE it turns on all 16 slices and a boost PMOS of
about 1 mA, with the converter clock stopped and the bleed held off, until the window no longer
reads low. It then reloads the held count and starts the converter, and SETTLE waits a fixed 12
cycles, in which no sample steps the count or counts towards ready. In TRACK the count steps by +2
on a sample below the window and by -1 on one above it. Before ready each step is followed by 6
cycles of lockout, long enough for the rail to enter the inner window after a +2 step at ss_cold.
On the fourth consecutive sample inside the window the slice control moves the window's preamp
gates from the inner to the outer taps (output outer), locks out 2 cycles while they settle, and
raises ready as that lockout ends. After ready each step is followed by 8 cycles of lockout, and
the count changes only on a sample outside the window. When en falls, ready falls with the bias,
the rail is discharged and the count is held for the next wake-up.

| Phase | Cycles |
|---|---|
| synchroniser | 2 |
| BIAS | 12 |
| CHARGE, N low samples | N + 2 |
| SETTLE | 12 |
| each step before ready | 7 |
| in-window samples for the outer taps | 4 |
| outer taps to ready | 2 |

The window samples the rail at the falling edge of clk, where the rail has recovered from the
converter's burst, and the slice control registers each decision once, at the next rising edge.
Every change of phase, step and count of in-window samples is decoded from those registered
copies, one cycle later, so a decision that is still resolving at the capturing edge is read the
same way by every flop. A combination of the phase flops outside the four phases, which only an
upset can leave, goes to SETTLE at the next edge. Before ready the window uses inner thresholds of
0.897 V and 0.913 V, and from the outer output on the outer thresholds of 0.889 V and 0.921 V. The
rail's rest point rises with the bleed current, because the bleed loop has a low DC gain on
purpose, so the inner window corresponds to about 2 to 6 slices of bleed current. Every record
therefore starts with bleed current in hand both ways, and a load change of about 2 slices either
way is absorbed before the count moves.

From ready on, while the count holds, no timer runs and no tap moves, so the slice control draws
the same charge from vdd in every cycle. SETTLE is long because of the window, not the rail: CHARGE
ends about three cycles after the rail crosses 0.897 V (the preamp lags the ramp by a cycle, and the
decision is registered), the rail overshoots to about 1.1 V (1.25 V at ff_hot), and after the bleed
has drained it the window still reads the rail high for up to about 6 cycles at ss_cold.

## Blocks

| Block | Source | Domain |
|---|---|---|
| ladder | `schematic/ladder.sch` | refp to refn |
| comparator | `schematic/comparator.sch` | rail |
| encoder | `schematic/encoder.sch` | rail |
| sa_core | `schematic/sa_core.sch`, drawn by `layout/sa_core.tcl` | vdd to rail |
| window | `schematic/window.sch` | vdd |
| bias | `schematic/bias.sch` | vdd |
| clock | `schematic/clock.sch` | rail and vdd |
| slice_ctrl | `rtl/slice_ctrl.sv`, synthesised by `syn/slice_ctrl.ys` | vdd |
| converter array | `spice/converter.spice` | rail |
| top level | `spice/rind_flash.spice` | all |
| real-number model | `model/rind_flash_model.sv`, with `rtl/slice_ctrl.sv` | all |

The leaf blocks are xschem schematics, netlisted with the kit's xschemrc. They are the sources of
record and are edited in xschem or as text. sa_core is drawn with wires, its slices as instance
arrays (MSRC[0:15] and so on, with nets x[0:15] and g[0:15]), and netgen matched its netlist with
the earlier one before the layout was drawn. The other leaf schematics were typed out from device
lists by small one-off scripts that placed each device, its labels and its sizing note, and those
scripts are not kept. The levels above the leaves are SPICE with estimated wire loads (the kit's
`cparasitic`) for the wires between blocks, and every bench simulates sa_core from its extraction. The slice control is synthesised with
Yosys to the kit's standard cells, and `syn/json_to_spice.py` writes its gate netlist as a SPICE
subcircuit of the kit's cells (1,442 transistors, 28 of them flip-flops of 32 transistors). The
tone runs that subcircuit on the kit's transistors, because the logic draws from the supply pin
whose charge the attenuation and power rows read. Its supply comes through its own strap
(`rlogic`, 0.2 ohm, as the rail strap is kept for the converter), so that the tone also prints
the logic's own draw. The wake-up bench, none of whose figures reads the supply pin, runs the same
gate netlist as an event model instead: Yosys flattens it with each cell's function from the
kit's Liberty file, Icarus Verilog compiles it with `spice/slice_ctrl_event.sv`, which delays each
output by 0.3 ns, and ngspice's d_cosim runs it between bridges at half the supply
(`spice/slice_ctrl_event.spice.in`).

### Logic bench

The slice control is verified by a self-checking bench around the real-number model
(`benches/logic_tb.sv`), which the `logic` bench runs in Icarus Verilog on the RTL and again on
the gate netlist with the kit's cell models (`python3 -m model.logic`). The model is the plant: its
rail, bleed loop and window give lo and hi from the slices that the control turns on, with the
parameters of each corner read from `tests/cases`. Beside the model runs a
reference of the operation described under Operation. At each rising edge it takes the decisions
and en that the control captures, and 1 ns after the edge it compares every output with every state
that the operation allows. A decision captured as unknown, or marked as changing at the edge,
splits the reference both ways, and the next outputs decide which way the control went. Each case
also makes its own checks:

| Case | Corners | What it checks |
|---|---|---|
| wake | tt, ss_cold, ff_hot | wake-up from reset at the corner's loads: ready after SETTLE and four samples inside the inner window, outer two edges before it, ready and its code within 80 cycles, no flop toggling after ready while the samples stay in the window, no step and every code within 1 LSB over 128 cycles |
| reload | tt | a load of 2.5 slices after ready steps the count up and the count then holds; power-down removes the load, and the next wake-up reloads the stepped count at SETTLE and searches from it |
| high | ff_hot | a load of 16 slices drives the count to 16, where it stays; the next wake-up without the load holds a count that is too high, searches down only until the rail is in the window, and reaches ready within 80 cycles |
| low | ss_cold | a feed of 30 slices into the rail drives the count to 1, where it stays; the next wake-up holds a count that is too low and searches up |
| slow | ss_cold | a load through CHARGE that the slices and the boost barely overcome, so that CHARGE lasts over 40 cycles and ends only on the window |
| split_a, split_b | tt | the phase flops forced just after the edge that ends CHARGE to on=1 with boost and converting both 0 or both 1; the next edge goes to SETTLE and the reference finds the expected way out |
| unknown_lo | tt | lo unknown from 0.2 ns before to 0.2 ns after the edge that ends CHARGE; every output known again and ready risen |
| resolve_0, resolve_1 | tt | the same unknown lo with the lo flop's output forced to 0 or 1 just after the edge, as a flop that captures a resolving decision settles within the cycle |
| glitch | tt | pulses on en shorter than a cycle, high and low, across a rising edge and between two |
| en_fall | tt | en falling in BIAS, CHARGE, SETTLE, TRACK, a lockout before ready, between outer and ready, and after ready, each followed by a wake-up with the count held |
| reset | tt | rst_n asserted after ready and in CHARGE: every output that of OFF at once, and the next wake-up from a count of 12 |
| interrupted | tt | decisions forced from SETTLE on: samples outside the window through SETTLE, then a run of in-window samples broken by a sample above and one below; no step in SETTLE, and ready exactly after four in-window samples that follow the last lockout |
| edge | tt | after ready, decisions that change 2 ps before, at and 2 ps after the capturing edge, and 400 samples of a seeded random walk of the rail's side |

The reset test (`benches/logic_reset_tb.sv`) powers the control up with every flop and input
unknown, asserts rst_n, releases it with en low and lo and hi still unknown, wakes the control,
and asserts rst_n once more while it converts. It counts every output bit that is unknown at any
edge from the first assertion of rst_n on.

On the gate netlist the unknown_lo case is a listed miss in `signoff/pending`. The cell models
carry the unknown into the timer and, through the mapped next-state logic, into the count, and
cannot merge its two real outcomes (SETTLE one edge apart), so enables stay unknown and ready never
rises. The RTL passes that case, and the gate netlist passes it when the lo flop resolves either way.
The bench prints the miss's failed checks as `logic.listed_miss_failures`, apart from
`logic.failures`, which the logic_bench row holds at zero. `tests/test_slice_ctrl.py` checks that lo
and hi each drive the D pin of exactly one flip-flop of the gate netlist.

The `logic` bench runs once, at no corner, and cannot make the model's block runs of all three
corners in its time, so it reads parameter files that `make logic-parameters` writes into
`tests/cases` from the model_corners bench at each corner. The committed files come from
model_corners runs on the working tree of the commit that cut the converter deck into pieces; their
parameters differ from those of the circuit of commit e5d5f02, whose model figures equal those of
the CI run of commit e9052d6 (45.9, 27.2 and 48.1 dB of model attenuation), by at most 0.2% in the
charge of a flipped decision, in the ninth decimal of the current's shape, and at ss_cold by one step of
comparator 6's staircase (its threshold from -1 to +1 mV from ideal), because each piece starts from
its own operating point. They must be written again after a change to a block that the model
characterises.

In the run named under Results the wake-ups from reset reached ready at counts of 12, 14 and 11
at tt, ss_cold and ff_hot, as on the transistors, with ready and its code after 45, 57 and 48
cycles. The held count of
16 at ff_hot searched down to 11 and reached ready after 76 cycles. Two of its samples in SETTLE
read below the window while the fully driven bleed undershot after the CHARGE overshoot, which
SETTLE ignores. The held count of 1 at ss_cold climbed to 16 and stepped back to 15 (104
cycles). The whole bench takes about one CPU minute.

### Flow

The slice control goes through the stock OpenROAD flow with the kit's sg13g2_stdcell library by
`flow/run.sh`, with its configuration and constraints in `flow/`. The clock runs at 200 MHz, lo and
hi arrive 2.5 ns after the rising edge (the window decides at the falling edge), en and rst_n are
false paths, and every output drives 0.02 pF. The flow repairs at its slow and fast library
corners, and the script then times the routed layout with one corner loaded at a time and a 5%
derate on early and late paths. Outputs stay in `build/flow`.

| Figure | Value |
|---|---|
| die | 119.04 by 117.18 um, core 84.48 by 79.38 um |
| cells | 179, 2,687 um2 (40% of the core), and fillers |
| detailed-routing violations | 0 |
| worst slack, slow corner | 0.298 ns (hold, en_meta to en_sync); setup 2.54 ns |
| worst slack, fast corner | 0.126 ns (hold, the same path); setup 2.52 ns |

Both slacks use the flow's typical RC extraction at each library corner. The flow takes about
100 s of wall time on one thread.

## Testbenches

| Bench | Deck | What it does |
|---|---|---|
| tone | `benches/tone.sp` | whole IP with the slice control on the kit's transistors, reset, wake-up, 128 cycles of a 98.4375 MHz tone at -1 dBFS after ready |
| wakeup | `benches/wakeup.sp` | whole IP, wake-up with a DC input in the middle of code 12, a rail load that rises after ready until the count steps up and then holds, power-down with the load removed, and a second wake-up with the stepped count |
| offset | `benches/offset.sp` | one comparator at tap 1 with a slow input staircase, run over 30 mismatch seeds |
| window | `benches/window.sp` | the four window thresholds, each found by bisection on a static rail inside one run, over 30 mismatch seeds |
| loop | `benches/loop.sp` | sa_core with bias and a DC load, loop broken at the OTA output at 0.1, 3 and 8 slices of bleed, and the rest point swept from 0 to 10 slices of bleed |
| startup | `benches/startup.sp` | bias with sa_core as its load, enable step and 10 us supply ramp, and the boost switched while the rail ramps |
| model_corners | `python3 -m model.bench corners` | block runs of the converter, the core with the bias, the window and the slice control at the corner (`benches/model_*.sp` and the window bench), the model's parameters, the model's tone and two wake-ups, and the model's tone at every count that can rest at ready |
| model | `python3 -m model.bench model` | the same at tt but the counts, with the tone bench's deck on the kit's transistors beside them, and the model's tone again at the transistors' count, whose attenuation and rest it compares |
| logic | `python3 -m model.logic` | the slice control's bench around the model and its reset test, on the RTL and the gate netlist (see Logic bench), at no corner |
| flow | `bash flow/run.sh` | the slice control through the stock OpenROAD flow, timed at its slow and fast library corners (see Flow), at no corner |

The tone and wakeup benches write their waveforms to the run folder, and the measurements in
`measure/` compute the figures from the raw time points. Per-cycle charges are integrated from one
rising clock edge to the next with the trapezoidal rule. The converter's charge is the current
through the rail strap `rstrap`, and the supply charge is the current into the vdd pin. The
largest code error compares each code with an ideal quantizer of the input at its clock edge plus
an aperture delay, which is fitted between 0 and 1 ns and printed.

The tone bench runs the wake-up at reltol 1e-3 and switches to 2e-4 with KLU when ready rises,
and it ends 131 cycles after ready. At tt, with the slice control as kit cells, the record at
2e-4 gave 28.54 dB of attenuation and 4.37 fC of supply spread, against 28.45 dB and 4.39 fC at
1e-4 (runs of the circuit before the slices and the window's divider changed). The wake-up bench
runs at reltol 1e-3 with KLU throughout and ends 12 cycles after the second ready; its figures at
tt were the same at reltol 5e-4 in runs of an earlier version of the circuit. Both benches time
their load, power-down and end from ready with bench integrators, so that no corner simulates idle
cycles.

The wake-up bench sets `.option xtrtol=7`. Any XSPICE device in a deck, here the slice control's
bridges and d_cosim, makes ngspice cut trtol from 7 to 1 for the whole run (its log says "Reducing
trtol to 1 for xspice 'A' devices"), and `.option trtol` does not undo it. The tone has no XSPICE
device and keeps the default of 7, with which its tolerances were chosen.

At its end each whole-IP bench prints ngspice's elapsed time and, from `ps`, the CPU time of every
ngspice run on the machine; its own line names its deck. CPU time on one ngspice thread on this
machine of eight cores:

| Bench | CPU time |
|---|---|
| tone, whole IP with the slice control on the kit's transistors | 38.5, 40.6 and 37.2 min at tt, ss_cold and ff_hot with the extracted core, in the CI run named under Results; 43.4, 44.5 and 41.6 min in the CI run of commit 50bc2c5; 60.2, 62.4 and 59.0 min in the CI run of commit 4c03e2a; 41.6, 43.4 and 39.7 min in the CI run of commit e9052d6; 35.4, 37.3 and 33.8 min in the CI run of commit 0cb7d84; 52.2, 54.2 and 50.8 min for the same simulations in the CI run of commit 60bb0a2; 50.5, 53.2 and 49.4 min with the schematic core in the CI run of commit fb67371 |
| wakeup, whole IP with the slice control as an event model | 7.8, 7.9 and 7.2 min with the extracted core in the CI run named under Results; 9.4, 10.0 and 9.5 min in the CI run of commit 50bc2c5; 13.5, 15.0 and 13.6 min in the CI run of commit 4c03e2a; 8.5, 9.1 and 8.2 min in the CI run of commit e9052d6; 7.5, 7.6 and 7.1 min in the CI run of commit 0cb7d84; 11.6, 12.0 and 11.2 min in the CI run of commit 60bb0a2; 10.7, 11.2 and 10.7 min with the schematic core |
| model_corners, block runs and the model at one corner | the model's tone at every count that can rest adds 1.5 min at each corner (about 50 runs of the model, a second or two each); 19 min of wall time at each corner in the CI run of commit 50bc2c5, its runs at nice 10 beside the transistor tones, and 10 min 27 s for all three corners in the ladder fault after the spec check; 5 min 44 s of wall time and 24.3 CPU min at tt alone in `signoff sim` on the working tree of commit 50bc2c5, which cut the converter deck into four pieces run side by side, the pieces 3.8 to 5.5 min of ngspice's analysis each; before, 18 to 20 min of wall time at each corner in the CI run of commit e9052d6, of which the converter deck in one piece took 13 to 14 min (13.4, 14.0 and 13.0 CPU min) and the model's three cases a few seconds |
| model, at tt | the transistor tone took 38.5 CPU min in the CI run named under Results; 41.0 CPU min in the CI run of commit 50bc2c5, starting about 9 minutes after the tone bench's runs, and its block runs ended 10 minutes before it; 58.3 CPU min in the CI run of commit 4c03e2a, and the bench 43 min of wall time with a transistor tone of 41.7 CPU min in the CI run of commit e9052d6, the tone running beside the block runs |
| offset, one seed | 17 s |
| window, one seed of four thresholds | about 20 s |
| loop | 5 s |
| logic, every case on the RTL and the gate netlist | about 1 min |
| flow | about 100 s |
| startup, three cases | about 30 s |

The budgets are 80 CPU minutes for the tone and 40 for the wake-up at every corner. The same
simulations took a third less CPU time in one CI run than in the one before it, so this machine's
speed varies from run to run by more than the extraction costs. In the two runs closest in speed,
the extracted core took 2 to 4% more than the schematic core in the tone and 5 to 8% more in the
wake-up (CI runs of commits 60bb0a2 and fb67371), within the tenth that the merged extraction is
meant to keep. The tone has 2,633 transistors, of which the slice control's kit cells are 1,442, and
device evaluation takes about 91% of its time. A leaner gate netlist was sought and not found: the
28 flip-flops are 896 of the slice control's transistors, and the best synthesis script saved 1.8%
(see `doc/design_notes.md`). CI prints nproc, its wall time and its total CPU time at its end: 60 min
34 s and 413.2 CPU minutes on eight cores for commit 523728a (spec check 46 min 53 s, faults 12 min
56 s; tone 38.5, 40.6 and 37.2 CPU min, wake-up 7.8, 7.9 and 7.2, the model bench's transistor tone
38.5); 62 min 34 s and 418.6 CPU minutes for commit 50bc2c5 (spec check 51 min 26 s, faults 10 min
27 s), and 63 min 48 s and 426.0 CPU minutes for commit aa4adf3 (spec check 51 min 25 s, faults
11 min 46 s; tone 42.8, 45.8 and 41.4 CPU min, wake-up 8.8, 9.0 and 8.7, the model bench's
transistor tone 43.4); 123 min 6 s and 591.8 CPU minutes for commit 4c03e2a, with the logic bench, the flow and the
logic fault, on a day when the same simulations took about 1.4 times as long (spec check 73 min,
faults 49 min, the ladder fault rerunning the model_corners bench, then one block run after another,
at every corner); 69 minutes 55 seconds and 389.6 CPU minutes for commit e9052d6, with the model
benches and the ladder fault; 38 minutes 9 seconds and 187.0 CPU minutes for commit 0cb7d84 and 55
minutes 25 seconds and 271.6 CPU minutes for commit 60bb0a2, before the model. In the run of commit
50bc2c5 the spec check ended with the model bench's transistor tone, which signoff starts after the
tone, offset and wake-up runs (about 9 minutes in), so the spec check's wall time is about that
tone's CPU time plus 9 minutes. Scaled by 1.4 for a day as slow as that of commit 4c03e2a, the same
run would take about 90 minutes, under the 95-minute target with little to spare; this is an
estimate from the two runs, not a run. A machine with two cores would take about three and a half
hours, past CI's limit of 120 minutes.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project, whose first lines say that it
is a deliberate test bug, and its row must then fail.

| Fault | Slip | Row that catches it |
|---|---|---|
| `tests/faults/ctop_to_vss.patch` | the divider's compensation capacitor tied to vss, in the schematic and the layout | phase_margin (23.6 degrees at tt) |
| `tests/faults/rail_riser_via.patch` | the rail riser's Via4 and TopVia1 left out of the layout | LVS of `signoff/sa_core.toml` |
| `tests/faults/count_cleared_at_power_down.patch` | the power-down branch of the slice control also loads the count's reset value, so a wake-up no longer reloads the held count | logic_bench: 14 failed checks, in the reload, high, low and en_fall cases on the RTL and the gate netlist (a scratch run of the bench on a patched copy) |
| `tests/faults/ladder_segment.patch` | the ladder segment R8 ten times too long (an exponent typed one too high) | model_sndr: the model's SNDR falls to 10.0, 11.6 and 10.0 dB at tt, ss_cold and ff_hot in the CI run named under Results |

## Open items

`signoff/pending` lists every row that is not met and every part of the design that is not built
yet, each with its reason. CI runs `signoff run` on every configuration in `signoff/` and prints
that list. Design failures met so far, with their causes and fixes, are in `doc/design_notes.md`,
and the review of the plan is in `doc/design_review.rst`.
