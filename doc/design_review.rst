Design review
=============

The plan was read before any circuit was drawn, by readers who had no part in it and worked through
concrete cases by hand at the worst corner. A second reading added four cases later. Each row gives
the case that failed, how much it matters, what the design does about it, and the run or test that
shows it. A row whose run is not built yet names the pending item that holds it.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold the rppd beta multiplier gives 0.58 to 0.77 of the typical slice current. With the
       converter running, CHARGE took 40 to 67 cycles, a fixed 40-cycle timeout left the rail at
       0.53 to 0.80 V, TRACK then stepped the held count up, and wake-up took 92 to 123 cycles.
     - high
     - The converter clock is stopped in CHARGE, CHARGE ends only on the window, no step is taken
       before the first in-window sample, the slices are budgeted at 48 uA at ss_cold, and BIAS
       covers the slew of the slice gate lines.
     - wakeup row at ss_cold; startup row; the logic bench's case slow (CHARGE of over 40 cycles at ss_cold, ended only on the window)
   * - 2
     - At ff_hot an OTA on vdd balances with its output at vdd minus its load's Vsg, while the bleed
       needs the rail minus its own Vsg. The rail settled 30 to 44 mV high, outside the window, and
       the count hunted in 64 uA steps.
     - high
     - The OTA runs from the rail, and its PMOS load is a scaled replica of the bleed device.
     - loop bench prints the rail's DC level with 0.1, 3 and 8 slices of bleed; rail and attenuation rows
   * - 3
     - At ss_cold, 20 uA short of the load, the rail drifted to the lower threshold and the next burst
       took it 36 mV from 0.90 V.
     - high
     - Crail of 120 pF, a burst of 1.2 pC per clock edge, thresholds at 0.889 and 0.921 V with 1 mV
       offset sigma, a step on the first sample outside the window, and +2 slices on a low sample.
     - rail row; window threshold rows with 30 mismatch seeds
   * - 4
     - An OTA on vdd ties its supply current to the rail error through its tail's output conductance
       and its output charge, which costs attenuation.
     - medium
     - The OTA runs from the rail, so neither path reaches vdd.
     - attenuation row
   * - 5
     - A late end of CHARGE overshoots the rail to about 0.95 V; a fixed 6-cycle SETTLE then saw high
       samples and stepped a valid count down on every wake-up.
     - medium
     - SETTLE ends on the first in-window sample or after 32 cycles, no step is taken in SETTLE, the
       enables change at the edge that registers the decision, and the bleed drains the overshoot.
     - wakeup bench requires the second wake-up to reload the held count
   * - 6
     - The slice control as kit cells makes the tone bench about 2,700 PSP devices, and the run
       30 to 96 minutes on one thread.
     - medium
     - The default count lies inside the bleed's range, so the tone needs no calibration steps. The
       CPU time of every bench is measured and CI is planned from it.
     - CPU times in the README
   * - 7
     - At ss_cold comparator 1's pair A sits at 0.469 V, near threshold, and the input-referred
       offset of equal pairs grows to about 7.8 mV.
     - medium
     - The offset is designed at tap 1 at ss_cold, and pair A's length keeps it in moderate inversion.
     - offset_sigma row, at tap 1, every corner
   * - 8
     - The slices share 0.22 V of headroom at ss_cold, and wide cascodes put 1 to 2 pF between the
       rail and vdd-side nodes.
     - medium
     - The capacitance from the rail to vdd-side nodes is budgeted at 1 pF or less, on and off slices
       both.
     - loop bench prints it; attenuation row
   * - 9
     - The input slews one LSB in 227 ps while the clock path takes 0.35 to 0.7 ns, so codes compared
       at the clock pin's edge are 2 to 3 codes off near zero crossings.
     - medium
     - The code error is taken at a fitted aperture delay of 0 to 1 ns, which is printed.
     - function rows; aperture tests of the measurement
   * - 10
     - A code bit at 0.90 V into a 1.32 V receiver leaves the receiver's PMOS on at ff_hot, and the
       supply current follows the code's weight.
     - medium
     - The code must be received in a 0.90 V domain or off the IP's supply, and the benches do so.
     - tone and wakeup benches load the code with registers on a 0.9 V bench supply
   * - 11
     - Unrelated 128-sample records exceed a correlation of 0.1 with probability 0.26 at one lag, and
       this tone makes transition-driven leaks uncorrelated with the weight.
     - low
     - One lag only, with the 95th percentile of shuffled records printed beside it. The row is never
       cited as evidence of attenuation.
     - correlation row; measurement tests
   * - 12
     - The SNDR budget took 24.8 dB for the ideal quantizer and 8 mV for the offset term.
     - low
     - The budget uses 24.2 dB and 6.5 mV and closes at 21.6 dB.
     - SNDR test on the ideal quantizer
   * - 13
     - The power table assumed the count rests one slice above the load.
     - low
     - The count rests at its default while the bleed takes the surplus.
     - power row

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A held count of 13 meets a warmer die at the next wake-up, every sample is high, SETTLE times
       out into TRACK, and a TRACK that may not step never reaches ready.
     - high
     - The no-step rule holds in SETTLE only. TRACK steps on every sample outside the window, also
       after a SETTLE timeout.
     - the slice control's TRACK state; the logic bench's cases high (a held 16 at ff_hot, ready in 76 cycles) and low
   * - S2
     - Inverted codes one cycle late equal the true codes 79 ps later for this tone, so the fitted
       aperture hides them in every tone row.
     - high
     - Latency is defined by the capturing edge and fixed in the tone measurement, and the wake-up
       bench compares its settled DC code with an ideal quantizer.
     - settled-code row of the wakeup bench; measurement tests of both cases
   * - S3
     - An 8 mV OTA offset moves the rail's rest point by 10 mV, which can put it above the upper
       threshold, and no run applies mismatch to the rail control or the window.
     - medium
     - The rest point is run with mismatch at every corner and must stay inside the window with
       margin; the window thresholds get their own mismatch rows.
     - ota_offset and inner_window rows of the loop bench with mismatch seeds; window threshold rows
   * - S4
     - The default count of 8 rests inside the bleed's range, so no transistor run makes a slice step
       and a lost count reloads as the default.
     - medium
     - The wake-up bench loads the rail after ready until the count steps, checks the rail through the
       step, and requires the stepped count after the second wake-up.
     - count rows and step rail row of the wakeup bench

