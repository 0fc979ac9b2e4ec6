rind-flash model parameters of the window comparator's supply charge and lag
.include build/netlist/window.spice

* rail steps, written by the model bench into the run folder
.include window_input.inc

.param period=5n

* supplies and reference
vdd vdd 0 {vdd}
vrefp refpsrc 0 {vrefp}
rrefp refpsrc refp 50

* clock from the vdd-domain buffer, falling edges at 0.45 ns plus whole periods
vclk clksrc 0 pulse({vdd} 0 0.45n 50p 50p {period/2-50p} {period})
rclk clksrc clk 200
rrail railsrc rail 1

xdut vdd 0 clk rail refp outer lo hi window

* flip-flop inputs of the slice control
xlop lob lo vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xlon lob lo 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xhip hib hi vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xhin hib hi 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
clo lo 0 2f
chi hi 0 2f

.tran 20p {cycles*period}

.control
set wr_singlescale
set wr_vecnames
run
let supply_current = -i(vdd)
let rail_current = -i(vrail)
let rail = v(rail)
let preamp = v(xdut.palo) - v(xdut.pblo)
wrdata window.dat clk supply_current rail_current rail preamp outer
.endc
.end
