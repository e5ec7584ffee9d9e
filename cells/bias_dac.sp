* elmpa47 bias current DAC with VCC turn-around

.subckt bias_dac ibias code4 code3 code2 code1 code0 en iref_out iref_pre iref_drv ihalf iref_cas vcc vdd vholdc vcdac gnd

* enable buffers
XNE1 enb en gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XPE1 enb en vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=2 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XNE2 enl enb gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 m=4 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XPE2 enl enb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=4 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* kick drivers, the bus kick's pull-down slow
XNE3 kick enb gnd gnd sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPE3 kick enb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XNE5 kicky enl gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPE5 kicky enl vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* late pull-down enable, a few ns after en falls
* enbd rises through about 130 kohm from enb into the pull-down gates. A weak PMOS here conducted
* with its drain kicked below ground by the falling EN edge.
XNE4 enbd en gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XRE4 enb enbd gnd rppd w=0.5u l=250u b=0

* code input filters
* The kit buffers on the code pins switch in about 0.1 ns and overshoot the rails by up to 50 mV.
* 20 kohm and 0.15 pF keep the overshoot off the gates and slow each edge to about 3 ns.
XRF4 code4 c4f gnd rppd w=0.5u l=38.5u b=0
XCF4 c4f gnd cap_cmim w=10u l=10u
XRF3 code3 c3f gnd rppd w=0.5u l=38.5u b=0
XCF3 c3f gnd cap_cmim w=10u l=10u
XRF2 code2 c2f gnd rppd w=0.5u l=38.5u b=0
XCF2 c2f gnd cap_cmim w=10u l=10u
XRF1 code1 c1f gnd rppd w=0.5u l=38.5u b=0
XCF1 c1f gnd cap_cmim w=10u l=10u
XRF0 code0 c0f gnd rppd w=0.5u l=38.5u b=0
XCF0 c0f gnd cap_cmim w=10u l=10u

* IBIAS diode, 20 units of 0.189u so a 0.2u unit carries 1/20 of the output LSB
XMN1 ibias ibias sn1 gnd sg13_lv_nmos w=0.189u l=2u ng=1 m=20 as=0.06426p ad=0.06426p ps=1.058u pd=1.058u
* estimated wire capacitance of the gate bus
Cwib ibias gnd 15f

* bus wake-up kicks, each short of its line's settled value
XCK kick ibias cap_cmim w=12u l=12u
XCKY kicky yout cap_cmim w=26u l=26u
* stage kicks at half the first cut's area
XCKP kicky ypre cap_cmim w=5u l=5u
XCKD kicky ydrv cap_cmim w=6.7u l=6.7u

* power-down clamp
XMZ1 ibias enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output DAC, 62 fixed units and 5 binary bits, weak inversion, 5% above the diode
XMU dout ibias su gnd sg13_lv_nmos w=0.21u l=2u ng=1 m=62 as=0.0714p ad=0.0714p ps=1.1u pd=1.1u
XMB4 dout ibias s4 gnd sg13_lv_nmos w=0.21u l=2u ng=1 m=16 as=0.0714p ad=0.0714p ps=1.1u pd=1.1u
XMB3 dout ibias s3 gnd sg13_lv_nmos w=0.21u l=2u ng=1 m=8 as=0.0714p ad=0.0714p ps=1.1u pd=1.1u
XMB2 dout ibias s2 gnd sg13_lv_nmos w=0.21u l=2u ng=1 m=4 as=0.0714p ad=0.0714p ps=1.1u pd=1.1u
XMB1 dout ibias s1 gnd sg13_lv_nmos w=0.21u l=2u ng=1 m=2 as=0.0714p ad=0.0714p ps=1.1u pd=1.1u
XMB0 dout ibias s0 gnd sg13_lv_nmos w=0.21u l=2u ng=1 m=1 as=0.0714p ad=0.0714p ps=1.1u pd=1.1u

* fixed copies, pre 10 uA, drv 20 uA, ihalf 40 uA (half an LSB of the 6.25 mA replica)
XMFP dpre ibias spre gnd sg13_lv_nmos w=0.206u l=2u ng=1 m=11 as=0.07004p ad=0.07004p ps=1.092u pd=1.092u
XMFD ddrv ibias sdrv gnd sg13_lv_nmos w=0.205u l=2u ng=1 m=21 as=0.0697p ad=0.0697p ps=1.09u pd=1.09u
XMFH dhalf ibias shalf gnd sg13_lv_nmos w=0.1961u l=2u ng=1 m=40 as=0.06667p ad=0.06667p ps=1.072u pd=1.072u

