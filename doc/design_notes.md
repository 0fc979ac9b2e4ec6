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
| No loop crossover at 8 slices of bleed with a wide, weak-inversion OTA pair | The tail sat at 0.35 to 0.4 V, the output device went into triode, and the loop gain fell below 0 dB | Input pair 32 um by 2 um and a bleed of 400 um by 0.3 um |
| OTA offset near 1.9 mV at ff_hot from the loads alone | The replica loads' gm/I was about twice the input pair's | Input devices of 64 um2, 1 um wide divider units and a 4 um2 vbn diode (1.47 to 1.66 mV sigma at the rail) |
| About 5 mV of added offset sigma from a short rppd that set the rest point | A 0.5 um by 1 um resistor mismatches badly | The whole upper divider unit is lengthened to 49.5 um instead |
| The rest-point curve at ss_cold too flat, its upper inner crossing near 9 slices | An rppd gain resistor left the droop at ff_hot 1.7 times that at ss_cold | The OTA's gain resistor is rsil, whose positive temperature coefficient evens the gain out |
| Phase margin 49.4 degrees at ff_hot at 3 slices | The larger input pair's gate loaded the divider's sense node | A 30 um by 30 um cap_cmim across the upper divider resistor (89 degrees or more) |
| The loop bench overstated the rest point's mismatch (2.05 mV at tt) | The surplus came from a separate reference copy, 0.15 slice off the loop instance | The loop instance measures its own slice current and surplus |
| Boost of 0.67 mA at ss_cold with the rail at 0.9 V | A 25 um by 0.5 um PMOS | Widened to 28 um (0.75 mA at ss_cold, 1.30 mA at ff_hot) |
| Attenuation of 22.3 dB at ss_cold, with the count at 16 when ready rose | Sixteen slices of 42.8 uA barely covered the load there, so the bleed was nearly off; the supply charge followed the rail's mean over each cycle by 2.0 fC per mV, which explains 57% of its spread (0.9 fC per mV and 18% at tt) | Slices of 1.2 times the bias reference (96 um by 0.2 um, cascode 48 um), so that 16 slices leave about 4 slices of bleed at ss_cold, and a bleed of 480 um, so that the loop's figures in slices stay as they were |

## Ladder, comparator and window

