* trim_cmp: replica steering, IREF interface and StrongARM comparator

.subckt trim_cmp rep iref ihalf trim cmp_clk cmp_out vcc vdd en gnd

* control logic
xinv_en1 enb en vdl gnd trim_cmp_inv
xinv_en2 enp enb vdd gnd trim_cmp_inv
xinv_trim trimb trimf vdl gnd trim_cmp_inv
xnand_a drvan en trimf vdl gnd trim_cmp_nand
xinv_a drva drvan vdl gnd trim_cmp_inv
xnand_b drvbn en trimb vdl gnd trim_cmp_nand
xinv_b drvb drvbn vdl gnd trim_cmp_inv
* Strobe gated by en, so no kickback reaches the inputs while they are held at VDD.
xnand_clk clkb clkf enpl vdl gnd trim_cmp_nand
xinv_clk clkp clkb vdl gnd trim_cmp_inv

* interface supply switch
* The PMOS gate is pulled down by one VBE only, so its oxide sees 0.9 V at most.
* In power-down vsw floats between the switch leakage and the followers, which clamp it one VBE
* above the held comparator inputs. 40 um of width keeps vsw at 1.0 V or more at slow_cold, so the
* gate-drain voltage stays below 1.32 V, at a cost of 0.4 uA of VCC leakage at fast_hot.
xp_sw vsw gsw vcc vcc sg13_lv_pmos w=40u l=0.13u ng=8 ad=6.8e-12 as=7.65e-12 pd=48u ps=54u
* 50 kohm pull-up, 30 to 90 uA pull-down
xr_gsw vcc gsw gnd rppd w=0.5u l=96u
* No self-heating on the clamp, for the same reason as bias_dac's XQHD. It also has base and
* collector on VCC, and dissipates about 30 uW.
xq_gclamp vcc vcc gsw gnd npn13G2 Nx=1 selft=0
xq_gsw gsw enp egsw gnd npn13G2 Nx=1
xr_egsw egsw gnd gnd rppd w=0.5u l=14.5u

* replica steering pair
* Two Nx=10 devices a side (0.31 mA/emitter with the 6.25 mA replica) keep the VBE low, so rep
* stays near VCC less 0.9 V.
xq_vcc1 vcc bsa rep gnd npn13G2 Nx=10
xq_vcc2 vcc bsa rep gnd npn13G2 Nx=10
xq_cmp1 iref bsb rep gnd npn13G2 Nx=10
xq_cmp2 iref bsb rep gnd npn13G2 Nx=10
xr_bsa vcc bsa gnd rppd w=0.5u l=6.3u
* The compare-side base is fed from the summing node, so its base current returns through the
* load and the comparison sees the full emitter current at every beta.
xr_bsb iref bsb gnd rppd w=0.5u l=6.3u

* base pull-downs
* 60 uA (slow_cold) to 200 uA (fast_cold) into 1.6 kohm from vdl turns the unused side off by
* 0.27 to 0.8 V
xq_pda bsa drva epda gnd npn13G2 Nx=1
xr_epda epda gnd gnd rppd w=1u l=4.4u
xq_pdb bsb drvb epdb gnd npn13G2 Nx=1
xr_epdb epdb gnd gnd rppd w=1u l=4.4u

* summing node and half-LSB reference
* IREF enters the summing node directly, so the load carries only the difference current
* (31 mV for 0.5% of 6.25 mA, 1.3 ns with 1 pF on the pin). The 40 uA ihalf sink on the equal
* reference load moves the threshold to replica minus half an LSB. The diodes clamp the summing
* node within one VBE of vsw during the first, coarse bits.
xr_load vsw iref gnd rppd w=1u l=3.7u
xr_ref vsw ihalf gnd rppd w=1u l=3.7u
xq_clup iref iref vsw gnd npn13G2 Nx=1
xq_cldn vsw vsw iref gnd npn13G2 Nx=1
xq_crup ihalf ihalf vsw gnd npn13G2 Nx=1
xq_crdn vsw vsw ihalf gnd npn13G2 Nx=1
* estimated wire capacitance
c_wsum iref gnd 20f
c_wrep rep gnd 30f
c_wsref ihalf gnd 10f

* level shift to the comparator
* Followers at 40 uA, then a 0.42 divider: 0.59 V (slow_cold) to 0.88 V (fast_hot) common mode,
* and below VDD with the summing node clamped high.
xq_fsum vsw iref esum gnd npn13G2 Nx=1
xq_fref vsw ihalf eref gnd npn13G2 Nx=1
xr_tsum esum inp gnd rppd w=0.5u l=44.5u
xr_bsum inp dsum gnd rppd w=0.5u l=32.2u
xr_tref eref inn gnd rppd w=0.5u l=44.5u
xr_bref inn dref gnd rppd w=0.5u l=32.2u
* Two switches in series a side, because the divider foot rises to 1.4 V while enp is still rising.
xn_dsum dsum enp msum gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
xn_msum msum enp gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
xn_dref dref enp mref gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
xn_mref mref enp gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
* Comparator inputs are held at VDD in power-down, which also bounds the floating interface.
xp_hsum inp enp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68e-12 as=1.36e-12 pd=4.68u ps=9.36u
xp_href inn enp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68e-12 as=1.36e-12 pd=4.68u ps=9.36u
* kickback filter, 3 ns with the divider
xc_finp inp gnd cap_cmim w=14u l=14u
xc_finn inn gnd cap_cmim w=14u l=14u

