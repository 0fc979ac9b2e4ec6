rind-flash model parameters of the converter
.include build/netlist/ladder.spice
.include build/netlist/comparator.spice
.include build/netlist/encoder.spice
.include build/netlist/clock.spice
.include spice/converter.spice

* held levels, the tone's gate and the piece's length, written by the model bench into the run folder
.include converter_input.inc

* differential input: the held level, or the gated tone from its segment's start
bsigp sigp 0 v={vcommon + 0.5*(v(level) + v(gate)*tone_amplitude*sin(2*pi*tone_frequency*(time - tone_start)))}
bsign sign 0 v={vcommon - 0.5*(v(level) + v(gate)*tone_amplitude*sin(2*pi*tone_frequency*(time - tone_start)))}

.param period=5n
.param receiver=0.9

* supplies, the rail held by a source through the rail strap
vdd vdd 0 {vdd}
vrail railsrc 0 0.9
rstrap railsrc rail 0.5
ven conv_en 0 {vdd}

* references through 10 ohm, input through 50 ohm per side
vrefp_source refp_in 0 {vrefp}
vrefn_source refn_in 0 {vrefn}
rrefp refp_in refp 10
rrefn refn_in refn 10
rsigp sigp inp 50
rsign sign inn 50

* clock with 50 ps edges through 50 ohm, first rising edge at 2.5 ns
vclk clk_in 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
rclk clk_in clk 50

xclock vdd rail 0 clk conv_en clk_conv clk_vdd clock
xconv rail 0 clk_conv inp inn refp refn code0 code1 code2 code3 converter

* code pins and their receivers on a 0.9 V supply, as in the top level and the tone bench
xwc0 code0 0 cparasitic c=30f
xwc1 code1 0 cparasitic c=30f
xwc2 code2 0 cparasitic c=30f
xwc3 code3 0 cparasitic c=30f
vreceiver vrx 0 {receiver}
vclkrx clkrx 0 pulse(0 {receiver} {period/2} 50p 50p {period/2-50p} {period})
xrx0 rx0 clkrx code0 vrx vrx 0 sg13g2_dfrbpq_1
xrx1 rx1 clkrx code1 vrx vrx 0 sg13g2_dfrbpq_1
xrx2 rx2 clkrx code2 vrx vrx 0 sg13g2_dfrbpq_1
xrx3 rx3 clkrx code3 vrx vrx 0 sg13g2_dfrbpq_1

* Steps are capped at 50 ps, so that the charge of each cycle and its shape are resolved.
.option klu reltol=1e-3
.tran 50p {(cycles + 1)*period}

.control
set wr_singlescale
set wr_vecnames
run
let rail_current = i(vrail)
let supply_current = -i(vdd)
let vin = v(sigp) - v(sign)
let vpin = v(inp) - v(inn)
wrdata converter.dat clk rail_current supply_current vin vpin v(xconv.q1) v(xconv.q2) v(xconv.q3) v(xconv.q4) v(xconv.q5) v(xconv.q6) v(xconv.q7) v(xconv.q8) v(xconv.q9) v(xconv.q10) v(xconv.q11) v(xconv.q12) v(xconv.q13) v(xconv.q14) v(xconv.q15) v(xconv.t1) v(xconv.t15)
rusage time
.endc
.end