| Failure | Cause | Fix |
|---|---|---|
| A StrongARM that always resolved one way (over 48 mV offset) | Pair B's kick pulled refb down through the tap's 937 ohm while inn saw 50 ohm | 1 pF cap_cmim on every tap and 251 ohm segments |
| StrongARM offset sigma of 12.9 mV at ss_cold | At 0.90 V and -20 C the integration gain was about 1, so the latch's NMOS offset reached the input almost undivided | Double-tail latch with weak first-stage tails and its own latch tail (5.0 mV at ss_cold) |
| Hysteresis in the comparator | A NAND set-reset latch loaded the two outputs differently with its state | NOR latch on outputs that rest low |
| No trip found, or a stale output, in a few mismatch seeds of the offset bench | One reset cycle, and a fine pass that was too narrow | Two reset cycles, and each pass spans plus and minus 6 steps of the next |
| A StrongARM on the window divider could not reach 1 mV sigma | NMOS inputs of 100 um2 kick a 12 kohm tap by tens of mV, and PMOS inputs barely conduct at 1.14 V and -20 C with gates at 0.75 V | Static preamp with 160 um2 input devices ahead of the latch |
| Window taps lagged (8 ns pole) and were kicked by 13 mV | The divider's resistance against the preamp's gate capacitance | cap_cmim compensation from the rail to each tap and from each tap to vss |
| Window bench failed its own comparisons | `<` and `>` in a `let` of the ngspice control language redirect to files | `lt` and `gt` |
| The first window bench read both thresholds 0.6 to 1.1 mV high | Its trip estimate counted one step late, and its 40 mV rail steps excited the preamp's memory | Each decision is a fresh transient at a static rail level, found by bisection |
| A search of successive levels inside one transient missed by up to 0.8 mV at ff_hot | The preamp output settles 55% in one half cycle and keeps a 10% tail over about 100 ns | The rail never moves within a transient |
| Two-decision transients read about 0.2 mV high | The kickback on the preamp gate reaches its steady state only after about 4 cycles | Four cycles per decision |
| Window runs at ss_cold failed on decisions within microvolts of a threshold | The latch resolves slowly at such overdrive, and the output was at 0.83 V of 1.14 V at the capturing edge | Such a decision is given the rest of its cycle and must settle by then |
| Gate compensation caps 1% short in ratio after the tap switch | They were sized from the gate capacitance in the notes | Re-sized against a rail-step simulation of each gate |
| After the larger slices, the tone at ss_cold confirmed ready with the rail at 0.883 V and the count at 12, and the count stepped during the record (attenuation -4.3 dB) | After the wake-up's ramp from 0 to 0.96 V, the caps on the preamp gates left the gates reading the rail high by 18 mV at ss_cold (11.5 mV at tt, 4.3 mV at ff_hot), decaying over about 140 ns through the 90 kohm divider. The preamp's gate capacitance is not linear over such a ramp, so no fixed cap ratio matches the divider through it | A divider four times wider (8 um rppd, 23 kohm, 39 uA from the rail) without compensation caps, and RA2 2.3 um longer to centre the thresholds again; on the same ramp the gates are within 0.02 mV of their taps 55 ns after it ends, at every corner |
| The supply pin's charge followed the rail through the window comparator: at the counts at the bottom of the inner window (tt 11, ss_cold 14) the tone on the extracted core gave 25.6 and 29.1 dB, and a copy whose window drew from an ideal supply 38.9 dB at ss_cold | Each decision's charge from vdd changed with the rail by 1.4 to 3.1 fC per mV between the outer thresholds (1.65, 1.81 and 1.42 fC/mV RMS over 0.893 to 0.917 V at tt, ss_cold and ff_hot). Splitting the window's supply by stage put it in the latch: its tail MU (3u/0.13u) drives current through the cross-coupled PMOS into the pull-downs MD until the first stage's outputs fall far enough to let them go, and that time grows as the input nears a threshold. The preamp adds +0.15 fC/mV and the first stage's precharge about -0.1 | MU at 1u/0.5u, which limits that current: 0.56, 0.65 and 0.42 fC/mV RMS, thresholds within 0.1 mV of before at nominal at every corner, their sigma within 0.03 mV over 10 seeds at tt and ff_hot, and about 150 fC a decision less at tt. The price is the latch's resolution: at nominal 11 to 16 of the window bench's decisions, all within about 0.05 mV of a threshold, settle after their capturing edge, against none before (scratch runs of the window's model deck and the window bench on the working tree of commit b8b5875) |
| With the smaller latch tail the window bench stopped at ff_hot in mismatch seed 30 (1 of 90 runs in the CI run of commit 259e5fc), on "timestep too small" at node refp at the first falling clock edge, and the thresholds of that seed had no value | The bench loosened ngspice's step control (trtol 30) for a quarter less CPU; the same transient passed with trtol 7, with method trap, with a 20 ps step cap, with 1 ohm in place of refp's 50, or with the rail 0.5 mV higher, and the old latch tail passed with trtol 30, so the failure is numerical and follows the loosened control, as the tone's did at refp with a loosened trtol | The window bench keeps ngspice's default trtol. All 90 runs of that CI run's netlists then passed, with thresholds within 0.06 mV (0.013 mV on average) of the 89 that had passed with trtol 30 |
| Tried for the same charge and not kept: a first-stage tail 4 to 8 times stronger (MT 2u/0.5u, 4u/0.13u) and smaller pull-downs (MD 1u/0.5u, 0.5u/0.5u) | They cut the slope to 0.4 to 0.7 fC/mV at tt, but moved every threshold at nominal, by -2.1 to -3.6 mV and -1.1 to -2.5 mV: the faster first stage kicks the preamp's outputs harder, and the divider's tap and refp on the two sides of the preamp take the kick unequally. The offset rows (3 mV in every seed) keep about 0.7 mV at ff_hot | MU alone. MU at 0.5u/1u moved thresholds by up to 2.9 mV and stopped the window bench at ff_hot on a decision that did not settle; MU at 1u/0.7u and 0.7u/0.5u gave 0.25 to 0.45 fC/mV with 20 to 25 late decisions, and were left for the latch's resolution |

## Whole converter