* source degeneration, 0.1 V on every unit, 95 kohm on the copies against 100 kohm on the diode
XRN1 sn1 gnd gnd rppd w=0.5u l=192u b=0 m=20
XRU su gnd gnd rppd w=0.5u l=182u b=0 m=62
XRB4 s4 f4 gnd rppd w=0.5u l=182u b=0 m=16
XRB3 s3 f3 gnd rppd w=0.5u l=182u b=0 m=8
XRB2 s2 f2 gnd rppd w=0.5u l=182u b=0 m=4
XRB1 s1 f1 gnd rppd w=0.5u l=182u b=0 m=2
XRB0 s0 f0 gnd rppd w=0.5u l=182u b=0 m=1
XRFP spre gnd gnd rppd w=0.5u l=182u b=0 m=11
XRFD sdrv gnd gnd rppd w=0.5u l=182u b=0 m=21
XRFH shalf gnd gnd rppd w=0.5u l=192u b=0 m=40

* bit foot switches, about 1% of each bit's degeneration at VDD 1.08 V
* Every bit gate sits on the gate bus, so no bit gate has to settle through a switch.
XMS4 f4 c4f gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 f3 c3f gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 f2 c2f gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1 f1 c1f gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS0 f0 c0f gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* npn cascodes, a pair on each line
* The pair on cas_bias's 0.7 tap (vcdac) holds the NMOS drains near 0.5 V at every corner and VDD.
* The pair on the enable line lifts the drains as EN rises, 20 to 45 ns before the tap is up, so
* the gate bus never rises over drains at 0 V. On the three fixed lines the two pairs share the
* current at VDD 1.32 V.
XQCO yout vcdac dout gnd npn13G2 Nx=1
XQCP ypre vcdac dpre gnd npn13G2 Nx=1
XQCD ydrv vcdac ddrv gnd npn13G2 Nx=1
XQCH ihalf vcdac dhalf gnd npn13G2 Nx=1
* The output line's enable cascode takes 0.85 VDD from a 100 kohm divider, so it stays below
* XQCO at every corner and VDD: the units follow their drains by about 1% per 100 mV.
XQCOE yout enlo dout gnd npn13G2 Nx=1
XRCOT enl enlo gnd rppd w=0.5u l=28.8u b=0
XRCOB enlo gnd gnd rppd w=0.5u l=163.2u b=0
XQCPE ypre enl dpre gnd npn13G2 Nx=1
XQCDE ydrv enl ddrv gnd npn13G2 Nx=1
XQCHE ihalf enl dhalf gnd npn13G2 Nx=1

* turn-around mirrors, 1:20, Vdsat near 0.2 V
XMDO yout yout vcc vcc sg13_lv_pmos w=8.33u l=0.5u ng=1 m=3 as=2.832p ad=2.832p ps=17.34u pd=17.34u
XM1O aout yout vcc vcc sg13_lv_pmos w=8.33u l=0.5u ng=1 m=60 as=2.832p ad=2.832p ps=17.34u pd=17.34u
XMDP ypre ypre vcc vcc sg13_lv_pmos w=1u l=0.3u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1P apre ypre vcc vcc sg13_lv_pmos w=1u l=0.3u ng=1 m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDD ydrv ydrv vcc vcc sg13_lv_pmos w=2u l=0.3u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1D adrv ydrv vcc vcc sg13_lv_pmos w=2u l=0.3u ng=1 m=40 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* middle devices on the hold line, wide for a small triode drop
XMMO xout vhold aout aout sg13_lv_pmos w=5u l=0.13u ng=1 m=60 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMMP xpre vhold apre apre sg13_lv_pmos w=2u l=0.13u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMMD xdrv vhold adrv adrv sg13_lv_pmos w=2u l=0.13u ng=1 m=32 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* hold line, VCC - 0.43 VSG(XMDO) - VBE while on
* The follower's base is on a tap of the output line's gate bleed, so XM1O's drain-source voltage
* does not follow VCC: a drop set by the chain current did, by 91 mV from VCC 2.25 to 2.75 V.
* cas_bias's pull-up stacks take a tap 0.3 V lower while on, because on vhold itself their middle
* devices squeezed the top devices to 0.25 V at slow_hot. Both lines sit near VCC in power-down.
* The operating-point search pulls the follower's emitter towards ground, and its self-heating then
* stopped the search in some mismatch draws. It dissipates about 10 uW, so it runs without.
XQHD vcc ytap vhold gnd npn13G2 Nx=1 selft=0
XRHT vhold vholdc gnd rppd w=0.5u l=44u b=0
* hold sink, 13 uA, a fixed copy behind npn cascodes like the DAC lines
* The cascodes stand VCC in power-down with their bases at ground, and keep 0.34 V or more
* collector to emitter at slow_cold.
XMFV dhold ibias shold gnd sg13_lv_nmos w=0.1961u l=2u ng=1 m=13 as=0.06667p ad=0.06667p ps=1.072u pd=1.072u
XRFV shold gnd gnd rppd w=0.5u l=192u b=0 m=13
XQHS vholdc vcdac dhold gnd npn13G2 Nx=1
XQHSE vholdc enl dhold gnd npn13G2 Nx=1

* hold line capacitors
XCHV vhold gnd cap_cmim w=26u l=26u
XCKV kicky vhold cap_cmim w=20u l=20u

* estimated wire capacitance
Cwvh vhold gnd 20f
Cwyo yout gnd 10f
Cwyp ypre gnd 10f
Cwyd ydrv gnd 10f
Cwyt ytap gnd 5f
Cwco enlo gnd 5f

