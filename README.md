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
  | boost             |  boost             +-------------+  ready   | outer  |
  +--------^----------+                          |                  +--------+
           | vbp, vbc, vbn                       +--> ready, conv_en
       +---+--+
       | bias |  (self-biased, start-up, power-down)
       +------+
```

## Results

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function: largest code error | 1 LSB | 1 LSB (aperture 0.82 ns) | 1 LSB (aperture 0.90 ns) | 1 LSB (aperture 0.66 ns) |
| sndr | 21 dB or more | 24.7 dB | 24.6 dB | 24.6 dB |
| attenuation | 26 dB or more (stretch 32 dB) | 37.8 dB | 37.4 dB | 39.1 dB |
| rail: largest distance from 0.90 V in the record | 30 mV | 14.3 mV (dip 5.2 mV, rest +8.5 mV) | 11.3 mV (dip 3.5 mV, rest +5.1 mV) | 15.8 mV (dip 7.2 mV, rest +10.0 mV) |
| count steps in the record | 0 | 0 (count 14) | 0 (count 16) | 0 (count 12) |
| power | 3.0 mW | 1.93 mW, without the logic's own 0.10 mW | | |
| correlation (stretch) | 0.1 | 0.074 (shuffled 95th percentile 0.172) | 0.110, missed (shuffled 95th percentile 0.178) | 0.179, missed (shuffled 95th percentile 0.176) |
| wakeup, larger of two wake-ups | 80 cycles | 45 cycles | 54 cycles | 43 cycles |
| settled code of both wake-ups against the ideal code | 0 LSB | 0 | 0 | 0 |
| count stepped by the load, and reloaded at SETTLE | 1 or more, 0 error | 12 to 14, 14 | 14 to 16, 16 | 11 to 13, 13 |
| rail through the load after ready | 30 mV | 21.8 mV | 22.3 mV | 23.7 mV |
| offset_sigma, 30 seeds | 8 mV | 5.27 mV | 5.03 mV | 6.75 mV |
| phase_margin, lowest of 0.1, 3 and 8 slices of bleed | 45 degrees (50 on the schematic) | 83.4 | 88.2 | 78.1 |
| OTA offset at the rail (rest point at 4 slices), sigma of 30 seeds | 2 mV | 1.51 mV | 1.47 mV | 1.66 mV |
| bleed at the lower and upper inner thresholds, and span, worst of 10 seeds | 1 or more, 7 or less, 2 or more slices | 1.77, 5.87, 3.26 | 1.45, 6.73, 4.00 | 2.07, 5.27, 2.60 |
| capacitance from the rail to vdd-side nodes | 1 pF (plan) | 730 fF | 939 fF | 620 fF |
| bias_startup | 100 ns | 46.8 ns | 86.7 ns | 25.5 ns |
| window thresholds, sigma of 30 seeds: outer lo, outer hi, inner lo, inner hi | 1 mV | 0.59, 0.78, 0.59, 0.79 mV | 0.56, 0.72, 0.55, 0.72 mV | 0.66, 0.90, 0.67, 0.93 mV |
| window thresholds, worst distance from nominal over 30 seeds | 3 mV | 1.66 mV | 1.73 mV | 2.40 mV |

Every figure above comes from the schematic, in the run of `.ci/run` in a clean clone of commit
7369094 with an empty HOME (eight cores, wall time 40 min 3 s), which ended SIGNOFF OPEN with
only listed items open. The run of commit 7daf12a, before the lockout as ready rises, gave the
same figures, except that the second wake-up at ff_hot stepped the count from 12 to 11 on the
first sample after ready (see Operation). The whole-IP benches run the slice control as an event model of its gate
netlist (see Blocks). The comparator's offsets come from the same run; the comparator has not
changed since commit f9bca70, whose run gave the same figures. The correlation is a stretch row,
which gates nothing: at ss_cold and ff_hot it is above 0.1, and at ff_hot just above the 95th
percentile of the same record with its codes shuffled, so over 128 cycles it is at the edge of
what chance gives. The loop bench also runs seeds 11 to 30 for the OTA's offset row: in three of
them at ss_cold (seeds 26, 28 and 30) the bleed at the upper inner threshold is 7.01 to 7.15
slices, above the 7 slices that the row asks of its 10 seeds, so a record there could start with
less bleed headroom than the row intends. No figure comes from an extracted layout, because the
core is not drawn yet, and none from the real-number model, which does not exist yet. The rows
that are not met, and the parts that are not built, are listed in `signoff/pending`, which CI
prints.

## Wake-up budget

The wake-up bench at each corner, first wake-up after reset and second wake-up with the count that
its load stepped, in cycles (schematic, the CI run named under Results):

| Phase | tt | ss_cold | ff_hot |
|---|---|---|---|
| synchroniser and BIAS, to the start of CHARGE | 13, 13 | 13, 13 | 13, 13 |
| CHARGE with 16 slices and the boost | 13, 11 | 19, 14 | 9, 9 |
| SETTLE and TRACK to ready | 12, 19 | 20, 19 | 19, 19 |
| count steps before ready | 0, 1 | 1, 1 | 1, 1 |
| count reloaded, count at ready | 12 to 12, 14 to 13 | 12 to 14, 16 to 15 | 12 to 11, 13 to 12 |
| wake-up figure (enable to the first valid code) | 40, 45 | 54, 48 | 43, 43 |

At ss_cold a count of 14 rests about 5 mV inside the lower inner threshold, so the count at ready
there depends on the path: the wake-up bench, with a DC input, reaches ready at 14, and the tone
bench, with its tone, at 16 (ready after 60 cycles). The lockout of 6 cycles after each step before
ready lets the rail enter the inner window after a +2 step before the next sample can step again.

The window's divider has no compensation caps: in a run of the window alone through the wake-up's
ramp to 0.96 V and back to 0.885 V, its gates were within 0.02 mV of their taps 55 ns after the
ramp at every corner, so CHARGE ends and ready is confirmed on the rail itself. With the first
divider the gates read the rail 13 mV high at that point at ss_cold (18 mV 5 ns after the ramp),
and ready was once confirmed with the rail at 0.883 V (see `doc/design_notes.md`).

## Rail budget

The tone bench prints the converter's dip below the rail sampled by the window, with the count
held through the record, and the rail's mean at the window's sampling instants.

| Term | tt | ss_cold | ff_hot |
|---|---|---|---|
| dip below the sampled rail | 5.2 mV | 3.5 mV | 7.2 mV |
| rest of the sampled rail from 0.90 V | +8.5 mV | +5.1 mV | +10.0 mV |
| largest distance from 0.90 V in the record | 14.3 mV | 11.3 mV | 15.8 mV |
| lowest rail with the rail resting at the lower outer threshold: 0.889 V less 3 sigma of the window (1.8, 1.7 and 2.0 mV) and the dip | 0.882 V | 0.884 V | 0.880 V |

The dip stays below 15 mV at every corner, so the lower thresholds stay at 0.889 V (outer) and
0.897 V (inner), and the budget closes within 20 mV of 0.90 V.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice with its XSPICE code models and its d_cosim
library for Icarus Verilog (`ivlng`), Icarus Verilog, xschem, Yosys and `signoff`, the project's
sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off.

Run the tone at the typical corner, which prints its figures:

```
make tone
```

Run the tests of the measurements:

```
make test
```

`make all` netlists the schematics and synthesises the slice control into `build/`. `make crossed`
runs the short benches at four crossed corners (slow and cold at 1.32 V, fast and hot at 1.14 V,
and each process with the other extreme of the passives) and the whole-IP wake-up at fast and hot
at 1.14 V, outside CI; their figures are recorded in `doc/design_notes.md`.
`signoff sim signoff/rind_flash.toml BENCH --corner CORNER` runs one bench at one corner, and
`make signoff` runs every check as CI does.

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
| sa_core | `schematic/sa_core.sch` | vdd to rail |
| window | `schematic/window.sch` | vdd |
| bias | `schematic/bias.sch` | vdd |
| clock | `schematic/clock.sch` | rail and vdd |
| slice_ctrl | `rtl/slice_ctrl.sv`, synthesised by `syn/slice_ctrl.ys` | vdd |
| converter array | `spice/converter.spice` | rail |
| top level | `spice/rind_flash.spice` | all |

The leaf blocks are xschem schematics, netlisted with the kit's xschemrc. They are the sources of
record and are edited in xschem or as text. Their first versions were typed out from device lists by
small one-off scripts that placed each device, its labels and its sizing note, and those scripts are
not kept. The levels above them are
SPICE with estimated wire loads (the kit's `cparasitic`). The slice control is synthesised with
Yosys to the kit's standard cells, and `syn/json_to_spice.py` writes its gate netlist as a SPICE
subcircuit of the kit's cells (1,324 transistors). The whole-IP benches run that same gate
netlist as an event model instead: Yosys flattens it with each cell's function from the kit's
Liberty file, Icarus Verilog compiles it with `spice/slice_ctrl_event.sv`, which delays each
output by 0.3 ns, and ngspice's d_cosim runs it between bridges at half the supply
(`spice/slice_ctrl_event.spice.in`). The logic's own supply current is therefore not in these
benches: after ready its inputs hold while the count holds, so it draws the same charge in every
cycle and does not enter the attenuation, and the power row leaves out its draw, about
0.10 mW at tt (96 uW after ready, from a scratch run of the gate netlist alone on the kit's
transistors).

## Testbenches

| Bench | Deck | What it does |
|---|---|---|
| tone | `benches/tone.sp` | whole IP, reset, wake-up, 128 cycles of a 98.4375 MHz tone at -1 dBFS after ready |
| wakeup | `benches/wakeup.sp` | whole IP, wake-up with a DC input in the middle of code 12, a rail load that rises after ready until the count steps up and then holds, power-down with the load removed, and a second wake-up with the stepped count |
| offset | `benches/offset.sp` | one comparator at tap 1 with a slow input staircase, run over 30 mismatch seeds |
| window | `benches/window.sp` | the four window thresholds, each found by bisection on a static rail inside one run, over 30 mismatch seeds |
| loop | `benches/loop.sp` | sa_core with bias and a DC load, loop broken at the OTA output at 0.1, 3 and 8 slices of bleed, and the rest point swept from 0 to 10 slices of bleed |
| startup | `benches/startup.sp` | bias with sa_core as its load, enable step and 10 us supply ramp, and the boost switched while the rail ramps |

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

Both benches set `.option xtrtol=7`. Any XSPICE device in a deck, here the slice control's bridges
and d_cosim, makes ngspice cut trtol from 7 to 1 for the whole run (its log says "Reducing trtol to
1 for xspice 'A' devices"), and `.option trtol` does not undo it. At trtol 1 the tone's record took
74 time points a nanosecond; at 7, the value with which the tolerances above were chosen, it takes
36.5 at tt. Larger values were tried and not kept: at xtrtol 10 and 14 the tone at tt stopped on
"timestep too small" at 162 and 146 ns.

At its end each whole-IP bench prints ngspice's elapsed time and, from `ps`, the CPU time of every
ngspice run on the machine; its own line names its deck. CPU time on one ngspice thread on this
machine of eight cores:

| Bench | CPU time |
|---|---|
| tone, whole IP | 38.9, 38.9 and 36.1 min at tt, ss_cold and ff_hot in the CI run named under Results, beside the wake-ups and the mismatch runs; 40.8, 41.0 and 38.2 min in the CI run of commit 7daf12a, with the same deck and circuit; 37.9 min at tt (elapsed time at 99% CPU) in a run of the same deck that shared the machine with up to eight other ngspice runs, and ran alone for some minutes |
| wakeup, whole IP | 15.4, 17.4 and 15.3 min at tt, ss_cold and ff_hot in the CI run named under Results; 17.2, 19.0 and 16.4 min in that of commit 7daf12a |
| offset, one seed | 17 s |
| window, one seed of four thresholds | about 20 s |
| loop | 5 s |
| startup, three cases | about 30 s |

The tone meets the budget of 40 CPU minutes in the CI run named under Results by about a minute,
and missed it by about a minute at tt and ss_cold in the run before it, with the same deck and
circuit. The margin lies within the spread between runs, so the budget stays listed in
`signoff/pending`. Device evaluation takes 91% of its time; with
the slice control as an event model a Newton iteration takes half the time it takes with the
slice control's kit-cell transistors (16.6 against 33.4 ms in the first 60 ns of the tone at
tt). CI prints its own wall time at its end: 40 minutes 3 seconds on eight cores for
commit 7369094.

## Open items

`signoff/pending` lists every row that is not met and every part of the design that is not built
yet, each with its reason. CI runs `signoff run` on every configuration in `signoff/` and prints
that list. Design failures met so far, with their causes and fixes, are in `doc/design_notes.md`,
and the review of the plan is in `doc/design_review.rst`.