| Failure | Cause | Fix |
|---|---|---|
| The rail fell to 0.851 V in SETTLE after the first wake-up at tt, and the count stepped twice (8 to 12) before ready | The converter draws 2.1 pC per cycle from the rail, against 1.2 pC budgeted, and the OTA and divider 0.11 mA against 0.05 mA, so 8 slices no longer cover the load at tt | Open: the wake-up still meets its row; the comparators' charge and the default count are to be revisited |
| Wake-up of about 116 cycles at ss_cold, so the tone's record after ready is too short there | Eight slices of 42.8 uA are well short of the converter's load at ss_cold, and the count climbs in +2 steps with 8-cycle lockouts before ready | Default count of 12, a boost of about 1 mA in CHARGE, a fixed 8-cycle SETTLE and 4-cycle lockouts before ready |
| Attenuation of -4.9 dB at ff_hot | The supply charge drifts by 2.1 fC per cycle through the record, so the count moves during the tone | Inner thresholds before ready and outer ones after it, with the rest point's droop mapping the window to bleed current |
| The rail fell 40 mV below 0.90 V when a 4-slice load stepped on after ready | The count can only step +2 once every 9 cycles, while the bleed had only 2 slices of surplus to give up | The bleed starts each record near 4 slices, and the bench's load rises at a rate that one +2 step per lockout can follow |
| In the first whole-IP runs with the inner window, CHARGE ended with the rail at 0.79 V (tt) and the count stepped down with the rail at 0.889 V | The window's tap switches were PMOS alone. While the rail was discharged they were off, the preamp gates floated to about 0.12 V on leakage, and the compensation caps then carried that error up the ramp, where it decayed over about 150 ns | An NMOS beside each PMOS makes each tap switch a transmission gate, so the gates follow their taps from 0 V; after the CHARGE overshoot the gates still read the rail about 5 mV high, decaying over about 150 ns (a replay of the ff_hot rail on the window alone) |
| Attenuation of 22.3 dB at ss_cold (28.5 dB at tt, against 35.1 dB in the first cut) | The tone's count stands at 16 when ready rises at ss_cold, so the rail rests 6.7 mV low with little bleed current in hand, and the bleed loop's DC gain of 1 to 3, which makes the droop that the window reads, also lets the rail follow the converter's charge more than the first cut's loop did | Slices of 1.2 times the reference, and then the window's divider without compensation caps (both below): the tone with the larger slices alone gave -4.3 dB at ss_cold, because the window's gates read the rail high after CHARGE; with both, 38.5, 34.0 and 41.5 dB at tt, ss_cold and ff_hot, with the count held through every record |
| With slices of 1.3 times the reference the count still stood at 16 when ready rose at ss_cold | The count stepped from 12 to 14 with the rail at 0.886 V. A count of 14 rests about 5 mV above the lower inner threshold there, and the bleed loop brings the rail up with a time constant of about 16 ns (crossover near 10 MHz), so the rail entered the inner window about 5 cycles after the step; the lockout of 4 cycles ended a cycle earlier, a sample at 0.893 V stepped the count again, and it reached 16 | The lockout after a step before ready is 6 cycles: the count is 14 at ready at ss_cold, the wake-up bench's load steps it to 16 and the rail moves 22.3 mV; the wake-ups take 45, 54 and 43 cycles at tt, ss_cold and ff_hot |
| In the wake-up bench's second wake-up at ff_hot the count stepped down from 12 to 11 on the first sample after ready, with the rail at 0.915 V, inside the outer window (commit 7daf12a) | The rail had rested within about 2 mV of the upper inner threshold while ready was confirmed. The first sample after ready is taken half a cycle after the window's gates start to move from the inner to the outer taps; its comparison read high. The gates' settling was not simulated on its own | A lockout of 4 cycles as ready rises, so that no sample taken while the gates move can step the count; in CI of commit 7369094 the count held at 12 through that wake-up's ready |

## Slice control

