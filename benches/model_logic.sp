rind-flash model parameters of the slice control's supply charge
.include build/netlist/slice_ctrl.spice

* reset, enable and window decisions, written by the model bench into the run folder
.include logic_input.inc

.param period=5n

* supply read apart from the clock and the stimulus
vlogic vlogic 0 {vdd}

* clock with 50 ps edges through 50 ohm, first rising edge at 2.5 ns
vclk clk_in 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
rclk clk_in clk 50

xcontrol clk rst_n en lo hi s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 bleed_hold pd conv_en ready
+ boost outer vlogic 0 slice_ctrl

* wire loads of the top level
cs0 s0 0 15f
cs1 s1 0 15f
cs2 s2 0 15f
cs3 s3 0 15f
cs4 s4 0 15f
cs5 s5 0 15f
cs6 s6 0 15f
cs7 s7 0 15f
cs8 s8 0 15f
cs9 s9 0 15f
cs10 s10 0 15f
cs11 s11 0 15f
cs12 s12 0 15f
cs13 s13 0 15f
cs14 s14 0 15f
cs15 s15 0 15f
cboost boost 0 15f
couter outer 0 15f
cready ready 0 30f
chold bleed_hold 0 5f
cpd pd 0 5f
cconv conv_en 0 5f

.option klu reltol=1e-3
.tran 50p {cycles*period}

.control
set wr_singlescale
set wr_vecnames
run
let supply_current = -i(vlogic)
wrdata logic.dat clk supply_current ready
.endc
.end
