* elmpa47 cascode base bias, shunt regulator

.subckt cas_bias vcas_pre vcas_drv vcas_out vcc vdd en gnd

* enable buffers
XNE1 enb en gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XPE1 enb en vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XNE2 enl enb gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XPE2 enl enb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* reference, 40 uA start-up share from VCC
* The switch runs saturated from a 20 kohm base feed, so this share is set by VCC and rref alone.
* In power-down its base is shorted, so it stands VCC across C-E as BVCES, not as an open-base CE.
XMPR pr pr vcc vcc sg13_lv_pmos w=5u l=0.5u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRREF pr nsw gnd rppd w=0.5u l=92.5u b=0
XQSW nsw qsb gnd gnd npn13G2 Nx=1
XRSB enl qsb gnd rppd w=0.5u l=38.5u b=0
XMZB qsb enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate bleed
* Holds pr at VCC in power-down with no current left in it.
XRPR vcc pr gnd rppd w=0.5u l=192u b=0

* reference, 15 uA share from the regulated output
* It grows at slow_hot, where the CB base current is largest. Its own switch stops it from holding itself on
* after en falls.
XQR pr ktap rboot gnd npn13G2 Nx=1
XRBOOT rboot bsw gnd rppd w=0.5u l=64u b=0
XMBS bsw enl gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pull-up, 11 x reference
XMUP xup pr vcc vcc sg13_lv_pmos w=5u l=0.5u ng=1 m=22 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMUPC vcas_out vdd xup xup sg13_lv_pmos w=5u l=0.13u ng=1 m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* sense divider, taps at 0.7, 0.6 and 0.51
XRD1 vcas_out ktap gnd rppd w=0.5u l=104u b=0
XRD2 ktap ctap gnd rppd w=0.5u l=33u b=0
XRD2B ctap sense gnd rppd w=0.5u l=33u b=0
XRD3 sense gnd gnd rppd w=0.5u l=179u b=0

* error pair, 1:8 with emitter resistor
* It balances at VBE + 6 Vt on the sense tap. The PTAT share is chosen so that vcas_out falls about
* 0.7 mV/K, like the VBE of a CB device at 1.5 mA per emitter, and the CE collector holds near 0.9 V.
XQP1 pl sense tail gnd npn13G2 Nx=1
XQP2 gate sense tail8 gnd npn13G2 Nx=8
XRE tail8 tail gnd rppd w=0.5u l=4.15u b=0
XRT tail tsw gnd rppd w=0.5u l=6.3u b=0
XMTS tsw enl gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pair load mirror
XMPL1 pl pl vcc vcc sg13_lv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPL2 xpl pl vcc vcc sg13_lv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPL2C gate vdd xpl xpl sg13_lv_pmos w=2u l=0.13u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* shunt stage
XQF vcas_out gate shb gnd npn13G2 Nx=1
XRF shb gnd gnd rppd w=0.5u l=96u b=0
XQS shc shb gnd gnd npn13G2 Nx=4
* An NMOS cascode draws no gate current, so the gate node keeps its gain. Its gate on the 0.6 tap keeps
* gate-drain at 0.4 vcas_out and gate-source under 1.32 V in every mode, and the shunt VCE near 0.6 V.
XMK vcas_out ctap shc gnd sg13_lv_nmos w=10u l=0.13u ng=1 m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Miller compensation
XCM gate vcas_out cap_cmim w=14u l=14u

* start-up clamp and gate ballast
* While the pair is still off, the Miller cap drags the gate up with vcas_out and the shunt turns on early.
* The MIM to ground cuts that coupling, and the diode holds the gate within one VBE of the 0.6 tap.
* The diode sits below 0.5 V forward in regulation.
XCG gate gnd cap_cmim w=13u l=13u
XQGC gate gate ctap gnd npn13G2 Nx=1

* pre-driver and driver taps, about 7 ohm each
XRPRE vcas_out vcas_pre gnd rppd w=20u l=0.3u b=0
XRDRV vcas_out vcas_drv gnd rppd w=20u l=0.3u b=0
Cwpre vcas_pre gnd 30f
* estimated wire capacitance
Cwdrv vcas_drv gnd 30f
* estimated wire capacitance
Cwout vcas_out gnd 30f
* estimated wire capacitance

.ends cas_bias