| Failure | Cause | Fix |
|---|---|---|
| Enable and set flops left unmapped | The kit has only a reset flop | `dfflegalize` to reset flops before `dfflibmap` |
| Every output reported undriven | The kit cells were unknown black boxes to Yosys | Read the Liberty file with `-lib` first |
| Bracketed port names in the gate netlist | `splitnets -ports` | Dropped; the netlist writer renames bus bits to s0 to s15 |
| One cycle with pd high while slices, conv_en and ready were still on | pd came from the synchroniser while the state cleared one edge later | A `run` flop, which costs one cycle of wake-up |
| A slice enable could glitch low from CHARGE to SETTLE | Two state bits changed at once | States encoded so that one bit changes at each phase change |
| ready could rise on an out-of-window fourth sample | The ready term lacked the window | ready needs the fourth sample in the window too |
| First netlist of 1,182 transistors | A separate counter per phase and a 5-bit count | One free-running timer, end counts compared on their set bits, a 4-bit count of slices minus one (1,068 transistors) |
| Attenuation of 9.5 dB in the first tone at tt | The timer kept counting after ready, and the logic's supply charge repeated with a period of 4 cycles (40 fC RMS per cycle, uncorrelated with the code) | The timer holds while ready is high and no lockout runs |
| 14 slice enables tied low in the first synthesis of the thermometer register | `on & (level | {15{boost}})` zero-extended the one-bit `on` | `{15{on}}` |
| An enable could glitch high at power-down with enables gated as `charged & (level[k] | !converting)` | `converting` could fall before `charged` | Each enable is `on & (level[k] | boost)`, and `on` and `boost` never move in opposite directions at one edge |
| 1,350 transistors with the default ABC script, swinging by about 30 between small RTL changes | Delay-oriented mapping | An area script for ABC and the +2/-1 shift written in the thermometer's own order (1,310 transistors) |
| ready stayed high for one cycle while pd discharged the rail at power-down | pd came straight from the synchroniser, while ready was cleared one edge later | ready is gated by the synchronised enable, so it falls with pd |
| A change to the RTL did not reach the event model in an incremental build, so a wake-up run simulated the old logic | `slice_ctrl.v`, written by the same Yosys run as `slice_ctrl.json`, had a rule without a recipe, so make kept its old time and did not rebuild the flattened netlist | One grouped rule writes both files |
| The tone at tt gave 15.0 dB of attenuation with the slice control on the kit's transistors, against 37.8 dB with its event model, and its supply drew 70 to 190 fC more in the four cycles after ready than in the later ones (a run of the design before the registered decisions) | The event model draws nothing from vdd, so the logic's charge had been left out. In the first cycles of the record the timer ran the 4-cycle lockout as ready rose, and the window's tap switch, driven by ready, moved its preamp gates. Both were found by reading the RTL and the top level; their shares of the extra charge were not separated by simulation | The slice control moves the taps through its own output outer on the fourth in-window sample, locks out 2 cycles and raises ready as that lockout ends, so the timer holds and no tap moves from ready on; the tone runs the gate netlist on the kit's transistors at every corner. In CI of commit fb67371 the first cycles of the record differ from the median by at most 8 fC at any corner, the logic's own per-cycle charge varies by 0.35 to 0.73 fC RMS, and the attenuation is 32.9, 38.0 and 38.2 dB at tt, ss_cold and ff_hot |
| One window decision fed the boost and converting flops with no register of its own, and the same held for step, up and down in TRACK | A decision still resolving at the capturing edge (0.83 V of 1.14 V in a window run at ss_cold) can be read low by one flop and not low by the other, which leaves on without boost or converting: the bleed held, the converter stopped and the rail charging towards vdd until en toggles. No term of the RTL left that state, and the event model, which reads lo at exactly vdd/2 with no cell delays, could not show it | lo and hi are registered once and every state change is decoded from the copies; a phase-flop combination outside the four phases goes to SETTLE at the next edge. The Icarus test of the slice control (whose cases the logic bench took over) forces both splits and an unknown lo, on the RTL and on the gate netlist, and checks that lo and hi each drive the D pin of one flop |
| The Icarus test found a state with outer high and ready low that in-window samples never left | The in-window count ran only while outer was low, so once outer was up only an out-of-window sample (a step) or en could end the state. Only an upset reaches it | The count runs while ready is low instead, so such a state wraps through a lockout into ready |
| In the first wake-up runs with the registered decision the count stepped the wrong way after SETTLE: 12 to 11 at tt, and 12 to 11, 13 and 15 at ss_cold (70 cycles) | CHARGE now ends about three cycles after the rail crosses the lower inner threshold (the window's preamp lags the ramp by a cycle, and the decision is registered), so the rail overshoots to 1.14 V at tt, 1.08 V at ss_cold and 1.25 V at ff_hot. After the bleed has drained the overshoot, the window keeps reading hi for about 4 cycles at tt, 3 at ff_hot and 6 at ss_cold (hi with the rail at 0.887 V, then two in-window reads at 0.889 V), and the register moved the first counted sample a cycle earlier. Seen in scratch wake-up runs that saved the window's outputs | SETTLE lasts 12 cycles. The wake-ups then reach ready at the counts of the design before the register (12, 14 and 11 at tt, ss_cold and ff_hot) in 52, 60 and 50 cycles, and a count of 16 held into a wake-up at ff_hot takes 71 cycles (scratch `signoff sim` runs of the wake-up bench; the held 16 from a copy whose reset count is 16) |
| The event model's outputs lagged their clock edge by about 1.3 ns, not the 0.3 ns that the model sets | The input adc_bridge had no delay set and took XSPICE's default of 1 ns | The input bridge's delays are 1 ps, and the model adds the cells' clock-to-output delay once |
| A leaner gate netlist was sought for the tone, which now simulates the slice control's transistors | The 28 flops are 896 of the slice control's 1,444 transistors, and the rest was already near a hand mapping | Not kept: about 40 ABC scripts gave 1,418 to 1,702 transistors, and the best saved 1.8% with a script of 40 commands, checked equivalent to the RTL by induction in ABC |

## Logic bench and flow

| Failure | Cause | Fix |
|---|---|---|
| The first logic bench did not compile in Icarus: syntax errors at a task port and a variable | wildcard, matches, within and inside are SystemVerilog keywords | Other names |
| The count read from the enables came out as 16 at SETTLE and 18 at ready, more than 16 enables | Icarus 13 misreads a part select of an array element inside a function | Each function copies the element into a variable first |
| Icarus stopped with an assertion in its elaborator | A member select of an element of an array of packed structs | The element is copied into a variable first |
| Every forced sequence of window decisions ran one sample early, so the decisions meant to change 2 ps around the capturing edge changed after the falling edge, and the first decision of each sequence was never captured | A force follows its right-hand side, and the task's argument took the next sample's value as soon as the task was called again | Each decision is forced as a constant |
| The bench missed a slice control whose ready term lacked the in-window sample, planted in a scratch copy | No case had a sample outside the window within the run of in-window samples before ready | The interrupted case breaks that run with a sample above and one below the window |
| The held count of 16 at ff_hot did not read high in every sample of SETTLE, as the case first required: two samples read below the window | After the CHARGE overshoot the fully driven bleed undershoots to about 0.896 V before the loop settles, in the model at ff_hot | No design change, because SETTLE ignores those samples. The case now requires the first sample after SETTLE to be high and prints how many samples of SETTLE read high (10 of 12) |
| A feed of 16 slices into the rail left the count at 4, not 1, at ss_cold | At a count of 4 the bleed and the converter took the feed, and the rail sat inside the window | A feed of 30 slices |
| The first flow runs left a Metal3 spacing violation after 21 detailed-routing iterations | The platform's tracks run Metal1 on a 0.48 um pitch and Metal2 on 0.42 um, the other way round from the cells' pins, and global routing reserved only 5% of each layer. Both were changed in one scratch run, so which one mattered is not known | Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and a layer adjustment of 0.3: clean after 4 iterations |
| The core lost a row of cells in the floorplan | A core starting at y = 17.64 um was moved to the row grid at 18.90 um | The core's corner lies on the 3.78 um row grid and the 0.48 um site pitch |
| The flow's slack printed about 10^9 times too large | The report script converted OpenSTA's slack to nanoseconds a second time | The script uses OpenSTA's value as it is |

## Benches

| Failure | Cause | Fix |
|---|---|---|
| Loop bench drove the bleed the wrong way | The converter load's sign was inverted | Load current drawn from the rail |
| The rest sweep's tone at tt's count of 11 ended on "the record holds 36 edges after ready, 130 are needed" | With the count held at the bottom of the window the rail drained into the inner window slowly, and ready rose after 184 cycles, near the tone bench's 1.1 us stop time | The rest sweep's patch lets the copy's tone bench run to 3 us; the product's bench keeps 1.1 us |
| The rest sweep's tone at ff_hot's count of 9 with the rest point moved by +5.0 mV stopped at 157 ns on "timestep too small" at node refp | Not examined: the same node as the window bench's and the loosened tone's failures | Not fixed: the case at +4.5 mV is in the Makefile, and its run reached signoff's time-out at the lowest priority beside CI; listed in `signoff/pending` |
| Tone measurement accepted inverted codes one cycle late | At 63/128 of the clock an inverted previous sample equals the true sample 79 ps later, which the fitted aperture absorbs | Latency is fixed at the capturing edge, and the wake-up bench compares its DC code with an ideal quantizer |
| The tone at ff_hot stopped one cycle after ready with no record | The bench timer that holds itself on once ready has risen had a second operating point near 1 MV, which the solver found at ff_hot | `.ic v(since)=0` starts the timer at zero |
| The first wake-up bench stopped on `v(tail): no such node` | A `stop when` condition reads only saved vectors, and the timer nodes were not saved | The timers are in the `.save` lists |
| The rail moved 45 mV (tt) and 57 mV (ss_cold) through the wake-up bench's six-slice load | With the count at 12 to 14 at ready, 16 slices could not cover the converter and six more slices | The load ramps to three slices, more than the bleed's surplus at ready and within reach of the count |
| With the larger slices the wake-up bench's load did not step the count at ff_hot: the rail sat at 0.887 V, at the lower outer threshold | The bench's copy of a slice kept the old size, so its three-slice load was 2.5 slices | The copy follows the slice, and the load ramps over 70 ns, slower than one +2 step per lockout after ready |
| With the window's new divider the wake-up bench's load could not step the count at ss_cold, and the rail moved 34.7 mV | The count reaches its maximum of 16 before ready there: the divider's 39 uA joins the load, which is about 12.6 slices of 51.4 uA, and a count of 14 leaves less bleed than the lower inner threshold asks | Slices of 1.3 times the reference (attempt 2, below), and then a longer lockout before ready (attempt 3, in Whole converter) |
| With slices of 1.3 times the reference (104 um, cascode 52 um, bleed 520 um) the count still stood at 16 when ready rose at ss_cold, so wakeup_count_step stayed missed there (the rail moved 22.8 mV) | See the next failure in Whole converter: the second step before ready came from the lockout, not from the load | A lockout of 6 cycles after a step before ready; the slices stay at 1.3 times, which keeps a count of 14 resting inside the inner window at ss_cold |
| The tone took more than 66 CPU minutes at tt, against a budget of 40 | Device evaluation takes 91% of the time (70 of 77 s in a 40 ns run with `rusage all`), on 2,499 PSP transistors of which the slice control's kit cells are 1,310, and the record at reltol 1e-4 takes 46 time points a nanosecond | The whole-IP benches run the slice control's synthesised gate netlist as an event model in Icarus Verilog through ngspice's d_cosim, and the tone's record runs at reltol 2e-4, which gave 28.54 dB and 4.37 fC of supply spread at tt against 28.45 dB and 4.39 fC at 1e-4 (both with the slice control as kit cells). trtol 30 at 1e-4 was tried and not kept: it moved the per-cycle supply charges by 1.7 fC RMS and the attenuation by 0.7 dB |
| With the slice control as an event model the tone still took 65 to 69 minutes, and its record took 74 time points a nanosecond against 35 with kit cells | Any XSPICE device in a deck makes ngspice cut trtol from 7 to 1 for the whole run (its log says "Reducing trtol to 1 for xspice 'A' devices"), and `.option trtol=7` does not undo it. Found by cutting the deck down: one adc_bridge on a DC node, with no events after time 0, doubled the time points of a 60 ns run (1,524 against 822 accepted) | `.option xtrtol=7` in the tone and wake-up benches keeps trtol at 7, with which their tolerances were chosen; the tone's record at tt now takes 36.5 time points a nanosecond, and the tone took 40.8, 41.0 and 38.2 CPU minutes at tt, ss_cold and ff_hot in CI (commit 7daf12a), and 38.9, 38.9 and 36.1 in CI of commit 7369094, within about a minute of the budget of 40 either way |
| The tone at tt stopped on "timestep too small" at 162 ns with xtrtol 10, and at 146 ns with 14 (tried to bring the tone under 40 CPU minutes) | Not examined further: ngspice named the node refp, after a step cut to 3e-22 s | Not kept; trtol stays at 7 |
| CI of commit 4c03e2a took 123 minutes of wall time on this machine, and the project's CI run of the same commits stopped at its limit of 120 minutes, in the planted faults | The model benches made their block runs one after another, and the converter deck's 261 cycles alone took 13 to 25 minutes; and the ladder fault reran model_corners at every corner after the spec check had ended | The converter deck runs in four pieces (the codes' centres with the tone, and three groups of five staircases), each from its own operating point and two cycles at its first level, and every block run of a model bench runs beside the others at nice 10, so that they fill the cores that the transistor tones leave idle. model_corners at tt took 5 min 44 s of wall time instead of 19 min 12 s (24.3 CPU minutes against 19.2), with the same thresholds and parameters within 0.02% (`signoff sim` on the working tree). CI of commit 50bc2c5 then took 62 min 34 s, its faults 10 min 27 s |
| The converter's staircases with steps capped at 250 ps, in two pieces, stopped on "timestep too small" at 411 of 440 ns (thresholds 9 to 15 at tt, after singular-matrix warnings at a ladder resistor's inner node) | Not examined further. The cap would have saved about a third of each staircase cycle's time (2.6 s a cycle in the piece that ended, against 3.9 s at 50 ps), beside the runs of the transistor tones that set CI's wall time | Every piece keeps the 50 ps cap, with which the deck had run at every corner |

## Layout

| Failure | Cause | Fix |
|---|---|---|
| The kit's Magic generator drew a 30 by 30 um cap_cmim when asked for 73 by 73 um | The generator's own limit (wmax and lmax of 30 um) clamps the size | The Crail units are painted with the generator's layers and enclosures: Metal5 plate 0.6 um beyond the MIM, top-plate contact 0.2 um inside it |
| The loop part's first cut gave an area of 4.6e8 um2 in signoff, and its picture was a box 200 times too large on each side | Its FIXED_BBOX property was written in the wrong units | No FIXED_BBOX; the cell's box is that of its shapes |
| The loop part passed DRC with rail shorted to vss and hold_n to vdd, which LVS found | Tcl's integer division of an integer finger width (1 um, 5 um) by 2 placed the gate strip across the source and drain stripes | Division by 2.0 |
| The first tone with the extracted core stopped on its operating point, a singular matrix at a node of the loop part | Magic gives each poly resistor's body a node of its own that only capacitors touch (40 of them, one for each rsil and rppd bar), so the node floats at DC | `layout/extract.tcl` ties each node that only capacitors touch to vss through 1e15 ohm |
| With the extracted core the OTA's offset row missed at ff_hot (sigma 2.01 mV of 2) and the upper inner-window row at ss_cold (7.59 slices of 7, seed 6), both met on the schematic (1.66 mV and 6.73 slices) in the CI run of commit 60bb0a2 | The extraction lists the devices in another order, so every fixed seed draws other mismatch values, and with these draws the offset's sigma is 18 to 21% higher at every corner. A run of one sg13_lv_nmos as w=32u ng=8 and as w=4u m=8 over 40 seeds gave the same current spread, so the merging does not change the model. Both rows sit within about 10% of their limits on any draw | Not fixed: both rows are listed in `signoff/pending`. The OTA's input pair needs more area, in the schematic and the layout. A scratch run of the schematic's loop bench with the input pair doubled (w=64u, ng=16) gave an offset sigma of 1.35 mV at ff_hot and 1.19 mV at ss_cold, the upper inner threshold at 6.65 slices at most over 30 seeds at ss_cold, and the span down to 2.38 slices at ff_hot (2 or more), so the change also needs the whole-IP benches |
| Two CI runs of the same circuit (commits 60bb0a2 and 8eecafa) gave attenuations of 38.28 and 37.72 dB at ff_hot, 33.36 and 33.34 dB at tt and 38.37 and 38.36 dB at ss_cold | Magic wrote the extraction's 792 capacitors in another order on each build, which changes the solver's node order and so the last digits of every time point; the devices kept their order, so the mismatch figures were the same in both runs | `layout/extract.tcl` sorts the capacitors by their nodes, so every build writes the same netlist |
| The planted via fault of the rail riser passed LVS in a copy of the project | Magic, started in `build/layout`, loaded the cells that the last run had saved there and drew over them, so the vias that the patch removed were still in the cell | `make layout` deletes the saved cells before it draws |
| Two builds of one commit wrote extractions that differed in 774 lines, each capacitor's two nodes in either order, and the CI run of that commit gave 33.38 / 38.21 / 38.32 dB against the README's 33.3 / 38.4 / 38.5 | The capacitors were sorted as whole lines, and Magic may write a capacitor's nodes either way round. Eight builds on this machine (six with the old script) wrote the nodes in the same order, so the case did not come back here | `layout/extract.tcl` puts each capacitor's nodes in order before it sorts them, and `tests/test_layout.py` draws and extracts the core twice and compares the netlists byte for byte |

## Real-number model

The figures below come from scratch runs of the model benches at each corner on the working tree
before the model was committed, and from the tone records of the CI run of commit 0cb7d84.

The first converter table held each code's charge with its input steady at the code's centre, and
it barely moved with the code (2,720 to 2,850 fC at tt), while the converter drew 2,950 to 3,330
fC a cycle in the transistor tone. Near Nyquist the code swings by up to 13 every cycle, and each
comparator that flips its decision draws its latch's and the encoder's switching charge. The
converter deck therefore runs a near-Nyquist tone as well, and the model adds 42 fC (tt) for each
comparator that flips.

The bleed first followed its static curve through one linear pole, as the small-signal admittance
shows it. After CHARGE that drove the rail from 1.15 V down to 0.79 V, where the transistors stop
at 0.88 V, and the model's count search then stepped where the transistors' did not. The bleed's
current is near exponential in its gate, which the OTA's output pole lags, so the model now lags
the log of the current. The core deck drains a rail left at 1.13 V with the transistors, and the
bench fits the current that the hold leaves (the floor of the log) to that run.

The first model left out the window divider's load on the rail (39 uA at tt), which put its
rest point 3 mV above the transistors' at the same count.

At tt the signature left at the supply pin came mostly from the window comparator, not from the
slices (before its latch tail was made smaller; see Ladder, comparator and window). Its latch drew
more charge from vdd the nearer the rail lay to a threshold, 718 fC a
decision at 0.899 V against 714 fC at 0.905 V with the outer taps, and the rail follows the
converter's charge through the bleed loop's droop. In the transistor tone at tt the supply
charge's variation follows the rail with about 1.6 fC per mV, of which the slices give 0.4 fC
(their output conductance, 6.7 uS a slice) and the window the rest. With the count at 14 the rail
rests near 0.911 V, close to the bottom of the window's charge curve, and the model gives 45 to 46
dB there against 33 dB at 12.

The model rested 2.0 to 3.0 mV above the transistors at the same count (tt's counts 12 to 15,
held in a copy of the slice control). Over one cycle at tt's count of 12 the two rails differed in
two ways. The model's rail peaked 2.7 mV above its mean at the window's sampling edge, the
transistors' 1.5 mV: the model spread the converter's charge by its shape on held codes, where the
comparators draw a fiftieth of the charge 1.5 to 2.5 ns after the rising edge, while in the tone
they draw a tenth there. Attempt 1 takes the shape from the converter deck's tone cycles; the
model's rail over the cycle then follows the transistors' (the model bench's transistor tone in the
CI run of commit aa4adf3) about its mean within 0.2 mV in every 0.5 ns bin, and its rest at the same
counts is 0.8 to 1.8 mV above theirs (`make rest-sweep` on the working
tree that became the commit after b8b5875). The other part, about 1.4 mV between the two rails'
means at the same count, is not found yet; the converter's mean charge in the model's tone is 34 fC
below the transistors' (about 0.4 mV through the loop's droop), and the rest is open.

