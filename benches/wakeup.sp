rind-flash wake-up bench

.include build/netlist/ladder.spice
.include build/netlist/comparator.spice
.include build/netlist/encoder.spice
.include build/netlist/sa_core.spice
.include build/netlist/window.spice
.include build/netlist/bias.spice
.include build/netlist/clock.spice
.include build/netlist/slice_ctrl_event.spice
.include spice/converter.spice
.include spice/rind_flash.spice

.param fclk=200e6
.param period={1/fclk}
.param receiver=0.9
.param lsb={2*(vrefp-vrefn)/16}
.param dc_input={4.5*lsb}
.param load_rate=0.06
.param load_max=6
.param load_delay=30
.param load_ramp=100
.param load_hold=80
.param power_down=100

* supply and references
vsupply vdd 0 {vdd}
vrefp_source refp_in 0 {vrefp}
vrefn_source refn_in 0 {vrefn}
rrefp refp_in refp 10
rrefn refn_in refn 10

* DC input in the middle of code 12, through 50 ohm per side
vsigp sigp 0 {vcm+dc_input/2}
vsign sign 0 {vcm-dc_input/2}
rsigp sigp inp 50
rsign sign inn 50

* clock with 50 ps edges through 50 ohm
vclk clk_in 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
rclk clk_in clk 50

* time since the first ready, in ns
* The bench times its load and its power-down from ready, so that no corner simulates idle
* cycles. Once started, the timer keeps running through the power-down.
btimer 0 since i={1e-12 * 1e9 * max(0.5 * (1 + tanh((v(ready) - vdd/2) / 0.02)), 0.5 * (1 + tanh((v(since) - 0.5) / 0.05)))}
csince since 0 1p
rsince since 0 1g
* The timer holds itself on, so its operating point has a second solution near 1 MV; start it at 0.
.ic v(since)=0

* reset, enable, then power-down and a second enable timed from ready
.param off_at={load_delay+load_ramp+load_hold}
.param on_at={load_delay+load_ramp+load_hold+power_down}
vrst rst_in 0 pwl(0 0 4n 0 4.05n {vdd})
rrst rst_in rst_n 100
venable enable 0 pwl(0 0 10n 0 10.05n {vdd})
ben en_in 0 v={v(enable) * (1 - 0.5 * (tanh((v(since) - off_at) / 0.02) - tanh((v(since) - on_at) / 0.02)))}
ren en_in en 100

xdut vdd 0 inp inn refp refn clk en rst_n code0 code1 code2 code3 ready rind_flash

* extra rail load after the first ready, off at power-down
* A bench copy of one slice sets the load in slices of each corner. The load rises at 0.06 slice
* a nanosecond from 30 ns after ready until the count has stepped, and then holds, so that it
* always takes more than the bleed can give up before the rail reaches the lower outer threshold,
* and no more than one +2 step covers, whatever bleed current the wake-up left in hand. It stops
* at 6 slices. The load is tied to the strap node inside the IP.
xreplica_source replica_x xdut.vbp vdd vdd sg13_lv_pmos w=104u l=0.2u ng=26
xreplica_cascode replica_d xdut.vbc replica_x vdd sg13_lv_pmos w=52u l=0.2u ng=13
vreplica_meter replica_d replica_rail 0
vreplica_rail replica_rail 0 0.9
bload_gate load 0 v={vdd * 0.5 * (tanh((v(since) - load_delay) / 0.02) - tanh((v(since) - off_at) / 0.02))}
rload_gate load 0 1meg
bload xdut.rail_core 0 i={v(slices) * i(vreplica_meter) * v(load) / vdd}