* mirror gate bleeds, gate lines to VCC in power-down
* 200 kohm on the output line, tapped for the hold follower. At 100 kohm its 5 uA followed VSG
* and lifted the held output current by 0.8% from 27 to 125 C at fast_hot. At 500 kohm the line
* rose so slowly that the macro still drew 2.4 uA from VCC 1 us after EN fell (fast_cold, 125 C).
XRYOT vcc ytap gnd rppd w=0.5u l=165u b=0
XRYOB ytap yout gnd rppd w=0.5u l=219u b=0
XRYP vcc ypre gnd rppd w=0.5u l=962u b=0
XRYD vcc ydrv gnd rppd w=0.5u l=962u b=0

* cascode gate line, 0.65 VDD while on and VDD in power-down
* With the line at 0.65 VDD in power-down the node under each middle device sat near 0.8 V, 1.62 V
* below the hold line at fast_hot. The divider foot opens in power-down. XCKG from enb drops the
* line by about 0.3 VDD as EN rises, before the turn-around conducts, and lifts it as EN falls.
XRCGT vdd vcg gnd rppd w=0.5u l=67.2u b=0
XRCGB vcg cgf gnd rppd w=0.5u l=124.8u b=0
XMCGF cgf enl gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCCG vcg gnd cap_cmim w=26u l=26u
XCKG enb vcg cap_cmim w=22u l=22u

* output cascodes
XMCO iref_out vcg xout xout sg13_lv_pmos w=5u l=0.13u ng=1 m=40 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMCP iref_pre vcg xpre xpre sg13_lv_pmos w=2u l=0.13u ng=1 m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCD iref_drv vcg xdrv xdrv sg13_lv_pmos w=2u l=0.13u ng=1 m=22 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output pull-downs, stacked for pins up to 2 V
* The upper gates sit on the cascode gate line, which is at VDD in power-down and dips as EN
* rises. On VDD they saw 1.36 V to their sources, which the falling enable kicks below ground.
XMKO1 iref_out vcg kout gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKO2 kout enbd gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKP1 iref_pre vcg kpre gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKP2 kpre enbd gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKD1 iref_drv vcg kdrv gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKD2 kdrv enbd gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire capacitance
Cwo iref_out gnd 40f
Cwp iref_pre gnd 40f
Cwd iref_drv gnd 40f
Cwh ihalf gnd 30f

* base-current compensation of the output line
* pa_out_core's reference is diode-connected, so the 20 other bases in the core draw on the pin
* current, and at a held code the output stage fell 4 to 5% from 27 to 125 C at slow_hot as beta
* fell. xqs runs at an eighth of a core unit's density, where beta is 1.42 to 1.47 times a unit's
* at every corner and temperature, so its base current follows theirs. That current is drawn
* through xmsd alone, and 15 copies sunk from dout return 20 times over from the pin. The gain is
* split 3 and 5 between the PMOS and NMOS mirrors, because xmsd's gate line falls from VCC at
* wake-up on the base current alone (0.1 to 0.7 uA), which took 130 ns at slow_hot with 15 PMOS.
* sense current, a copy of the pre-driver's reference unit on its bias line
XQSI es bsi esi gnd npn13G2 Nx=1
XRSIE esi gnd gnd rppd w=0.5u l=2.65u
XRSIB iref_pre bsi gnd rppd w=0.5u l=5.5u
* The pre-driver's bias line carries some of the RF on its CE base, so the copy's base is bypassed.
XCSIB bsi gnd cap_cmim w=10u l=10u
* sense device, about 0.8 V from collector to emitter like the core's units, short of avalanche
XQS cs bs es gnd npn13G2 Nx=1
XRSC vcc cs gnd rppd w=1u l=7.7u
XMSD bs bs vcc vcc sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* copy, stacked like the other lines
XMSC sa bs vcc vcc sg13_lv_pmos w=1u l=2u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSM sx vhold sa sa sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSK sn vcg sx sx sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* turned round into the output line
XMSN sn sn gnd gnd sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSO dout sn gnd gnd sg13_lv_nmos w=1u l=4u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* estimated wire capacitance
Cwse es gnd 10f
Cwsi bsi gnd 10f
Cwsc cs gnd 10f
Cwsb bs gnd 10f
Cwsa sa gnd 10f
Cwsx sx gnd 10f
Cwsn sn gnd 10f

* cas_bias's reference share, 40 uA, a fixed copy like ihalf's
XMFC dcas ibias scas gnd sg13_lv_nmos w=0.1961u l=2u ng=1 m=40 as=0.06667p ad=0.06667p ps=1.072u pd=1.072u
XRFC scas gnd gnd rppd w=0.5u l=192u b=0 m=40
XQCC iref_cas vcdac dcas gnd npn13G2 Nx=1
XQCCE iref_cas enl dcas gnd npn13G2 Nx=1
Cwic iref_cas gnd 20f

.ends bias_dac