The attenuation changes with the count at which the loop rests. The model bench at each corner
therefore runs its tone with the count held at each count from 1 to 16. A held count rests when
ready rises and the window never reads the rail outside its outer thresholds afterwards (where the
slice control would have stepped it); a count that does not rest as it is gets the rest point moved,
as an offset of the OTA would, by the least shift within three sigma of the OTA's and the window's
mismatch (sigmas at their limits of 2 and 1 mV, 6.7 mV in all) with which it rests. The first
criterion, ready alone, counted ss_cold's count of 13, where the bleed runs out after ready and the
rail sags past the outer threshold, and the model gave 6.8 dB there; in the product the count
steps up by two when the window reads the rail low.

With the window's smaller latch tail the model's attenuation at the transistors' counts at tt is
0.4 dB from theirs at 12, but 4.1, 7.7 and 9.5 dB above at 13, 14 and 15: the transistors give
39 to 40 dB at every count from 12 on, the model 39 to 49 dB. Whatever sets that floor on the
transistors, about 1.2 fC RMS at the pin, does not depend on the count, and the model lacks it. Not
found yet.

Icarus Verilog 13 compares strings wrongly in a case statement over a string variable read by
$fscanf (the run stops with "%cmp/u operand width mismatch"), so the parameter reader holds the
name in a 256-bit vector and tests it with an if chain.

