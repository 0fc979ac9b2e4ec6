rind-flash tone bench

.include build/netlist/ladder.spice
.include build/netlist/comparator.spice
.include build/netlist/encoder.spice
.include build/netlist/sa_core.spice
.include build/netlist/window.spice
.include build/netlist/bias.spice
.include build/netlist/clock.spice
.include build/netlist/slice_ctrl.spice
.include spice/converter.spice
.include spice/rind_flash.spice

.param fclk=200e6
.param period={1/fclk}
.param fin={63/128*fclk}
.param amplitude={(vrefp-vrefn)*0.891251}
.param receiver=0.9

* supply and references
vsupply vdd 0 {vdd}
vrefp_source refp_in 0 {vrefp}
vrefn_source refn_in 0 {vrefn}
rrefp refp_in refp 10
rrefn refn_in refn 10

* tone at -1 dBFS through 50 ohm per side
vsigp sigp 0 sin({vcm} {amplitude/2} {fin} 0 0 17)
vsign sign 0 sin({vcm} {-amplitude/2} {fin} 0 0 17)
rsigp sigp inp 50
rsign sign inn 50

* clock with 50 ps edges through 50 ohm
vclk clk_in 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
rclk clk_in clk 50

* reset, then enable
vrst rst_in 0 pwl(0 0 4n 0 4.05n {vdd})
rrst rst_in rst_n 100
ven en_in 0 pwl(0 0 10n 0 10.05n {vdd})
ren en_in en 100

* time since ready, in ns
* The run ends 131 cycles after ready, so that no corner simulates idle cycles.
btimer 0 since i={1e-12 * 1e9 * max(0.5 * (1 + tanh((v(ready) - vdd/2) / 0.02)), 0.5 * (1 + tanh((v(since) - 0.5) / 0.05)))}
csince since 0 1p
rsince since 0 1g
* The timer holds itself on, so its operating point has a second solution near 1 MV; start it at 0.
.ic v(since)=0

xdut vdd 0 inp inn refp refn clk en rst_n code0 code1 code2 code3 ready rind_flash

* code receivers on their own 0.9 V supply
vreceiver vrx 0 {receiver}
vclkrx clkrx 0 pulse(0 {receiver} {period/2} 50p 50p {period/2-50p} {period})
xrx0 rx0 clkrx code0 vrx vrx 0 sg13g2_dfrbpq_1
xrx1 rx1 clkrx code1 vrx vrx 0 sg13g2_dfrbpq_1
xrx2 rx2 clkrx code2 vrx vrx 0 sg13g2_dfrbpq_1
xrx3 rx3 clkrx code3 vrx vrx 0 sg13g2_dfrbpq_1
cready ready 0 10f

.save v(clk) v(ready) v(sigp) v(sign) i(vsupply) @r.xdut.rstrap[i] @r.xdut.rlogic[i] v(vdd) v(xdut.rail) v(since)
.save v(code0) v(code1) v(code2) v(code3)
.save v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(xdut.s7) v(xdut.s8) v(xdut.s9) v(xdut.s10) v(xdut.s11) v(xdut.s12) v(xdut.s13) v(xdut.s14) v(xdut.s15)
* Steps between clock edges are capped at 250 ps, fine enough for the tone and the charge records.
* The stop time only bounds a wake-up that fails.
.tran 250p 1.1u

* solver and tolerances
* The wake-up runs at reltol 1e-3, as the wake-up bench does, and the record from ready on at
* 2e-4: at tt it gave 28.54 dB of attenuation and 4.37 fC of supply spread against 28.45 dB and
* 4.39 fC at 1e-4, where 1e-3 moves the per-cycle charges by 7 to 14 fC. KLU is about a seventh
* faster than the default solver.
* The slice control runs as its gate netlist on the kit's transistors, because its own supply
* charge is part of the pin's.
.option klu reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
stop when v(ready) > 0.5
run
delete all
option reltol=2e-4
stop when v(since) > 655
resume
let vin = v(sigp) - v(sign)
let isupply = -i(vsupply)
let icore = @r.xdut.rstrap[i]
let ilogic = @r.xdut.rlogic[i]
let vsupply = v(vdd)
let rail = v(xdut.rail)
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
wrdata tone.dat clk ready vin isupply icore ilogic vsupply rail code0 code1 code2 code3 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
* report the simulator's time for the CPU budget
* ngspice reports elapsed time only, so ps lists the CPU time of each ngspice run on the machine;
* this run's line names its own deck.
rusage time
shell ps -o time -o args -C ngspice
.endc