Review of the first cut
-----------------------

The first cut was run at the three corners and read as netlists, and the revised rail control was
then read again by hand from the first cut's measured figures. The numbering follows on from the
first reading.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The converter draws 2.1 pC a cycle against 1.2 pC budgeted, and the OTA and divider 78 to
       159 uA against 50 uA, while a slice gives 42.8, 64.7 or 96.9 uA. A default count of 8 is short
       at tt and ss_cold, and the wake-up at ss_cold took about 116 cycles.
     - high
     - The default count is 12, a boost of about 1 mA charges the rail in CHARGE only, and the count
       is searched before ready.
     - wakeup row at every corner
   * - 15
     - The rest point droops by 30 to 47 mV from 0.1 to 8 slices of bleed inside a window 32 mV
       wide, and moves 5 to 7 mV sigma with the OTA's mismatch, so the count could stop with the rail
       at a threshold and step during a record (-4.9 dB of attenuation at ff_hot).
     - high
     - The droop serves as the bleed-current sensor. Inner thresholds (0.897 and 0.913 V) apply
       before ready and outer ones after it, so that a record starts with bleed current in hand each
       way. The OTA's input pair is enlarged for 2 mV sigma at the rail.
     - tone_count_steps and attenuation rows; ota_offset and inner_window rows of the loop bench
   * - 16
     - Slice enables decoded from a binary count on 200 um lines could glitch on a step that changes
       several bits.
     - medium
     - The count is a thermometer register, and each enable is one gate of two phase flops and its
       own count bit.
     - wakeup bench through the count's steps; step rail row
   * - 17
     - The phase margin was 49.7 degrees at ss_cold on the schematic, before extraction loads the
       OTA's output.
     - medium
     - The schematic must hold 50 degrees at every corner and bleed current.
     - loop_margin row (schematic); phase_margin row
   * - 18
     - A rerun of the tone on another machine of the same kind did not finish in the bench's
       115-minute limit, and the window's 90 mismatch runs cost 2.3 CPU hours, so a slower machine
       would fail CI's limit.
     - high
     - The whole-IP benches end 131 cycles (tone) or 12 cycles (wake-up) after ready and time their
       load and power-down from ready, so that no corner simulates idle cycles. The wake-up runs at
       reltol 1e-3, which gave the same figures as a run at 5e-4; the tone runs its wake-up at 1e-3
       and its record at 2e-4 with KLU, which gave the attenuation at tt within 0.1 dB of a run at
       1e-4. A window seed takes four bisections in one run (about 20 s). The wake-up bench runs
       the slice control as an event model of its gate netlist (row 24), and the tone runs it on
       the kit's transistors (row 25), within 49 to 54 CPU minutes against a budget of 80.
     - CPU times in the README; CI's log of cores, wall time and CPU time
   * - 19
     - A held count that no longer fits (a held 16 at ff_hot once the load has gone) rests the rail
       above the window, SETTLE waits its 32 cycles, and TRACK steps down once every 9 cycles: 77 to
       95 cycles.
     - high
     - SETTLE is fixed (8 cycles at first, 12 since row 27) and the lockout before ready is 6
       cycles (4 at first, which let the count step twice at ss_cold before the rail reached the
       inner window). A held 16 at ff_hot takes 71 cycles.
     - second wake-up of the wakeup bench, which follows a load that raised the count and ended at
       power-down
   * - 20
     - A 2 mV OTA needs input devices of about 11 um2, whose gates put about 90 fF on a 10 kohm sense
       node: a pole near 150 MHz that costs 5 to 8 degrees at the crossover.
     - high
     - The divider is compensated with a cap_cmim across its upper resistor.
     - loop_margin and phase_margin rows at ss_cold; ota_offset row
   * - 21
     - With the rail resting just inside the lower outer threshold, a converter dip of 17.6 mV takes
       it to 0.868 V, 32 mV from 0.90 V.
     - high
     - The dip is measured with the count held; the lower thresholds rise if it exceeds 15 mV.
     - rail row at every corner; the tone bench prints the dip (rail_dip_mv)
   * - 22
     - At ss_cold a count of 12 leaves 0.8 slice of bleed, and a rail falling from the CHARGE
       overshoot spends 21 to 37 ns inside the inner window, so early samples could confirm ready at a
       count that is too low.
     - medium
     - No sample counts towards ready before the fixed SETTLE has ended.
     - wakeup and tone benches print the count at ready, and the tone the rail's rest point
   * - 23
     - Found in the tone at ss_cold with larger slices: after the wake-up's ramp from 0 to 0.96 V
       the window's compensated preamp gates read the rail 18 mV high, decaying over about 140 ns,
       so ready was confirmed with the rail at 0.883 V and the count at 12, and the count stepped
       during the record.
     - high
     - The window's divider is four times wider and has no compensation caps, so its taps follow
       the rail within about 2 ns; the thresholds are centred again by the upper arm.
     - tone_count_steps and attenuation rows at ss_cold; window rows for the thresholds
   * - 24
     - The slice control as 1,324 kit-cell transistors is half of the whole-IP benches' devices, and
       device evaluation is 91% of their CPU time, so the tone cannot meet its 40 CPU minutes on
       transistors at the reltol that its charges need.
     - high
     - The whole-IP benches run the synthesised gate netlist, with each cell's function from the
       kit's Liberty file, as an event model in Icarus Verilog through ngspice's d_cosim, with its
       outputs driven rail to rail after 0.3 ns. The event model takes about half the time a
       Newton iteration. Its XSPICE devices make ngspice cut trtol from 7 to 1, which doubled the
       time points until the bench set xtrtol=7, the default with which its tolerances were
       chosen. Only the wake-up bench keeps the event model, because none of its figures reads
       the supply pin; the tone runs the slice control on the kit's transistors (row 25).
     - wakeup rows; CPU times in the README