The converter deck's first tone was a PWL source with a point every 50 ps, which made ngspice
step at each point: 187 cycles took 15 CPU minutes. A behavioural source now adds a gated sine
to the held levels.

The first staircases spanned 3 mV either side of each ideal threshold. At tt the end thresholds
lie 5 mV outside, and at ss_cold comparators 11 to 14 lie more than 6 mV above, so the middle
staircases now span 10 mV and the end ones 13.5 mV, and a threshold outside its staircase is
bracketed by the codes' centres and printed. In the first CI run with the ladder fault, comparator 15 at ss_cold
lay above even the top code's centre, the bench stopped instead of measuring, and signoff could
not count the fault as caught. A comparator that never or always decides high over the centres is
now placed half an LSB beyond the last one, and the fault's model SNDR is 10.0, 11.6 and 10.0 dB
at tt, ss_cold and ff_hot.

Not reconciled yet: the rail's admittance in the core deck at tt (0.905 V) fits 124 pF, 18.5 mS
and one pole at 8.1 ns, which is a second-order loop with a damping of about 0.46, and a scratch AC
run of the closed loop with a current injected into the rail at 0.89 V (about 1.2 slices of bleed)
peaked at 1.15 times its DC impedance near 9 MHz. The loop bench, which breaks the loop at the
OTA's output, gives 83.9 degrees of phase margin at tt, which would peak less. The OTA runs from
the rail, so a break at its output may leave out the path through its own supply; this has not
been checked.

