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
| function: largest code error | 1 LSB | 1 LSB (aperture 0.82 ns) | no figure | 1 LSB (aperture 0.74 ns) |
| sndr | 21 dB or more | 25.0 dB | no figure | 24.7 dB |
| attenuation | 26 dB or more | 35.1 dB | no figure | -4.9 dB, missed |
| rail: largest distance from 0.90 V | 30 mV | 7.0 mV | no figure | 17.6 mV |
| power | 3.0 mW | 1.69 mW | | |
| correlation (stretch) | 0.1 | 0.016 (shuffled 95th percentile 0.180) | no figure | 0.070 (0.172) |
| wakeup | 80 cycles | 68 cycles | ready after about 116 cycles, missed | 48 cycles |
| offset_sigma, 30 seeds | 8 mV | 5.27 mV | 5.03 mV | 6.75 mV |
| phase_margin | 45 degrees | 56.3 | 49.7 | 62.2 |
| bias_startup | 100 ns | 39.7 ns | 73.5 ns | 21.7 ns |
| window threshold sigma, lower and upper, 30 seeds | 1 mV | 0.68, 0.78 mV | 0.64, 0.78 mV | 0.72, 0.79 mV |
| rail rest margin to the window, 10 seeds | 5 mV or more | missed | missed | -32.7 mV worst, missed |
| rail through a 4-slice load step after ready | 30 mV | 32.3 mV, missed | no figure | 40.9 mV, missed |

Every figure above comes from the schematic, in CI's `signoff run` of the configuration
`signoff/rind_flash.toml` on commit 8b40db6 (76 minutes on eight cores), with the slice control
simulated as kit cells in the whole-IP benches. At ss_cold the wake-up takes about 116 cycles,
because eight slices of 42.8 uA do not carry the converter's 2.1 pC per cycle and the count must
climb first, so the tone's record after ready is too short and the wake-up bench's first wake-up
is not ready before its load step. At ff_hot the count moves during the tone, which costs the
attenuation there. The wake-up at tt and ff_hot settles to the ideal code of its DC input and
reloads the stepped count after power-down.

No figure comes from an extracted layout, because the core is not drawn yet, and none from the
real-number model, which does not exist yet. The rows that are not met, and the parts that are
not built, are listed in `signoff/pending`, which CI prints.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, Yosys and `signoff`, the project's
sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off.

Run the tone at the typical corner, which prints its figures:

```
make tone
```

Run the tests of the measurements:

```
make test
```

`make all` netlists the schematics and synthesises the slice control into `build/`.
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
| rst_n | input | 0 to vdd | reset, active low, sets the slice count to 8 |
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
reads low. It then reloads the held count and starts the converter, and SETTLE waits a fixed 8
cycles, in which no sample steps the count or counts towards ready. In TRACK the count steps by +2
on a sample below the window and by -1 on one above it. Before ready each step is followed by 4
cycles of lockout, and ready rises after 4 consecutive samples inside the window. After ready
each step is followed by 8 cycles of lockout, and the count changes only on a sample outside the
window. When en falls, ready falls with the bias, the rail is discharged and the count is held for
the next wake-up.

| Phase | Cycles |
|---|---|
| synchroniser | 2 |
| BIAS | 12 |
| CHARGE, N low samples | N + 1 |
| SETTLE | 8 |
| each step before ready | 5 |
| in-window samples for ready | 4 |

The window samples the rail at the falling edge of clk, where the rail has recovered from the
converter's burst, and the slice control registers the decision at the next rising edge. Before
ready the window uses inner thresholds of 0.897 V and 0.913 V, and from ready on the outer
thresholds of 0.889 V and 0.921 V. The rail's rest point rises with the bleed current, because the
bleed loop has a low DC gain on purpose, so the inner window corresponds to about 2 to 6 slices of
bleed current. Every record therefore starts with bleed current in hand both ways, and a load
change of about 2 slices either way is absorbed before the count moves.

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
subcircuit, so that the benches simulate it on the kit's transistors and its current counts at
the supply pin.

## Testbenches

| Bench | Deck | What it does |
|---|---|---|
| tone | `benches/tone.sp` | whole IP, reset, wake-up, 128 cycles of a 98.4375 MHz tone at -1 dBFS after ready |
| wakeup | `benches/wakeup.sp` | whole IP, wake-up with a DC input in the middle of code 12, a rail load that rises to 3 slices after ready and makes the count step, power-down with the load removed, and a second wake-up with the stepped count |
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

The CPU time of each bench at tt, on one ngspice thread:

| Bench | CPU time at tt |
|---|---|
| tone (1.1 us of the whole IP, about 2,700 devices) | 64 min, run with the KLU solver |
| wakeup (1.25 us of the whole IP) | 69 min, with steps capped at 50 ps; the deck now caps them at 250 ps |
| offset (one run) | 17 s |
| window (one run) | 84 to 95 s |
| loop | 4 s |
| startup | 12 s |

The decks use ngspice's default solver. KLU was about a quarter faster in a short comparison, but
it failed the operating point of the wake-up at ss_cold, so the tone's figure above is low by about
that much. The slice control alone costs about 658 s of CPU per simulated microsecond as kit
cells. CI runs the tone and wake-up benches at three corners each, in parallel with the mismatch
runs, on eight cores, and took 76 minutes.

## Open items

`signoff/pending` lists every row that is not met and every part of the design that is not built
yet, each with its reason. CI runs `signoff run` on every configuration in `signoff/` and prints
that list. Design failures met so far, with their causes and fixes, are in `doc/design_notes.md`,
and the review of the plan is in `doc/design_review.rst`.