The first cut's rail_rest row asked the rest point to lie inside the outer window with 5 mV of
margin at 0.1, 3 and 8 slices of bleed. The revised loop uses the droop on purpose, so that at 0.1
slice the rest point lies below the outer window by design, and the count steps up there. The row
is replaced by three rows on the loop bench, each in every one of 10 mismatch seeds at every
corner. The bleed current at which the rest point crosses the lower inner threshold must be at
least 1 slice, and the one at the upper inner threshold at most 7 slices, so that every record
starts with bleed current in hand each way. Their difference must be at least 2 slices, so that a
+2 step cannot jump over the inner window and the count cannot hunt before ready. An OTA offset
that moves the rest point out of reach, a loop whose gain flattens the droop, or one whose droop
is too steep fails one of the three, which is at least as strict as the first row against a late
or missing ready and a hunting count. The ota_offset row holds the OTA's own offset sigma to 2 mV.

Review of the schematic closed over corners
-------------------------------------------

The design that met every transistor row on the schematic was read again as netlists, RTL and
waveforms, and its tone at tt was run with the slice control on the kit's transistors. The
numbering follows on.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The event model of the slice control draws nothing from vdd, so the attenuation and power
       rows left out the logic's own charge. With the slice control on the kit's transistors the
       tone at tt gave 15.0 dB instead of 37.8 dB: in the four cycles after ready the supply drew
       70 to 190 fC more than later, while the timer ran the lockout as ready rose and the
       window's taps moved with ready.
     - high
     - The slice control moves the window to its outer taps on the fourth in-window sample, locks
       out 2 cycles while the gates settle, and raises ready as that lockout ends, so that no timer
       or tap moves in a record while the count holds. The tone runs the slice control's gate
       netlist on the kit's transistors at every corner, with a budget of 80 CPU minutes.
     - attenuation and power rows on the tone; the logic bench's wake case checks that no flop of
       the RTL or the gate netlist toggles after ready while the samples stay in the window
   * - 26
     - One window decision fed the boost and converting flops directly. A decision within
       microvolts of the lower inner threshold, still resolving at the capturing edge, could leave
       on without boost or converting, which no term of the RTL left: the bleed held, the
       converter stopped and the rail charging to vdd until en toggled. The same split between
       step, up and down could step the count the wrong way.
     - high
     - lo and hi are registered once and every state change is decoded from the copies; any other
       combination of the phase flops goes to SETTLE at the next edge. The register moves the end
       of CHARGE a cycle later, and SETTLE grows to 12 cycles (row 27).
     - logic bench on the RTL and the gate netlist: cases split_a and split_b (the forced splits),
       unknown_lo (an unknown lo at the edge that ends CHARGE; a listed miss on the gate netlist),
       resolve_0 and resolve_1 (its flop resolving each way) and edge (lo and hi changing at the
       capturing edge); a test that lo and hi each drive one flop; wakeup rows
   * - 27
     - CHARGE ends about two cycles after the rail crosses the lower inner threshold (three with
       the registered decision), while 16 slices and the boost raise the rail by 45 to 140 mV a
       cycle, so the rail overshoots to 1.1 to 1.25 V. No row moved with the 8-cycle SETTLE, but
       with the registered decision the window still read the rail high for up to 6 cycles after
       the bleed had drained it (ss_cold), and the wake-ups stepped the count the wrong way.
     - low as found, medium with the register
     - SETTLE is 12 cycles. A much shorter wake-up would need CHARGE to end earlier.
     - wakeup rows at every corner; the wake-up of a held count of 16 at ff_hot (71 cycles, a
       scratch run recorded in the design notes)