## Crossed corners

`make crossed` runs the short benches once, without mismatch, at the four crossings that the
specification's ranges allow, and the whole-IP wake-up at one of them. The corners are defined in
`signoff/crossed/rind_flash_crossed.toml`, which CI does not run. Each figure below comes from the
schematic.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ss_hv_cold | ss, 1.32 V, -20 C, res, cap and hbt at wcs |
| ff_lv_hot | ff, 1.14 V, 85 C, bcs |
| ss_cold_bcs | ss, 1.14 V, -20 C, bcs |
| ff_hot_wcs | ff, 1.32 V, 85 C, wcs |

| Figure (limit) | ss_hv_cold | ff_lv_hot | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| phase margin, lowest over 0.1, 3 and 8 slices of bleed (45, and 50 on the schematic) | 85.7 deg | 81.5 deg | 100.4 deg, no crossover at 8 slices | 70.2 deg |
| bias start-up (100 ns) | 62.5 ns | 31.2 ns | 74.3 ns | 28.2 ns |
| comparator 1 systematic offset (8 mV sigma) | 0.92 mV | 0.25 mV | 0.92 mV | 0.25 mV |
| window thresholds from nominal, lo, hi, inner lo, inner hi (3 mV) | -1.04, -0.85, -1.04, -0.98 mV | -0.83, -0.76, -0.80, -0.90 mV | 0.38, 0.82, 0.46, 0.61 mV | -0.49, -0.14, -0.48, -0.24 mV |
| bleed at the inner thresholds, lower (1 or more) and upper (7 or less), and span (2 or more) | 1.85, 6.15, 4.30 slices | 2.41, 5.29, 2.88 slices | 2.11, 5.73, 3.62 slices | 2.21, 5.55, 3.34 slices |