* StrongARM latch
* 8u/0.5u input pair for offset (about 2 mV sigma, 5 uA at the summing node)
xn_tail tail clkp gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68e-12 as=1.36e-12 pd=4.68u ps=9.36u
xn_inp pa inp tail gnd sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.36e-12 as=2.04e-12 pd=9.36u ps=14.04u
xn_inn pb inn tail gnd sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.36e-12 as=2.04e-12 pd=9.36u ps=14.04u
* Latch pairs at 2u/0.26u for offset. A kept bit leaves only about 18 mV at the inputs at
* fast_hot, since the summing node is clamped once the replica cannot sink IREF, and a draw of
* the 1u/0.13u pairs decided against that at every bit.
xn_xa outa outb pa gnd sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
xn_xb outb outa pb gnd sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
xp_xa outa outb vdl vdl sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
xp_xb outb outa vdl vdl sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
xp_rsa outa clkp vdl vdl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
xp_rsb outb clkp vdl vdl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
xp_rpa pa clkp vdl vdl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
xp_rpb pb clkp vdl vdl sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u

* output latch
* Equal inverter loads on outa and outb, because a latch gate loaded directly gives a
* state-dependent capacitance and about 10 mV of hysteresis.
xinv_sa seta outa vdl gnd trim_cmp_inv
xinv_sb setb outb vdl gnd trim_cmp_inv
xinv_sa2 setan seta vdl gnd trim_cmp_inv
xinv_sb2 setbn setb vdl gnd trim_cmp_inv
* outa falls when inp is above inn, which sets the latch: replica below IREF.
xnand_s q setan qb vdl gnd trim_cmp_nand
xnand_r qb setbn q vdl gnd trim_cmp_nand
xinv_q1 qn q vdl gnd trim_cmp_inv
xinv_q2 cmp_out qn vdl gnd trim_cmp_inv

* logic supply, 0.88 VDD
* Every gate except the enp inverter runs from vdl. On VDD a gate kicked its output past 1.32 V
* when it switched (q and qb by 117 mV, outa and outb by 64 mV at fast_cold), and a node resting
* at VDD read past it with any coupling. 20 uA through the divider, and the MIM carries the
* switching charge.
xr_vdlt vdd vdl gnd rppd w=0.5u l=15.4u
xr_vdlb vdl gnd gnd rppd w=0.5u l=113u
xc_vdl vdl gnd cap_cmim w=40u l=40u

* input filters and edge loads
* 10 kohm and 0.1 pF on each pin, and 0.2 pF on every control node, give edges of about 1 ns.
* With the kit buffers' 0.1 ns edges each gate kicked its output up to 80 mV past a rail while the
* opposite device already conducted.
xr_ftrim trim trimf gnd rppd w=0.5u l=19.2u
xc_ftrim trimf gnd cap_cmim w=8u l=8u
xr_fclk cmp_clk clkf gnd rppd w=0.5u l=19.2u
xc_fclk clkf gnd cap_cmim w=8u l=8u
xc_enb enb gnd cap_cmim w=11.5u l=11.5u
xc_trimb trimb gnd cap_cmim w=11.5u l=11.5u
xc_drvan drvan gnd cap_cmim w=20u l=20u
xc_drvbn drvbn gnd cap_cmim w=20u l=20u
xc_clkb clkb gnd cap_cmim w=11.5u l=11.5u
xc_clkp clkp gnd cap_cmim w=11.5u l=11.5u

* strobe enable on vdl
* enp stays on VDD for the input holds and the supply switch base, and a strobe on it kicked it
* past VDD through the clock NAND.
xinv_en3 enpl enb vdl gnd trim_cmp_inv
.ends trim_cmp

.subckt trim_cmp_inv y a vdd gnd
xn y a gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516e-12 as=0.2516e-12 pd=2.16u ps=2.16u
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808e-12 as=0.3808e-12 pd=2.92u ps=2.92u
.ends trim_cmp_inv

.subckt trim_cmp_nand y a b vdd gnd
xpa y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808e-12 as=0.3808e-12 pd=2.92u ps=2.92u
xpb y b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808e-12 as=0.3808e-12 pd=2.92u ps=2.92u
xna y a mid gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516e-12 as=0.2516e-12 pd=2.16u ps=2.16u
xnb mid b gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516e-12 as=0.2516e-12 pd=2.16u ps=2.16u
.ends trim_cmp_nand
