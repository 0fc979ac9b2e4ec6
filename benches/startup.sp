rind-flash bias start-up with slice loads
.include build/netlist/bias.spice
.include build/netlist/sa_core.spice

* bias and core with all sixteen slices on, rail held by a source
.subckt startcase vdd pd rail boost
vsense vdd vcore 0
xbias vdd 0 pd vbp vbc vbn bias
xcore vcore 0 rail refp vbp vbc vbn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd pd boost ota gate sa_core
vrefp refp 0 {vrefp}
.ends

* enable step, pd falls at 300 ns through 1 kohm with a 100 ps edge
vdda vdda 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
rpd pdsrc pda 1k
xena vdda pda raila 0 startcase
vraila raila 0 0.905

* supply ramp from zero over 10 us with pd low
vddb vddb 0 pwl(0 0 10u {vdd})
xramp vddb 0 railb 0 startcase
brailb railb 0 v={0.905*v(vddb)/vdd}

* enable step as above, then CHARGE with the boost from 400 to 480 ns while the rail climbs to 0.905 V
vboost boostc 0 pwl(0 0 400n 0 400.1n {vdd} 480n {vdd} 480.1n 0)
xbst vdda pda railc boostc startcase
vrailc railc 0 pwl(0 0 400n 0 480n 0.905)

.control
tran 0.2n 11.5u 0 2n
let ia = i(v.xena.vsense)/16
let ib = i(v.xramp.vsense)/16
meas tran ia_final avg ia from=11u to=11.5u
meas tran ib_final avg ib from=11u to=11.5u
let ia95 = 0.95*ia_final
let ib95 = 0.95*ib_final
meas tran ta when ia=ia95 rise=1 from=300n
meas tran tb when ib=ib95 rise=last
let enable_start_ns = (ta - 300n)*1e9
let ramp_start_ns = max(tb - 10u, 0)*1e9
let bias_start_ns = max(enable_start_ns, ramp_start_ns)
let slice_current_ua = ia_final*1e6
let slice_current_ramp_ua = ib_final*1e6
echo enable_start_ns = $&enable_start_ns
echo ramp_start_ns = $&ramp_start_ns
echo bias_start_ns = $&bias_start_ns
echo slice_current_ua = $&slice_current_ua
echo slice_current_ramp_ua = $&slice_current_ramp_ua

* bias lines after the boost, against the case without it
let dvbp = 1000*abs(v(xbst.vbp) - v(xena.vbp))
let dvbc = 1000*abs(v(xbst.vbc) - v(xena.vbc))
meas tran boost_vbp_peak_mv max dvbp from=400n to=1u
meas tran boost_vbc_peak_mv max dvbc from=400n to=1u
meas tran boost_vbp_after_200ns_mv max dvbp from=680n to=1u
meas tran boost_vbc_after_200ns_mv max dvbc from=680n to=1u
.endc
.end
