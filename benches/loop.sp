rind-flash bleed loop stability and rail rest point
.include build/netlist/bias.spice
.include build/netlist/sa_core.spice

* supplies and references
vrefp refp 0 {vrefp}
von on 0 {vdd}
voff off 0 0

* reference copy with the rail forced and the bleed held off
vddr vddr 0 {vdd} ac 0
vslicer vddr vddsr 0
xcorer vddsr 0 railr refp vbpr vbcr vbnr on on on on on on on on off off off off off off off off
+ on off otar gater sa_core

* bias lines of the first case, moving with vddr so that only the rail's own coupling is seen
bvbp vbpr 0 v={v(vddr) - v(vddl) + v(vbp1)}
bvbc vbcr 0 v={v(vddr) - v(vddl) + v(vbc1)}
bvbn vbnr 0 v={v(vbn1)}
vforce railr 0 0.905

* one loop for each bleed current, broken at the OTA output
.subckt loopcase vdd refp on off rail out gate vbp vbc vbn
xbias vdd 0 off vbp vbc vbn bias
xcore vdd 0 rail refp vbp vbc vbn on on on on on on on on off off off off off off off off
+ off off out gate sa_core
.ends

xcase1 vddl refp on off rail1 out1 gate1 vbp1 vbc1 vbn1 loopcase
xcase2 vddl refp on off rail2 out2 gate2 vbp2 vbc2 vbn2 loopcase
xcase3 vddl refp on off rail3 out3 gate3 vbp3 vbc3 vbn3 loopcase
vddl vddl 0 {vdd}
vprobe1 gate1 out1 dc 0 ac 0
vprobe2 gate2 out2 dc 0 ac 0
vprobe3 gate3 out3 dc 0 ac 0
iprobe1 0 out1 dc 0 ac 0
iprobe2 0 out2 dc 0 ac 0
iprobe3 0 out3 dc 0 ac 0

* converter load leaving 0.1, 3 and 8 slices to the bleed
bload1 rail1 0 i={i(vforce) - 0.1*i(vslicer)/8}
bload2 rail2 0 i={i(vforce) - 3*i(vslicer)/8}
bload3 rail3 0 i={i(vforce) - 8*i(vslicer)/8}

.control
op
let rail_dc_0p1_v = v(rail1)
let rail_dc_3_v = v(rail2)
let rail_dc_8_v = v(rail3)
let slice_ua = i(vslicer)/8*1e6
let surplus_ua = i(vforce)*1e6
echo slice_ua = $&slice_ua
echo surplus_ua = $&surplus_ua

* voltage injection
alter vprobe1 acmag=1
alter vprobe2 acmag=1
alter vprobe3 acmag=1
ac dec 40 1k 10g
let tv1 = -v(out1)/v(gate1)
let tv2 = -v(out2)/v(gate2)
let tv3 = -v(out3)/v(gate3)

* current injection
alter vprobe1 acmag=0
alter vprobe2 acmag=0
alter vprobe3 acmag=0
alter iprobe1 acmag=1
alter iprobe2 acmag=1
alter iprobe3 acmag=1
ac dec 40 1k 10g
let il1 = -i(vprobe1)
let il2 = -i(vprobe2)
let il3 = -i(vprobe3)
let ti1 = (1 - il1)/il1
let ti2 = (1 - il2)/il2
let ti3 = (1 - il3)/il3
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t3 = (ac1.tv3*ti3 - 1)/(ac1.tv3 + ti3 + 2)
let g1 = db(t1)
let g2 = db(t2)
let g3 = db(t3)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let p3 = 180/pi*cph(t3)
meas ac ugf1 when g1=0 fall=1
meas ac ugf2 when g2=0 fall=1
meas ac ugf3 when g3=0 fall=1
meas ac ph1 find p1 when g1=0 fall=1
meas ac ph2 find p2 when g2=0 fall=1
meas ac ph3 find p3 when g3=0 fall=1
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let pm3 = 180 + ph3
echo pm_0p1_deg = $&pm1
echo pm_3_deg = $&pm2
echo pm_8_deg = $&pm3
let phase_margin_deg = min(pm1, min(pm2, pm3))
echo phase_margin_deg = $&phase_margin_deg

* rail capacitance to the supply side
alter iprobe1 acmag=0
alter iprobe2 acmag=0
alter iprobe3 acmag=0
alter vddr acmag=1
ac lin 1 10meg 10meg
let cp_ff = abs(imag(i(vforce)))/(2*pi*1e7)*1e15
echo cp_ff = $&cp_ff

echo rail_dc_0p1_v = $&op1.rail_dc_0p1_v
echo rail_dc_3_v = $&op1.rail_dc_3_v
echo rail_dc_8_v = $&op1.rail_dc_8_v
let lo = min(op1.rail_dc_0p1_v, min(op1.rail_dc_3_v, op1.rail_dc_8_v))
let hi = max(op1.rail_dc_0p1_v, max(op1.rail_dc_3_v, op1.rail_dc_8_v))
let rail_rest_margin_mv = 1000*min(lo - 0.889, 0.921 - hi)
echo rail_rest_margin_mv = $&rail_rest_margin_mv
.endc
.end
