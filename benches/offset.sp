Comparator offset at tap 1
.include build/netlist/comparator.spice

.param vrail=0.9
.param tclk=5n
.param threshold=-262.5m
.param start=-48m
.param step=6m
.param rtap=235
.param ctap=1p

* Supplies
vrail rail 0 {vrail}
vss vss 0 0

* Clock from the rail-domain tree
vclk clksrc 0 pulse(0 {vrail} 2.5n 50p 50p 2.45n {tclk})
rclk clksrc clk 200

* References with the resistance and capacitor of a ladder tap
vrefa refasrc 0 {vrefn + (vrefp - vrefn) / 16}
rrefa refasrc refa {rtap}
crefa refa 0 {ctap}
vrefb refbsrc 0 {vrefn + 15 * (vrefp - vrefn) / 16}
rrefb refbsrc refb {rtap}
crefb refb 0 {ctap}

* Input staircase, one step per clock, moved 0.5 ns after the falling edge
* Cycles 0 and 1 sit 100 mV below the trip point and reset the output latch.
.func level(c) {c < 2 ? -0.1 : start + step * (c - 2)}
.func cycle(t) {floor((t - 0.5n) / tclk)}
bvid vid 0 v = threshold + level(cycle(time) - 1) + (level(cycle(time)) - level(cycle(time) - 1)) * min(1, (time - 0.5n - tclk * cycle(time)) / 100p)
binp inpsrc 0 v = vcm + 0.5 * v(vid)
binn innsrc 0 v = vcm - 0.5 * v(vid)
rinp inpsrc inp 50
rinn innsrc inn 50

xdut rail vss clk inp inn refa refb q comparator

* Encoder input load
xloadp qb q rail rail sg13_lv_pmos w=3.4u l=0.13u ng=1 m=1
xloadn qb q vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1 m=1
cwire q 0 3f

.control
set num_threads=1

* Search the trip point in three passes of finer steps
set begin = -48m
set size = 6m
set count = 17
set pass = 1
while $pass le 3
  alterparam start = $begin
  alterparam step = $size
  reset
  let stop = 5n * $count + 9n
  tran 5p $&stop

  * Check the reset cycle, then find the first high decision
  meas tran qreset find v(q) at=9.5n
  if qreset gt 0.1
    echo "error: output not reset in pass $pass"
    quit 1
  end
  let ttrip = -1
  meas tran ttrip when v(q)=0.45 rise=1 td=10n
  if ttrip lt 0
    echo "error: no trip point in pass $pass"
    quit 1
  end
  let trip = $begin + $size * (floor((ttrip - 12.5n) / 5n) - 0.5)
  echo "pass $pass trip $&trip"

  * Narrow the range around this estimate
  let next = $size / 6
  let first = trip - 6 * next
  set begin = "$&first"
  set size = "$&next"
  set count = 13
  set result = "$&trip"
  let npass = $pass + 1
  set pass = "$&npass"
  destroy all
end
let offset = 1000 * $result
echo "offset_mv = $&offset"
.endc
.end
