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
vrst rst_in 0 pwl(0 0 10n 0 10.05n {vdd})
rrst rst_in rst_n 100
ven en_in 0 pwl(0 0 20n 0 20.05n {vdd})
ren en_in en 100

xdut vdd 0 inp inn refp refn clk en rst_n code0 code1 code2 code3 ready rind_flash

* code receivers on their own 0.9 V supply
vreceiver vrx 0 {receiver}
vclkrx clkrx 0 pulse(0 {receiver} {period/2} 50p 50p {period/2-50p} {period})
xrx0 rx0 clkrx code0 vrx vrx 0 sg13g2_dfrbpq_1
xrx1 rx1 clkrx code1 vrx vrx 0 sg13g2_dfrbpq_1
xrx2 rx2 clkrx code2 vrx vrx 0 sg13g2_dfrbpq_1
xrx3 rx3 clkrx code3 vrx vrx 0 sg13g2_dfrbpq_1
cready ready 0 10f

.save v(clk) v(ready) v(sigp) v(sign) i(vsupply) @r.xdut.rstrap[i] v(vdd) v(xdut.rail)
.save v(code0) v(code1) v(code2) v(code3)
* Steps between clock edges are capped at 250 ps, fine enough for the tone and the charge records.
.tran 250p 1.1u

.control
set wr_singlescale
set wr_vecnames
run
let vin = v(sigp) - v(sign)
let isupply = -i(vsupply)
let icore = @r.xdut.rstrap[i]
let vsupply = v(vdd)
let rail = v(xdut.rail)
wrdata tone.dat clk ready vin isupply icore vsupply rail code0 code1 code2 code3
.endc
