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
| The 10 ns compression levels still took 20 CPU minutes at tt, and 3 ns levels moved P1dB by 0.105 dB at slow_hot when doubled | a slow drift of the bias under drive (output-stage current up 5.4% over the sweep at slow_hot) carries each level's history into the next, and the soft compression at slow_hot (0.2 dB of gain a dB of input near the 1 dB point) turns a 0.02 dB gain change into 0.1 dB of P1dB | 4 ns levels read after 1.33 ns at a 1.25 ps step, about 25,600 time points: P1dB 6.433 dBm against 6.518 dBm with 8 ns levels at slow_hot, 6.1 CPU minutes |
| The trim bench took over 10 CPU minutes and stopped with timestep too small at the EN edge | ngspice cuts trtol to 1 whenever XSPICE devices are present | `set xtrtol=7` in the d_cosim benches |
| The compression bench's lowest level read 1.17 dB below its own ac gain at slow_hot (15.13 against 16.30 dB), and the system bench 1.55 dB below S21, while tt agreed within 0.2 dB | the integration rule warps frequency: gear at 0.5 ps, like the trapezoidal rule at 1 ps, shows the tanks a tone 0.7% above 46.8 GHz, and at slow_hot the gain falls about 1.3 dB a percent above the band centre (S21 is 16.30 dB at 46.8 GHz and 16.04 dB at the band edge). Block runs at slow_hot, lowest level: gear 0.5 ps -1.15 dB, gear 0.25 ps -0.28 dB, trapezoidal 1 ps -0.96 dB, trapezoidal 0.25 ps -0.08 dB. Interpolating the record onto a grid before the Fourier sum cost another 0.06 dB at 1 ps | the tone record runs by the trapezoidal rule at a fixed step h (1.25 ps), with the source at atan(pi f h)/(pi h) so that the rule maps it onto 46.8 GHz, and the tone is read by a trapezoidal Fourier sum on the simulator's own points: -0.02 dB in the block run (1 ps) and 0.020 dB at slow_hot in the bench, row tone_gain |
| The trim bench took 2.8 to 4.5 CPU minutes a run (7.0 at tt on this machine) and started from an operating point in power-down, where 10 of 60 mismatch runs stopped | 1760 ns at a 0.2 ns step limit, most of it before the search; the power-down operating point has nodes that float at zero current | the transient starts from the PA on at code 10000 (a bench hold on EN and CODE4 through kit OR cells until the controller has them), the untrimmed figure is the transient's own operating point, the search starts at the second clock, the step limit is 2 ns and only the read nodes are saved: 53 s at tt and slow_cold, and all 12 fast_hot mismatch samples ended (53 s each) |
| A separate op ahead of the transient left the controller dead ("This VVP simulation has already run and can not be reused") | d_cosim starts Icarus once a deck | no analysis ahead of the transient in the d_cosim benches |
| The trim bench's ideal IREF source drove the pin to 3.1 V, above VCC, while TRIM was low (380 to 420 ns and 1550 to 1630 ns) | the source ran on a fixed schedule around the search, and the interface has no path for IREF with TRIM low | the tester source is scaled by the TRIM pin and clamped by a diode to a rail at VCC: the pin stays below VCC + 18 mV (fast_hot) throughout |
| After the frequency warp was found, the system bench still read 14.53 dB at slow_hot with gear (ac gain 16.30 dB at its code, 20), and took 5.2 CPU minutes | gear's warp at the time steps that its error control picks for the tone (about 0.6 ps); d_cosim allows one analysis a deck, so the tone cannot get its own fixed-step run | the system bench runs by the trapezoidal rule with XSPICE's own trtol of 1, which picks shorter steps for the tone, and reads the tone from 0.5 to 2 ns after it starts: 16.13 dB (-0.17 dB) at slow_hot, the same to 0.002 dB in any 1 ns window from 1 to 4 ns. A fixed-step tone run needs a second ngspice run with the trimmed code restored, that is a command bench |
| Each bench that set the code at DC spent about 35 s reloading the circuit | optrim set each bit by alterparam and reset, and a reset reloads the kit's models | optrim alters the code sources in place |
| The stability bench's probe copy could drift from cells/elmpa47.sp | it rebuilt the top netlist's wiring by hand | the AC probes drive the macro's own interstage nodes (xdut.b1 to xdut.c3) |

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

| Failure | Cause | Fix |
|---|---|---|
| The bootstrap reference held itself on after EN fell (417 uA in power-down) | no path broke its loop | NMOS switch in its emitter |
| vcas shifted 16 to 47 mV under load | the base current of an npn cascode loaded a high-impedance gate node | lv NMOS cascode |
| That NMOS cascode saw 1.32 to 1.49 V gate to bulk at slow_cold | gate on the 0.7 divider tap | gate moved to the 0.6 tap |
| Start-up stalled near 1.3 V for over 100 ns | the Miller MIM pulled the gate up while the pair was still off | gate MIM and a diode clamp to the 0.6 tap (a clamp to the 0.51 tap conducted in regulation) |
| The same three-device stack in cas_bias stopped the power-down operating point at fast_hot | the floating hold line of the pull-up | not taken: cas_bias keeps its two-device stacks, whose top PMOS still sees up to 1.53 V in power-down (pending) |
| In a block deck, a CB device with a floating base and a resistive emitter latched in avalanche (vcas 1.4 V, 22 mA) with EN low | open-base avalanche | bench only; the stages' CB bases are never left floating in the macro |

## trim_cmp and controller

| Failure | Cause | Fix |
|---|---|---|
| About 10 mV of StrongARM hysteresis, so 8 uA steps were misread | the set-reset NANDs loaded the latch outputs with a state-dependent capacitance | equal inverter buffers ahead of the set-reset latch |
| Comparator input reached 1.67 V with IREF 0.6 mA above the replica | the clamped summing node through a 0.5 divider, plus strobe kickback | 0.42 divider and 294 fF MIM input filters |
| Inputs kicked to 1.40 V by strobes in power-down | the strobe ran while the inputs were held at VDD | strobe gated by EN |
| Interface supply switch too weak at W = 10 um (vsw 0.15 V above VCC), too leaky at 16 um (gate-drain 1.35 V at slow_cold) | sizing | W = 40 um |
| Timestep too small with IREF applied and EN low | the interface has no path for IREF while off | the production-test sequence keeps PA_ON high until IREF is removed; the cell itself does not accept IREF while EN is low |
| A plain common-base device holding IREF does not fit at VCC 2.25 V | the steering base must sit within about 50 mV of VCC to keep rep near 1.3 to 1.4 V | the IREF pin is the steering collector node, loaded by rppd and clamped by npn diodes |
