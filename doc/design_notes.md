# Design notes

Failures met while building the first cut, each with its cause and the fix. Figures come from block decks or from `signoff sim` runs on the schematic, as named.

## RF chain

| Failure | Cause | Fix |
|---|---|---|
| The HBT table's operating point failed at slow_hot, 1.6 V and high density | thermal runaway with self-heating under a voltage- or current-driven base | the table deck feeds the emitter with a DC current, grounds it at AC, and sets VCE with a controlled source |
| The tt peak fmax sat at the top of the first density grid | grid too short | the grid runs to 47 mA/um2 (3 mA an emitter) |
| The output came out 6% low (23.5 mA) | the mirror reference ran at VCE 1.7 V against 0.85 V on the units | the reference unit has its own CB |
| The pre-driver and driver mirrors moved -43% at 125 C and +93% at -40 C | the reduced-density references need a delta-VBE term, which a reference-side resistor alone gave wrongly over temperature | 0.15 V of unbypassed emitter degeneration on each CE, with a scaled reference resistor |
| P1dB was 3.1 dBm at tt | the first match_12 reached its gain by loading the pre-driver collector with about 1 ohm | collector load-line limits in the match design; match_12 now drops the surplus tt gain in coil loss |
| The output CB base showed -0.03 ohm near 45 GHz | a bare 2.4 pF bypass resonating with the base lead | 0.6 ohm of damping in series with the bypass (3 ohm cost 3.4 dB of MSG and pushed abs(S22) above 1) |
| P1dB was 1.7 dBm at slow_hot | the pre-driver CB saturated with vcas at 1.9 V from VCC 2.25 V | unbypassed degeneration in the pre-driver and driver and a 150 ohm pre-driver base feed; the cascode bias must track VCC |
| The compression deck stopped at its first time point ("initial timepoint" trouble in cas_bias) | a 0.1 ps first step against a saturated npn switch with self-heating | the compression transient starts with a 5 ps step |
| A compression record took about 12 ms of CPU a time point, so 160 ns needed about 50 minutes | every lv MOS of the bias blocks is evaluated at RF time steps | the tone record runs at reltol 1e-3 |

## Whole macro

| Failure | Cause | Fix |
|---|---|---|
| The power-down operating point did not converge at fast_hot (wakeup, trim and system benches) | the pre-driver CE collector floats between two off HBTs at zero current, with self-heating | rshunt of 1e12 ohm on every node (under 5 nA in all); it still fails for 10 of 60 trim mismatch samples (8 at fast_hot, 2 at tt) |
| The same, for those samples | as above | open: a 100 kohm rppd bleed from the pre-driver and driver CE collectors to ground made tt sample 3 converge in a block run (4.8 nA from VCC in power-down); not yet in the cells |
| slow_cold trims to code 31 and still leaves the output stage 3.3% low | bias_dac's turn-around runs out of headroom at VCC 2.25 V with the reference pin near 2.0 V | open |

## Benches

| Failure | Cause | Fix |
|---|---|---|
| The stability bench printed S21 4 to 6 dB below the sparams bench | the probe copy's bias_dac shared the bench's 20 uA IBIAS source with the macro | the probe copy has its own IBIAS source |
| A compression record at reltol 1e-3 and 1 ps steps read its small-signal gain 1.2 dB low | numerical damping of gear integration at about 20 points a period | 0.5 ps step limit, which read within 0.1 dB of the ac gain |
| Compression runs ended at the default 30 minute limit | 160 ns of tone on the whole macro | 10 ns levels (the bias settles within 1 ns) and a 90 minute limit on the bench |
| The trim bench took over 10 CPU minutes and stopped with timestep too small at the EN edge | ngspice cuts trtol to 1 whenever XSPICE devices are present | `set xtrtol=7` in the d_cosim benches |

## bias_dac

| Failure | Cause | Fix |
|---|---|---|
| A x4 PMOS booster on the IBIAS input put the DAC 40% high and +-20% across corners | weak-inversion DIBL between mirror devices at unequal drain voltages | booster removed, 0.1 V of rppd source degeneration on every unit, which brought the NMOS chain to about +-5% |
| Wake-up to 10% took 24 ns | 20 uA charging a 3 pF bias bus | shorter units and small MIM kicks driven from the EN edge |
| A 1.2 pF kick overshot the output by 18% and pulled the bus to -0.12 V on the falling edge | kick too large, driven by a minimum inverter | 0.2 pF kick with its own slow-fall driver |
| VCC current was still 3.8 uA 200 ns after EN fell | a floating diode-connected PMOS gate decays only as 1/t | rppd gate bleeds to VCC and falling-edge kicks |
| Top PMOS of each VCC stack sees 1.34 V (tt) to 1.53 V (fast_hot) gate to drain in power-down | the middle node of a two-device stack floats to about VDD, and two oxides cannot hold 2.75 V | a third PMOS in each stack, its gate held one npn diode below VCC by a line whose sink is off in power-down |
| The middle device squeezed the mirrors (iref_out 10% low at fast_hot) | hold line at exactly VCC - VBE | 15 kohm below the diode |
| The hold line floated 0.14 V below VCC in power-down | its sink leaked too little with the emitter open | a saturated npn switch with its emitter on ground, a 1 pF MIM and a kick from the enable edge |
| The untrimmed output at code 16 sat at -18% at slow_cold, near the edge of the trim range | turn-around headroom at VCC 2.25 V | units scaled 5% above the diode |