Review of the plan for the drawn core
-------------------------------------

The plan for drawing sa_core was read before the layout was drawn. The numbering follows on.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Magic extracts each finger of a multi-finger device as a device of its own, and signoff
       simulates its own extraction's devices as it finds them. sa_core's 77 MOS instances hold
       833 fingers, and a whole-IP bench's CPU time follows its device instances, so the tone
       would take about 1.3 times as long.
     - high
     - The benches simulate the project's own extraction (`layout/extract.tcl`), with parallel
       fingers merged by Magic's `ext2spice merge`, which `extracted` names and signoff checks
       against the schematic and Magic's capacitance: 79 MOS instances against 841 in Magic's
       extraction. On the first layout of the slice row, 60 ns of the tone at tt took 267 s with
       the merged slices and 360 s with Magic's.
     - instance counts and CPU times in the README; the CI runs of commits 60bb0a2 and 0cb7d84,
       whose tone took 52.2, 54.2 and 50.8 and then 35.4, 37.3 and 33.8 CPU minutes with the
       extracted core (the machine's speed differed between the runs)
   * - 29
     - The rail's capacitance to vdd-side nodes was 0.62 to 0.94 pF on the schematic, and each
       0.1 to 0.3 pF more costs 1 to 2 dB of attenuation.
     - medium
     - The rail straps run apart from the vdd, vbp and vbc lines, the bias lines of the slices lie
       on the far side of the source rows, and Crail's bottom plates at vss shield its top plates
       from everything below. The extraction adds about 80 fF, most of it between the cascodes'
       own drain and source stripes.
     - the loop bench's cp_ff on the extracted core beside the schematic's (README); attenuation
       rows on the extracted core

Review of the schematic against the ideal quantizer
---------------------------------------------------

The tone's codes were read against an ideal quantizer of the same record. The numbering follows
on.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The tone never gives code 0 or 15 at any corner, where an ideal quantizer of the same
       record gives 7 or 8 of each, so near Nyquist the end thresholds lie at least 4.9 mV beyond
       +/-262.5 mV, or the comparators see an input 1.8% smaller than the source's.
     - low
     - None needed for the SNDR row. The converter's DC staircases put the end thresholds 2 to 7
       mV outside +/-262.5 mV at every corner, of which the ladder's end taps give about 1.3 mV
       at tt; the pins see 99.9% of the source near Nyquist, and the comparators' input low-pass
       takes about 1% more. The full scale at DC and near Nyquist is given in the README.
     - the model benches' DC thresholds and input lag at every corner; the model bench's
       amplitude at the pins in the transistor tone at tt

Review of the drawn core and the model
--------------------------------------

The design with its core drawn and extracted and its model built was run again on a clean clone,
with the tone run on the extracted core at each count that the loop can rest on (the count held in a
copy of the slice control), the model run at the same counts, and the layout script and the model
read again. The numbering follows on.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The attenuation changes with the count at which the loop comes to rest, and CI showed one
       count a corner. On the extracted core at tt, counts 11 to 15 gave 25.6 to 38.8 dB, and at
       ss_cold a count of 14, where the wake-up bench comes to ready, gave 29.1 dB. At the bottom of
       the inner window the bleed carries a slice or two, the loop holds the rail loosely, and the
       rail follows the converter's charge; the window comparator's charge from vdd followed the
       rail by 1.4 to 3.1 fC per mV, and made most of what the pin saw.
     - high
     - The window's latch tail is smaller (1u/0.5u), which cuts that slope about three times with
       its thresholds unmoved. A count whose rail leaves the outer window after ready is not a
       rest, since the slice control steps it; every other count that reaches ready, with the rest
       point moved by up to three sigma of the OTA's and the window's mismatch, must give 26 dB.
     - the model_attenuation_any_count row at every corner; `make rest-sweep`, the transistor tone
       at every count that rests at tt and at the worst count of ss_cold and ff_hot (README)
   * - 32
     - The model rests higher than the transistors at the same count, by 2.5 mV at tt's count of
       12, so its attenuation agrees with theirs at that count but its curve over the counts is
       misplaced; at tt's counts of 13 to 15 it also gives 4 to 10 dB more than the transistors.
     - medium
     - The model's current shape over a cycle now comes from the converter's tone cycles, where
       the comparators draw a tenth of their charge in the middle of each half cycle, against a
       fiftieth on held codes; that moves the model's samples of the rail 1.1 mV down at tt. The
       rest of the distance, about 1.4 mV in the rail's mean at the same count, and the
       transistors' floor of 39 to 40 dB at counts of 12 and more, which the model lacks, are not
       found yet.
     - the model_rest row at tt (listed while it misses); `make rest-sweep`
   * - 33
     - Two builds of one commit could write extractions that differ: the capacitors were sorted
       as whole lines, and Magic may write a capacitor's two nodes either way round, which moves
       the whole-IP figures by a few tenths of a dB.
     - low
     - Each capacitor's nodes are put in order before the capacitors are sorted.
     - `tests/test_layout.py`, two builds compared byte for byte
