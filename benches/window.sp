Window comparator thresholds
.include build/netlist/window.spice

.param tclk=5n

* Supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refpsrc 0 {vrefp}
rrefp refpsrc refp 50

* Clock from the vdd-domain buffer, falling edges at 0.45 ns plus whole periods
vclk clksrc 0 pulse({vdd} 0 0.45n 50p 50p 2.45n {tclk})
rclk clksrc clk 200

* Rail held at one level for each decision
vrail railsrc 0 dc 0.889
rrail railsrc rail 1

* Threshold select from the slice control's ready flip-flop
vouter outersrc 0 dc 0
router outersrc outer 200

xdut vdd vss clk rail refp outer lo hi window

* Flip-flop inputs of the slice control
xlop lob lo vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xlon lob lo vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xhip hib hi vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xhin hib hi vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
clo lo 0 2f
chi hi 0 2f

.control
set num_threads=1
option noinit

* The step control stays at ngspice's default (trtol 7). Loosened to 30 it took a quarter less CPU,
* but with the window's smaller latch tail one mismatch seed at ff_hot stopped on "timestep too
* small" at node refp, as the tone does with a loosened trtol (design notes).
let vsupply = @vdd[dc]
set vsupply = "$&vsupply"

* Bisect each threshold, one transient from the operating point for each decision
* The rail sits at one level for four clock cycles and the fourth decision is read just
* before its capturing edge. The preamp settles slowly (55% in the first cycle after a
* rail step, with a 10% tail over 100 ns), so the rail never moves within a transient,
* and four cycles bring the kickback on the preamp gate to its steady state.
* Levels are whole units of 10/1024 mV from the nominal threshold. The outer searches span
* 5 mV either side, and their ends are decided only if the bracket stays there. An inner
* threshold is first predicted from its outer one through the divider's ratio, then the
* prediction +/-4 units is decided; past a wrong end the bracket grows to three times
* its width until both ends are decided.
set unit = 0.009765625
set late = 0
foreach case 0 1 2 3
  if $case = 0
    set name = lo_threshold_mv
    set base = 0.889
    set out = lo
    set watch = 1
    set select = 1
  end
  if $case = 1
    set name = hi_threshold_mv
    set base = 0.921
    set out = hi
    set watch = 0
    set select = 1
  end
  if $case = 2
    set name = lo_inner_threshold_mv
    set base = 0.897
    set out = lo
    set watch = 1
    set select = 0
  end
  if $case = 3
    set name = hi_inner_threshold_mv
    set base = 0.913
    set out = hi
    set watch = 0
    set select = 0
  end

  * Start from the whole span, or from the prediction for an inner threshold
  set top = 512
  set bottom = -512
  set checktop = 2
  set checkbottom = 2
  if $select = 0
    if $watch = 1
      set outerunits = $lounits
      set outerbase = 0.889
    else
      set outerunits = $hiunits
      set outerbase = 0.921
    end
    let level = $outerbase + $outerunits * $unit * 1m
    alter vouter dc = $vsupply
    alter vrail dc = level
    op
    if $watch = 1
      let ratio = v(xdut.tlo) / v(xdut.tlo_inner)
    else
      let ratio = v(xdut.thi) / v(xdut.thi_inner)
    end
    let guess = floor((level * ratio - $base) / ($unit * 1m) + 0.5)
    let upper = guess + 4
    let lower = guess - 4
    set top = "$&upper"
    set bottom = "$&lower"
    set checktop = 0
    set checkbottom = 0
    destroy all
  end
  let level = $select * $vsupply
  alter vouter dc = level

  set runs = 0
  set done = 0
  while $done = 0
    * Pick the next level: an unchecked end, the middle, or an end the bracket stayed at
    set role = 0
    if $checktop = 0
      set role = 1
    else
      if $checkbottom = 0
        set role = 2
      else
        let span = $top - $bottom
        if span gt 2
          set role = 3
        else
          if $checktop = 2
            set role = 1
          else
            if $checkbottom = 2
              set role = 2
            else
              set done = 1
            end
          end
        end
      end
    end
    if $role = 1
      set units = $top
    end
    if $role = 2
      set units = $bottom
    end
    if $role = 3
      let mid = floor(($top + $bottom) / 2)
      set units = "$&mid"
    end

    if $done = 0
      * Decide at this level
      let level = $base + $units * $unit * 1m
      alter vrail dc = level
      tran 100p 17.95n
      let vrail = -1
      let vout = $vsupply / 2
      let vleft = 0
      let vright = 0
      meas tran vrail find v(rail) at=15.45n
      meas tran vout find v($out) at=17.9n
      meas tran vleft find v(xdut.ol$out) at=17.9n
      meas tran vright find v(xdut.or$out) at=17.9n
      let split = abs(vleft - vright) / $vsupply
      let swing = abs(vout / $vsupply - 0.5)

      * Give a late decision the rest of its cycle, then check that it settled
      if split lt 0.8 | swing lt 0.4
        destroy all
        tran 100p 20.45n
        let vrail = -1
        let vout = $vsupply / 2
        meas tran vrail find v(rail) at=15.45n
        meas tran vout find v($out) at=20.4n
        let swing = abs(vout / $vsupply - 0.5)
        if swing lt 0.4
          echo "error: $name decision at $units units not settled in its cycle (output $&vout V)"
          quit 1
        end
        echo "$name decision at $units units settled after its capturing edge"
        let count = $late + 1
        set late = "$&count"
      end
      if vrail lt 0
        echo "error: $name decision at $units units has no rail level"
        quit 1
      end
      if $watch = 1
        let above = vout lt $vsupply / 2
      else
        let above = vout gt $vsupply / 2
      end
      set rail = "$&vrail"
      set side = 0
      if above
        set side = 1
      end
      let count = $runs + 1
      set runs = "$&count"
      destroy all

      * Narrow the bracket, or widen it after a wrong prediction
      if $role = 3
        if $side = 1
          set top = $units
          set railtop = $rail
          set checktop = 1
        else
          set bottom = $units
          set railbottom = $rail
          set checkbottom = 1
        end
      end
      if $role = 1
        if $side = 1
          set railtop = $rail
          set checktop = 1
        else
          if $top ge 512
            echo "error: $name reads below at +5 mV, threshold out of range"
            quit 1
          end
          let upper = min($top + 2 * ($top - $bottom), 512)
          set bottom = $top
          set railbottom = $rail
          set checkbottom = 1
          set top = "$&upper"
          set checktop = 0
        end
      end
      if $role = 2
        if $side = 1
          if $bottom le -512
            echo "error: $name reads above at -5 mV, threshold out of range"
            quit 1
          end
          let lower = max($bottom - 2 * ($top - $bottom), -512)
          set top = $bottom
          set railtop = $rail
          set checktop = 1
          set bottom = "$&lower"
          set checkbottom = 0
        else
          set railbottom = $rail
          set checkbottom = 1
        end
      end
    end
  end

  * Report the middle of the decided bracket
  let threshold = 1000 * (($railtop + $railbottom) / 2 - $base)
  let width = 1000 * ($railtop - $railbottom)
  let middle = ($top + $bottom) / 2
  if $watch = 1 & $select = 1
    set lounits = "$&middle"
  end
  if $watch = 0 & $select = 1
    set hiunits = "$&middle"
  end
  echo "$name = $&threshold"
  echo "$name bracket $&width mV from $runs decisions"
end
echo "window decisions settled after their capturing edge: $late"
.endc
.end