## cas_bias

cas_bias is a shunt regulator. A PMOS mirror pulls vcas_out up with 11 times the reference current, and an npn shunt (QF driving QS through an NMOS cascode) sinks whatever the load does not take, so the output holds whether the CB bases draw current or push it back. The error pair is a 1:8 delta-VBE cell on the 0.51 tap of the sense divider. Its PTAT share makes vcas_out fall about 0.7 mV/K, like the VBE of a CB device at 1.5 mA per emitter, so the CE collectors stay near 0.9 V over temperature.

The reference has two shares. 40 uA come from VCC through rref and an npn switch that runs saturated from a 20 kohm base feed, so that share is set by VCC and rref alone. In power-down the switch base is shorted, so it stands VCC as BVCES, not as an open-base device. Another 15 uA come from an emitter follower on the 0.7 tap. This bootstrap share grows at slow_hot, where the CB base current is largest, and its own emitter switch breaks the loop when EN falls. Note that the bootstrap loop alone has a gain of about 40, so the regulator is only stable with its main loop closed. The loops bench therefore breaks the regulator at the top of the sense divider, which both loops pass through.

The pull-up cascode has its gate on its own node (gcas), which rppd holds at VDD. When EN rises, vcas_out is still at 0 V, and with the gate on VDD the cascode would carry the whole of VCC less one VSG. A 0.6 pF MIM from the pull-up gate (pr) pulls gcas down by about 0.37 V (fast_cold) while pr falls, and gcas comes back with a time constant near 40 ns, by which time vcas_out is well above 1 V. For example, at fast_cold the middle node (xup) peaks at 1.38 V while vcas_out is at 20 mV, so the cascode takes 1.37 V and the top PMOS 1.37 V. A 0.5 pF MIM on xup holds it at its power-down level until the top PMOS conducts. Note that gcas carries no DC current, so it sits exactly at VDD in power-down and on, and the operating points are unchanged.

The NMOS cascode keeps the base current of an npn cascode off the high-impedance gate node. Its gate sits on the 0.6 tap, which keeps gate-drain at 0.4 vcas_out and gate-source under 1.32 V in every mode, and the shunt VCE near 0.6 V. The gate MIM and the diode to the 0.6 tap hold the gate down during start-up while the pair is still off. The diode sits below 0.5 V forward in regulation.

In a macro run at fast_hot the regulator sank 0.5 mA pushed into vcas_out with a shift of 0.03 mV (0.7 mV at slow_cold), and the CE collectors sat at 0.88 to 0.90 V at fast_hot and 0.92 V at slow_cold. It sources only about 0.3 mA at slow_cold before the shunt runs dry.

| Failure | Cause | Fix |
|---|---|---|
| The bootstrap reference held itself on after EN fell (417 uA in power-down) | no path broke its loop | NMOS switch in its emitter |
| vcas shifted 16 to 47 mV under load | the base current of an npn cascode loaded a high-impedance gate node | lv NMOS cascode |
| That NMOS cascode saw 1.32 to 1.49 V gate to bulk at slow_cold | gate on the 0.7 divider tap | gate moved to the 0.6 tap |
| Start-up stalled near 1.3 V for over 100 ns | the Miller MIM pulled the gate up while the pair was still off | gate MIM and a diode clamp to the 0.6 tap (a clamp to the 0.51 tap conducted in regulation) |
| The same three-device stack in cas_bias stopped the power-down operating point at fast_hot | the floating hold line of the pull-up | not taken: cas_bias keeps its two-device stacks, whose top PMOS still sees up to 1.53 V in power-down (pending) |
| In a block deck, a CB device with a floating base and a resistive emitter latched in avalanche (vcas 1.4 V, 22 mA) with EN low | open-base avalanche | bench only; the stages' CB bases are never left floating in the macro |
| The top PMOS of each pull-up stack (xmup, xmpl2) sees 1.49 to 1.53 V gate to drain in power-down at fast_hot | with vcas_out and the gate node at 0 V, the cascode's own leakage holds the middle node near its gate voltage (1.26 V against VDD 1.32 V), and two oxides cannot split 2.75 V at 1.32 V each | open, see doc/attempts/lv_gate_power-1.md to -3.md |
| The pull-up cascode (xmupc) conducted with 1.71 V drain-source (fast_cold) and 1.58 V (fast_hot) for a few ns after EN rose, past the kit's 1.65 V rating at fast_cold | vcas_out starts from 0 V with about 3.6 pF of CB bypass on it, while the cascode source sat at VDD plus its VSG | the cascode gate dips about 0.37 V while the pull-up turns on (1.37 V at fast_cold, 1.28 V at fast_hot, doc/attempts/lv_vds_on_wakeup-5.md). A pre-bias of vcas_out from VDD was not taken, because vcas_out then overshot to 2.5 V at fast_cold and the shunt's NMOS cascode took 1.65 V instead (-1 to -3) |
| A dip of the cascode gate driven from the enable edge put the top PMOS at 1.67 V | the dip came before the pull-up gate fell, so the cascode drained xup to 1.09 V | dip driven from the pull-up gate, and a MIM that holds xup until the top PMOS conducts (-4) |