* slice count, and the count held from 5 ns after ready on
bcount count 0 v={(v(xdut.s0) + v(xdut.s1) + v(xdut.s2) + v(xdut.s3) + v(xdut.s4) + v(xdut.s5) + v(xdut.s6) + v(xdut.s7) + v(xdut.s8) + v(xdut.s9) + v(xdut.s10) + v(xdut.s11) + v(xdut.s12) + v(xdut.s13) + v(xdut.s14) + v(xdut.s15)) / vdd}
rcount count 0 1meg
bheld 0 held i={1e-3 * (v(count) - v(held)) * 0.5 * (1 - tanh((v(since) - 5) / 0.5))}
cheld held 0 1p
rheld held 0 1g

* load in slices, rising until the count has stepped up
bgrow 0 slices i={1e-12 * 1e9 * load_rate * 0.5 * (tanh((v(since) - load_delay) / 0.02) - tanh((v(since) - off_at) / 0.02)) * 0.5 * (1 - tanh((v(count) - v(held) - 0.5) / 0.05)) * 0.5 * (1 - tanh((v(slices) - load_max) / 0.01))}
cgrow slices 0 1p
rgrow slices 0 1g
.ic v(slices)=0

* time since the second ready, in ns
btail 0 tail i={1e-12 * 1e9 * 0.5 * (1 + tanh((v(ready) - vdd/2) / 0.02)) * 0.5 * (1 + tanh((v(since) - on_at - 5) / 0.5))}
ctail tail 0 1p
rtail tail 0 1g

* code receivers on their own 0.9 V supply
vreceiver vrx 0 {receiver}
vclkrx clkrx 0 pulse(0 {receiver} {period/2} 50p 50p {period/2-50p} {period})
xrx0 rx0 clkrx code0 vrx vrx 0 sg13g2_dfrbpq_1
xrx1 rx1 clkrx code1 vrx vrx 0 sg13g2_dfrbpq_1
xrx2 rx2 clkrx code2 vrx vrx 0 sg13g2_dfrbpq_1
xrx3 rx3 clkrx code3 vrx vrx 0 sg13g2_dfrbpq_1
cready ready 0 10f

.save v(clk) v(en) v(ready) v(sigp) v(sign) v(xdut.rail) v(load) v(xdut.conv_en) v(since) v(tail) v(slices) v(count) v(held)
.save v(code0) v(code1) v(code2) v(code3)
.save v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(xdut.s7) v(xdut.s8) v(xdut.s9) v(xdut.s10) v(xdut.s11) v(xdut.s12) v(xdut.s13) v(xdut.s14) v(xdut.s15)
* The run ends 12 cycles after the second ready; the stop time only bounds a wake-up that fails.
.tran 250p 1.2u

* tolerance
* Its figures are cycles, codes, counts and millivolts, which reltol 1e-3 gives as 5e-4 does.
* Keep trtol at its default of 7: the slice control's XSPICE devices would make ngspice cut it to 1
* and take twice the time points.
.option klu reltol=1e-3 xtrtol=7

.control
set wr_singlescale
set wr_vecnames
stop when v(tail) > 60
run
let vin = v(sigp) - v(sign)
let rail = v(xdut.rail)
let conv_en = v(xdut.conv_en)
let s0 = v(xdut.s0)
let s1 = v(xdut.s1)
let s2 = v(xdut.s2)
let s3 = v(xdut.s3)
let s4 = v(xdut.s4)
let s5 = v(xdut.s5)
let s6 = v(xdut.s6)
let s7 = v(xdut.s7)
let s8 = v(xdut.s8)
let s9 = v(xdut.s9)
let s10 = v(xdut.s10)
let s11 = v(xdut.s11)
let s12 = v(xdut.s12)
let s13 = v(xdut.s13)
let s14 = v(xdut.s14)
let s15 = v(xdut.s15)
wrdata wakeup.dat clk en ready vin rail load conv_en code0 code1 code2 code3 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
* report the simulator's time for the CPU budget
* ngspice reports elapsed time only, so ps lists the CPU time of each ngspice run on the machine;
* this run's line names its own deck.
rusage time
shell ps -o time -o args -C ngspice
.endc