These figures come from `make crossed-short` on the working tree of the commit that makes the
slices 1.3 times the reference. Two earlier runs of the section gave, first before any of the
slice and divider changes and then with slices of 1.2 times and the new divider, phase margins of
96.0, 91.7, 109.3 and 81.6 degrees and then 89.2, 84.9, 103.5 and 73.8 degrees, and bias start-up
of 52.9, 26.6, 63.9 and 24.1 ns and then 59.3, 29.7, 70.3 and 26.9 ns. The second run gave the
same thresholds and bleed figures as this one, and the first gave thresholds within 0.30 mV of
nominal. Nothing failed in any of the three runs.

At ss_cold_bcs the loop gain with 8 slices of bleed stays below 0 dB at every frequency (its peak
is -0.45 dB), because the OTA's gain is set by its rsil load resistor, which is lowest at bcs. The
first loop bench stopped on the missing crossover and printed no margin there. A loop without a
crossover cannot ring, so the bench now reports such a case with its peak gain and takes the
margin over the cases that cross, and fails a run in which no case crosses.

The first whole-IP wake-up at ff_lv_hot (`make crossed-wakeup`, made with the first version of the
bench's load, six slices) gave 46 cycles (38 and 46 for the two wake-ups), the ideal code in both,
a count stepped from 12 to 16 and reloaded at 16. The rail moved 40.1 mV from 0.90 V under that
load, which the count could not cover at 16 slices; the same load gave 45 mV at tt and 57 mV at
ss_cold, so the bench's load was reduced to three slices (26.7, 28.0 and 23.4 mV at tt, ss_cold
and ff_hot). With the larger slices, the new window divider and the load that rises until the
count steps, the crossed wake-up at ff_lv_hot gave 44 cycles (44 and 42), the ideal code in both,
a count stepped from 11 to 13 and reloaded at 13, and 24.4 mV on the rail under the load (`signoff
sim` of the crossed configuration on the working tree of commit 252185c). With slices of 1.3 times
the reference and the lockout of 6 cycles before ready, `make crossed-wakeup` on the working tree
of commit 7daf12a gave 45 cycles (45 and 44), the ideal code in both, a count stepped from 11 to
13 and reloaded at 13, and 25.0 mV on the rail.