## trim_cmp and controller

| Failure | Cause | Fix |
|---|---|---|
| About 10 mV of StrongARM hysteresis, so 8 uA steps were misread | the set-reset NANDs loaded the latch outputs with a state-dependent capacitance | equal inverter buffers ahead of the set-reset latch |
| Comparator input reached 1.67 V with IREF 0.6 mA above the replica | the clamped summing node through a 0.5 divider, plus strobe kickback | 0.42 divider and 294 fF MIM input filters |
| Inputs kicked to 1.40 V by strobes in power-down | the strobe ran while the inputs were held at VDD | strobe gated by EN |
| Interface supply switch too weak at W = 10 um (vsw 0.15 V above VCC), too leaky at 16 um (gate-drain 1.35 V at slow_cold) | sizing | W = 40 um |
| Timestep too small with IREF applied and EN low | the interface has no path for IREF while off | the production-test sequence keeps PA_ON high until IREF is removed; the cell itself does not accept IREF while EN is low |
| A plain common-base device holding IREF does not fit at VCC 2.25 V | the steering base must sit within about 50 mV of VCC to keep rep near 1.3 to 1.4 V | the IREF pin is the steering collector node, loaded by rppd and clamped by npn diodes |

## Bias loops and start-up

The loops bench runs a copy of the macro that scripts/loops.py writes from cells/*.sp at `make build`, so the copy cannot drift from the cells. Each loop is broken at one device terminal, named by cell, instance and terminal, so the break follows the device wherever the cell moves its nodes. The terminal becomes the loop input, a zero-volt source joins it to its old node, and a zero-ampere source feeds it. An ac run with 1 V in the voltage source and another with 1 A in the current source give Middlebrook's two return ratios, and the script combines them into the loop gain. The loop stays closed at the operating point.

| Loop | Break | Least margin, codes 0 and 31, every corner | Where |
|---|---|---|---|
| cas_bias regulator | cas_bias.xrd1.1, top of the sense divider | 60.6 degrees at 12.6 MHz | slow_hot, code 31 |
| Pre-driver helper | stage_pre.xhelp.b, helper base | 67.4 degrees at 152 MHz | fast_hot |
| Driver helper | stage_drv.xhelp.b, helper base | 49.1 degrees at 580 MHz | fast_hot |
| Output-stage helper | pa_out_core.xhelp.b, helper base | 48.6 degrees at 894 MHz | fast_hot, code 0 |

The startup bench ramps VCC and VCCO from 0 V in 1 us with EN high and code 16, and compares the output-stage current and the three cascode biases with the operating point at full supply. At every corner all four were within 10% before the ramp ended (at tt the cas_bias reference starts near VCC 1.6 V), so the figure is 0 ns.

| Failure | Cause | Fix |
|---|---|---|
| The pre-driver's beta-helper loop had 45 degrees at tt and 34 degrees at fast_hot (loops bench) | the helper's emitter pole (0.6 pF of bus MIM at about 50 uA) sits near the 0.5 GHz crossover | 0.5 pF MIM on the reference node (iref), which takes the crossover to 130 to 170 MHz and the margin to 67 degrees at fast_hot |
| A break at the shunt base read a loop gain of -6e4 at DC, so the regulator looked like positive feedback | the bootstrap reference loop (gain about 40) lies outside that break, so the rest of the circuit is unstable on its own and the Nyquist count changes | the break moved to the top of the sense divider, which every regulator path passes through |
| The startup transient took over 5 CPU minutes and had not ended | at reltol 1e-4 the VCCO current chattered by 0.2 uA as the output CBs came out of saturation near VCC 1.6 V, and the step fell to about 13 fs | the startup transient runs at reltol 1e-3 (15 to 20 s a corner) |
