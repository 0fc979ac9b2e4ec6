Window comparator thresholds
.include build/netlist/window.spice

.param tclk=5n
.param dwell=15n
.param base=0.889
.param start=-16m
.param step=4m

* Supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refpsrc 0 {vrefp}
rrefp refpsrc refp 50

* Clock from the vdd-domain buffer, falling edges at 2.5 ns plus whole periods
vclk clksrc 0 pulse(0 {vdd} 0 50p 50p 2.45n {tclk})
rclk clksrc clk 200

* Rail staircase, one step per three clocks, moved 0.5 ns after a rising edge
* Step 0 sits 40 mV below the range and sets both output latches.
.func level(c) {c < 1 ? -0.04 : start + step * (c - 1)}
.func stage(t) {floor((t - 0.5n) / dwell)}
brail railsrc 0 v = base + level(stage(time) - 1) + (level(stage(time)) - level(stage(time) - 1)) * min(1, (time - 0.5n - dwell * stage(time)) / 100p)
rrail railsrc rail 1

xdut vdd vss clk rail refp lo hi window

* Flip-flop inputs of the slice control
xlop lob lo vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xlon lob lo vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xhip hib hi vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xhin hib hi vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
clo lo 0 2f
chi hi 0 2f

* Half of the supply for the output crossings
rhalf1 vdd half 1meg
rhalf2 half 0 1meg

.control
set num_threads=1

* Search each threshold in three passes of finer steps
foreach side 0 1
  if $side = 0
    alterparam base = 0.889
  else
    alterparam base = 0.921
  end
  set begin = -16m
  set size = 4m
  set count = 9
  set pass = 1
  while $pass le 3
    alterparam start = $begin
    alterparam step = $size
    reset
    let stop = 15n * $count + 15n
    tran 10p $&stop

    * Check the first step, then find the step that flips the output
    let tflip = -1
    if $side = 0
      meas tran first find v(lo) at=14.5n
      meas tran vsupply find v(vdd) at=14.5n
      let wrong = first lt 0.9 * vsupply
      meas tran tflip when v(lo)=v(half) fall=1 td=15n
    else
      meas tran first find v(hi) at=14.5n
      meas tran vsupply find v(vdd) at=14.5n
      let wrong = first gt 0.1 * vsupply
      meas tran tflip when v(hi)=v(half) rise=1 td=15n
    end
    if wrong
      echo "error: output not set before pass $pass"
      quit 1
    end
    if tflip lt 0
      echo "error: no trip point in pass $pass"
      quit 1
    end
    let trip = $begin + $size * (floor((tflip - 0.5n) / 15n) - 1.5)
    echo "side $side pass $pass trip $&trip"

    * Narrow the range around this estimate
    let next = $size / 8
    let first = trip - 6 * next
    set begin = "$&first"
    set size = "$&next"
    set count = 13
    set result = "$&trip"
    let npass = $pass + 1
    set pass = "$&npass"
    destroy all
  end
  let threshold = 1000 * $result
  if $side = 0
    echo "lo_threshold_mv = $&threshold"
  else
    echo "hi_threshold_mv = $&threshold"
  end
end
.endc
.end
