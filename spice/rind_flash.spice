* rind-flash top level

.subckt rind_flash vdd vss inp inn refp refn clk en rst_n code0 code1 code2 code3 ready

* bias and slices
xbias vdd vss pd vbp vbc vbn bias
xcore vdd vss rail_core refp vbp vbc vbn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 bleed_hold pd boost bleed bleed sa_core

* rail strap to the converter
* Kept as a plain resistor so that the benches can read the converter's own current through it.
rstrap rail_core rail 0.5

* converter on the rail
xconverter rail vss clk_conv inp inn refp refn code0 code1 code2 code3 converter

* window, clocks and slice control
xwindow vdd vss clk_vdd rail_core refp outer lo hi window
xclock vdd rail vss clk conv_en clk_conv clk_vdd clock
xcontrol clk_vdd rst_n en lo hi s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 bleed_hold pd conv_en ready boost outer vdd_logic vss slice_ctrl

* supply strap of the slice control
* Kept as a plain resistor, as the rail strap is, so that the benches can read the logic's own current.
rlogic vdd vdd_logic 0.2

* wire loads, estimated
* The core's own wiring comes from its extraction, the bleed gate line included. These are the
* wires between the blocks, which are not drawn yet.
* The rail strap between sa_core and the converter, 400 um of stacked Metal3 to Metal5.
xwrail rail vss cparasitic c=150f
xwrailc rail_core vss cparasitic c=100f
* Slice enables run 200 um from the logic to sa_core.
xws0 s0 vss cparasitic c=15f
xws1 s1 vss cparasitic c=15f
xws2 s2 vss cparasitic c=15f
xws3 s3 vss cparasitic c=15f
xws4 s4 vss cparasitic c=15f
xws5 s5 vss cparasitic c=15f
xws6 s6 vss cparasitic c=15f
xws7 s7 vss cparasitic c=15f
xws8 s8 vss cparasitic c=15f
xws9 s9 vss cparasitic c=15f
xws10 s10 vss cparasitic c=15f
xws11 s11 vss cparasitic c=15f
xws12 s12 vss cparasitic c=15f
xws13 s13 vss cparasitic c=15f
xws14 s14 vss cparasitic c=15f
xws15 s15 vss cparasitic c=15f
* Bias lines from the reference to the slices, 300 um
xwvbp vbp vss cparasitic c=40f
xwvbc vbc vss cparasitic c=40f
xwvbn vbn vss cparasitic c=20f
* Boost enable and the window's threshold select, 200 um each
xwboost boost vss cparasitic c=15f
xwouter outer vss cparasitic c=15f
* Clock nets and pins
xwclkin clk vss cparasitic c=30f
xwclkv clk_vdd vss cparasitic c=40f
* Code and ready pins with their pads' wiring
xwc0 code0 vss cparasitic c=30f
xwc1 code1 vss cparasitic c=30f
xwc2 code2 vss cparasitic c=30f
xwc3 code3 vss cparasitic c=30f
xwready ready vss cparasitic c=30f
.ends rind_flash
