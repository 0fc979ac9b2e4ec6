rind-flash model parameters of the slices, the bleed loop and the bias
.include build/netlist/bias.spice
.include build/netlist/sa_core.spice

* supplies and reference
vdd vdd 0 {vdd}
vrefp refp 0 {vrefp}

* core and bias with their supplies read apart, rail forced
vslice vdd vcore 0
vbiassup vdd vbiasd 0
vpd pd 0 0
von on 0 {vdd}
vboost boost 0 0
vhold hold 0 {vdd}
xbias vbiasd 0 pd vbp vbc vbn bias
xcore vcore 0 rail refp vbp vbc vbn on on on on on on on on on on on on on on on on
+ hold pd boost gate gate sa_core
vforce rail 0 0.9

* copy for the bias start-up, pd falling at 20 ns through 1 kohm, all slices on
vpds pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpds pdsrc pds 1k
vslices vdd vcores 0
xbiass vdd 0 pds vbps vbcs vbns bias
xcores vcores 0 rails refp vbps vbcs vbns vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd pds 0 gates gates sa_core
vforces rails 0 0.9

* copy for the bleed's large-signal response: the rail left at 1.13 V by CHARGE, 12 slices on, a
* load that leaves 4 slices to the bleed, and the hold released at 5 ns
vholdd holdd 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vsliced vdd vcored 0
xbiasd vdd 0 0 vbpd vbcd vbnd bias
xcored vcored 0 raild refp vbpd vbcd vbnd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0
+ holdd 0 0 gated gated sa_core
iloadd raild 0 dc 0
.ic v(raild)=1.13

.control
set wr_singlescale
set wr_vecnames
let top = @vdd[dc]
set top = "$&top"

* slices all on, then all off, bleed held
dc vforce 0 1.3 0.01
let slices = i(vslice)
let rail_current = i(vforce)
let bias_supply = i(vbiassup)
wrdata core_on.dat slices rail_current bias_supply
let on_slices = slices[90]
set on_slices = "$&on_slices"
destroy all

* supply coupling to the rail, all on
alter vforce acmag=1
ac lin 1 100k 100k
let coupling_on = imag(i(vslice) + i(vbiassup))/(2*pi*1e5)
echo supply_capacitance_on = $&coupling_on
destroy all
alter vforce acmag=0

alter von dc=0
dc vforce 0 1.3 0.01
let slices = i(vslice)
let rail_current = i(vforce)
wrdata core_off.dat slices rail_current
let off_slices = slices[90]
set off_slices = "$&off_slices"
destroy all

alter vforce acmag=1
ac lin 1 100k 100k
let coupling_off = imag(i(vslice) + i(vbiassup))/(2*pi*1e5)
echo supply_capacitance_off = $&coupling_off
destroy all
alter vforce acmag=0

* boost alone
alter vboost dc=$top
dc vforce 0 1.3 0.01
let slices = i(vslice)
let rail_current = i(vforce)
wrdata core_boost.dat slices rail_current
destroy all
alter vboost dc=0

* bleed released, its gate driven by the OTA
alter vhold dc=0
dc vforce 0 1.3 0.01
let slices = i(vslice)
let rail_current = i(vforce)
wrdata core_loop.dat slices rail_current
destroy all

* rail admittance of the released loop in the middle of the window
alter vforce dc=0.905
alter vforce acmag=1
ac dec 20 10k 3g
let admittance_re = real(i(vforce))
let admittance_im = imag(i(vforce))
wrdata core_ac.dat admittance_re admittance_im
destroy all
alter vforce acmag=0

* power-down: discharge device on, bias off
alter vhold dc=$top
alter vpd dc=$top
dc vforce 0 1.3 0.01
let slices = i(vslice)
let rail_current = i(vforce)
wrdata core_pd.dat slices rail_current
destroy all
alter vpd dc=0

* bias start-up with its slices, and the bleed draining the rail after CHARGE
let load = 8*($on_slices - $off_slices)/16
alter iloadd dc = $&load
echo drain_load = $&load
tran 0.2n 420n
let slices = i(vslices)
let drain_supply = i(vsliced)
let drain_rail = v(raild)
wrdata core_startup.dat slices drain_supply drain_rail
.endc
.end
