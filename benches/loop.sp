rind-flash bleed loop stability and rail rest point
.include build/netlist/bias.spice
.include build/netlist/sa_core.spice

* reference step first: bleed held, rail forced, no load
.param hold=1 rforce=1m rbreak=1e12 surplus=0 slice=0

* supplies and references
vdd vdd 0 {vdd}
vrefp refp 0 {vrefp}
von on 0 {vdd}
voff off 0 0
vhold hold 0 {hold*vdd}

* one loop, broken at the OTA output; the slice current is read at the core's supply
* In the reference step rbreak leaves the bleed gate to the hold switch alone.
xbias vdd 0 off vbp vbc vbn bias
vslice vdd vcore 0
xcore vcore 0 rail refp vbp vbc vbn on on on on on on on on off off off off off off off off
+ hold off off out gate sa_core
rbreak gate gatep {rbreak}
vprobe gatep out dc 0 ac 0
iprobe 0 out dc 0 ac 0

* copy for the rail's capacitance to the supply side, rail forced and bleed held off
* Its bias lines move with its own supply, so that only the rail's coupling is seen.
vddr vddr 0 {vdd} ac 0
xcorer vddr 0 railr refp vbpr vbcr vbnr on on on on on on on on off off off off off off off off
+ on off off otar gater sa_core
bvbp vbpr 0 v={v(vddr) - v(vdd) + v(vbp)}
bvbc vbcr 0 v={v(vddr) - v(vdd) + v(vbc)}
bvbn vbnr 0 v={v(vbn)}
vforcer railr 0 0.905

* rail forcing for the reference step
vforce force 0 0.905
rforce rail force {rforce}

* converter load leaving the swept number of slices to the bleed
vslices slices 0 0.1
bload rail 0 i={surplus - v(slices)*slice}

.control
* surplus and slice current of this very instance
op
let slice_a = i(vslice)/8
let surplus_a = i(vforce)
let slice_ua = slice_a*1e6
let surplus_ua = surplus_a*1e6
echo slice_ua = $&slice_ua
echo surplus_ua = $&surplus_ua

* rail capacitance to the supply side
alter vddr acmag=1
ac lin 1 10meg 10meg
let cp_ff = abs(imag(i(vforcer)))/(2*pi*1e7)*1e15
echo cp_ff = $&cp_ff

* release the rail and the bleed, and load the rail
alterparam hold=0
alterparam rforce=1e12
alterparam rbreak=1m
alterparam surplus=$&op1.surplus_a
alterparam slice=$&op1.slice_a
reset

* loop gain at 0.1, 3 and 8 slices, voltage then current injection
alter vslices dc=0.1
op
let r = v(rail)
set rail_0p1 = "$&r"
alter vprobe acmag=1
ac dec 40 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
alter iprobe acmag=0
alter vslices dc=3
op
let r = v(rail)
set rail_3 = "$&r"
alter vprobe acmag=1
ac dec 40 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
alter iprobe acmag=0
alter vslices dc=8
op
let r = v(rail)
set rail_8 = "$&r"
alter vprobe acmag=1
ac dec 40 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
alter iprobe acmag=0

* combine the injections (Tian); ac1 is the capacitance run, then a voltage and a current run per case
let tv1 = -ac2.v(out)/ac2.v(gatep)
let tv2 = -ac4.v(out)/ac4.v(gatep)
let tv3 = -ac6.v(out)/ac6.v(gatep)
let il1 = -ac3.i(vprobe)
let il2 = -ac5.i(vprobe)
let il3 = -ac7.i(vprobe)
let ti1 = (1 - il1)/il1
let ti2 = (1 - il2)/il2
let ti3 = (1 - il3)/il3
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t3 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)
let g1 = db(t1)
let g2 = db(t2)
let g3 = db(t3)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let p3 = 180/pi*cph(t3)
* find each case's crossover
* A case whose loop gain stays below 0 dB has no crossover and cannot ring; it prints its peak gain
* and leaves the margin to the cases that cross. A run in which no case crosses fails.
let phase_margin_deg = 1000
foreach case 1 2 3
  set label = 8
  if $case = 1
    set label = "0p1"
  end
  if $case = 2
    set label = 3
  end
  let gain = g$case
  let phase = p$case
  let freq = real(frequency)
  let last = length(gain) - 1
  let k = 0
  let found = 0
  while k lt last
    let next = k + 1
    if gain[k] ge 0
      if gain[next] lt 0
        let share = gain[k] / (gain[k] - gain[next])
        let crossing = freq[k] + share * (freq[next] - freq[k])
        let margin = 180 + phase[k] + share * (phase[next] - phase[k])
        let found = 1
        let k = last
      end
    end
    let k = k + 1
  end
  if found
    echo ugf_{$label} = $&crossing
    echo pm_{$label}_deg = $&margin
    let phase_margin_deg = min(phase_margin_deg, margin)
  else
    let peak = maximum(gain)
    echo no crossover with $label slices of bleed, peak loop gain $&peak dB
  end
end
if phase_margin_deg gt 999
  echo "error: the loop gain crosses 0 dB in no case"
  quit 1
end
echo phase_margin_deg = $&phase_margin_deg
echo rail_dc_0p1_v = $rail_0p1
echo rail_dc_3_v = $rail_3
echo rail_dc_8_v = $rail_8

* rest point against bleed current
* The rest point rises with the bleed current; a crossing is read as the count of sweep points below it.
dc vslices 0 10 0.02
let rest = v(rail)
let points = length(rest)
let below_lo = rest lt 0.897
let below_hi = rest lt 0.913
let inner_lo_slices = 0.02*(mean(below_lo)*points - 0.5)
let inner_hi_slices = 0.02*(mean(below_hi)*points - 0.5)
let inner_lo_slices = max(0, min(10, inner_lo_slices))
let inner_hi_slices = max(0, min(10, inner_hi_slices))
let inner_span_slices = inner_hi_slices - inner_lo_slices
let rail_offset_mv = 1000*(rest[200] - 0.905)
echo inner_lo_slices = $&inner_lo_slices
echo inner_hi_slices = $&inner_hi_slices
echo inner_span_slices = $&inner_span_slices
echo rail_offset_mv = $&rail_offset_mv
.endc
.end
