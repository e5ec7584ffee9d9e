* elmpa47 cascode base bias, shunt regulator

.subckt cas_bias vcas_pre vcas_drv vcas_out ktap iref vcc vdd en vholdc gnd

* enable buffers
XNE1 enb en gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XPE1 enb en vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XNE2 enl enb gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XPE2 enl enb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* reference, 40 uA share sunk by bias_dac's iref line
* The line is a copy of IBIAS behind npn cascodes, which stand VCC in power-down with their
* bases at ground.
XMPR pr pr vcc vcc sg13_lv_pmos w=5u l=0.5u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 5 kohm, 0.2 V
XRREF pr iref gnd rppd w=0.5u l=9.6u b=0

* gate bleed, holds pr at VCC in power-down
XRPR vcc pr gnd rppd w=0.5u l=192u b=0

* reference, 15 uA bootstrap share from the 0.7 tap
* The emitter switch breaks the bootstrap loop, which otherwise holds itself on after EN falls.
XQR pr ktap rboot gnd npn13G2 Nx=1
XRBOOT rboot bsw gnd rppd w=0.5u l=64u b=0
XMBS bsw enl gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pull-up, 11 x reference
XMUP xtop pr vcc vcc sg13_lv_pmos w=5u l=0.5u ng=1 m=22 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* Middle device on a tap of bias_dac's hold line, wide for a small drop while on. In power-down
* the tap sits near VCC, so xtop stays within 1.32 V of the top gate. With two devices the middle
* node sat near VDD, 1.53 V below the top gate at fast_hot.
XMUM xup vholdc xtop xtop sg13_lv_pmos w=5u l=0.13u ng=1 m=22 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMUPC vcas_out gcas xup xup sg13_lv_pmos w=5u l=0.13u ng=1 m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* middle node hold
* The MIM keeps xup at its power-down level until the top PMOS conducts, because the cascode
* would otherwise drain it through its dipped gate.
XCUP xup gnd cap_cmim w=18u l=18u

* cascode gate, dipped at turn-on
* The fall of pr pulls gcas about 0.37 V below VDD (fast_cold), so the two pull-up PMOS split VCC
* while vcas_out is still near 0 V. gcas carries no DC current and sits at VDD in power-down and on.
XRGC vdd gcas gnd rppd w=0.5u l=100u b=0
XCGK pr gcas cap_cmim w=20u l=20u
XCGG gcas gnd cap_cmim w=5u l=5u

* sense divider, taps at 0.7, 0.6 and 0.51
* The 0.7 tap is a port, the base line of bias_dac's npn cascodes (under 1 uA of base current).
XRD1 vcas_out ktap gnd rppd w=0.5u l=104u b=0
XRD2 ktap ctap gnd rppd w=0.5u l=33u b=0
XRD2B ctap sense gnd rppd w=0.5u l=33u b=0
XRD3 sense gnd gnd rppd w=0.5u l=179u b=0

* error pair, 1:8, balances at VBE + 6 Vt on the sense tap
XQP1 pl sense tail gnd npn13G2 Nx=1
XQP2 gate sense tail8 gnd npn13G2 Nx=8
XRE tail8 tail gnd rppd w=0.5u l=4.15u b=0
XRT tail tsw gnd rppd w=0.5u l=6.3u b=0
XMTS tsw enl gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pair load mirror
XMPL1 pl pl vcc vcc sg13_lv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPL2 xplt pl vcc vcc sg13_lv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPL2M xpl vholdc xplt xplt sg13_lv_pmos w=2u l=0.13u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPL2C gate vdd xpl xpl sg13_lv_pmos w=2u l=0.13u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* shunt stage
XQF vcas_out gate shb gnd npn13G2 Nx=1
XRF shb gnd gnd rppd w=0.5u l=96u b=0
XQS shc shb gnd gnd npn13G2 Nx=4
* NMOS cascode on the 0.6 tap, so the gate node carries no base current
XMK vcas_out ctap shc gnd sg13_lv_nmos w=10u l=0.13u ng=1 m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Miller compensation
XCM gate vcas_out cap_cmim w=14u l=14u

* start-up clamp
* The gate MIM and the diode to the 0.6 tap stop the Miller MIM from turning the shunt on
* while the pair is still off.
XCG gate gnd cap_cmim w=13u l=13u
XQGC gate gate ctap gnd npn13G2 Nx=1

* pre-driver and driver taps, about 7 ohm each
XRPRE vcas_out vcas_pre gnd rppd w=20u l=0.3u b=0
XRDRV vcas_out vcas_drv gnd rppd w=20u l=0.3u b=0

* estimated wire capacitance
Cwpre vcas_pre gnd 30f
Cwdrv vcas_drv gnd 30f
Cwout vcas_out gnd 30f

.ends cas_bias
