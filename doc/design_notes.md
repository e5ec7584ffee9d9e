# Design notes

Failures met while building the macro, each with its cause and the fix. Figures come from block decks or from `signoff sim` runs on the schematic, as named.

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
| The same, for those samples | as above | a 100 kohm rppd bleed from each pre-driver and driver CE collector to ground (9 uA through the CB when on); fast_hot sample 4, which also stopped in the op-based search, now converges |
| The power-down operating point still stops for 1 of 12 samples at fast_hot and 3 of 12 at tt, always at the pre-driver CE, in the first 30 ns of the trim deck | not found: the pre-driver sits at zero current with every terminal near 0 V, and the same samples stop with the bleed taken to the CB base instead of ground, and with the first-cut pre-driver mirror (2 of 12 at tt) | open |
| 7 of 60 trim mismatch runs (tt samples 3, 5, 6, 10, 11 and 12, fast_hot sample 9) stopped at the transient's operating point with "timestep too small", after "the temperature limiting function received NaN" | the operating-point search, not the circuit's own operating point. ngspice's gmin stepping starts with 10 mS on every node, which pulls the emitters of the two HBT diodes with base and collector on VCC (bias_dac's XQHD and trim_cmp's xq_gclamp) to about 0.3 V. Each then runs at over 2 V VBE, and their self-heating ended the search for some draws of bias_dac and trim_cmp. The cascode gate dip only moved those draws | no self-heating on XQHD and xq_gclamp (see Trim error under mismatch) |
| At the crossing slow_cold_high (ss, VDD 1.32 V, VCC 2.75 V, -40 C) trim_cmp's interface switch xp_sw conducts with 1.64 V on the EN edge, and its divider switch xn_dref with 1.649 V in the power bench | xp_sw was sized for vsw to stay above 1.0 V at VCC 2.25 V, the locked slow_cold supply | open, listed with the crossed corners in doc/design_review.rst |
| slow_cold trims to code 31 and still leaves the output stage 3.3% low | bias_dac's turn-around runs out of headroom at VCC 2.25 V with the reference pin near 2.0 V | diode-connected mirror references (see below), which leave each pin at least 1.07 V below VCC at slow_cold |
| The first gate on EN in every cell conducted with its output up to 50 mV past a rail (lv_vds_on_power 1.376 V at fast_cold) | the kit buffer on EN switches in about 0.1 ns, and each gate's input edge couples into its output through the gate-drain capacitance before the opposite device takes over | EN reaches the cells through 10 kohm and 0.1 pF (an edge of about 1 ns), and 500 kohm to ground holds the filtered node (en_f) 2% below VDD, so kicks back from the gates stay below VDD |
| Gates that run from VDD read 0.5 to 2 mV past 1.32 V at the fast corners however slow their input edges are (1.3206 V at 3 ns, 1.32006 V at 13 ns) | a node that rests at its supply is lifted by any coupling, and the limit equals VDD at the fast corners | trim_cmp's logic runs from 0.88 VDD, as bias_dac's code inverters did until the bits moved to foot switches. bias_dac's and cas_bias's enable buffers, trim_cmp's enp inverter and pa_out_core's enable inverter still run from VDD, and enl must, because it lifts the DAC units' drains as EN rises (open, doc/attempts/lv_vds_on_power-3.md) |

## Mirror references and replica

Each of the three mirror references is now a diode-connected unit: the pin current enters the reference collector, which is tied to the bias bus. With the beta helper the pin stood a helper VBE (0.87 V) and a unit VBE (0.97 V) above ground at slow_cold, so bias_dac's turn-around had 0.2 to 0.3 V and ran out at code 31. Now the pin sits one VBE and the emitter ballast up, about 1.1 V. The price is the base current of the other units, which the pin current also carries. In pa_out_core that is 20 bases against one reference, 1% of the current at fast_cold and about 12% at slow_hot. It moves the replica and the output units alike, so the trim takes it out at 27 C, but with the code held it made the output stage follow beta over temperature. bias_dac therefore adds a current that follows those base currents to the output line (see bias_dac).

| Failure | Cause | Fix |
|---|---|---|
| The replica matched the output units to 5.6% at the worst of 12 samples (slow_hot) | two replica instances at 100 ohm of emitter ballast | four replica instances, each with its own CB; 3.2% at slow_hot, 2.4 to 2.9% elsewhere (core_ratio, 12 samples, every corner) |
| Mismatch sample 8 of the macro trimmed 5.6 to 6.9% off at every corner | its four replica units ran 3 to 10% below the output mean, a VBE spread that 156 mV of ballast drop divided down too little | 200 ohm of emitter ballast in every core unit, 3.58% at slow_hot (doc/attempts/iq_trim_mismatch-2.md) |
| With 200 ohm of ballast, S21 fell by 1.8 dB and P1dB by 0.7 dB at slow_hot on the schematic | the CE emitters sit 156 mV higher, so the CE runs at about 0.6 V collector-emitter, near quasi-saturation | not mended in the core. Raising vcas_out by 140 mV (XRD3 154 um) gave the S21 back at slow_hot (15.6 dB on the extracted core) but cut P1dB to 4.48 dBm, because the regulator drooped 88 mV at full drive, so vcas_out stayed where it was |
| Reference pins at 1.96 to 2.07 V at slow_cold | helper VBE, unit VBE and ballast in series | diode-connected references without helper or reference CB; VCC less pin is at least 1.07 V at slow_cold (refpins bench) |
| At slow_cold and code 31 the output current reaches the 10% band only 94 ns after EN rises (53 ns at the trimmed code) | the output current creeps up by several percent over microseconds after EN, which the op-based settled value includes; the cause was not found (in a wake-up run with more nodes saved, the turn-around, hold and cascode gate lines settle within 200 ns while the reference emitter current keeps rising) | open, recorded only; the locked row is judged at the trimmed code |
| The wake-up transient stopped at the EN edge at fast_hot (timestep too small in the pre-driver CE) | the full pre-driver and driver kicks, now driving the diode-connected references directly | stage kicks at half their area (XCKP 5 um, XCKD 6.7 um square) |
| bias_dac output cascodes conducted with 1.71 V across them after EN rose | gate on VDD, source one gate drive above it, pin still at 0 V | cascode gate line at 0.65 VDD; the middle devices now take the edge, up to 1.39 V at fast_cold (three attempts in doc/attempts) |

## Benches

| Failure | Cause | Fix |
|---|---|---|
| The stability bench printed S21 4 to 6 dB below the sparams bench | the probe copy's bias_dac shared the bench's 20 uA IBIAS source with the macro | the probe copy has its own IBIAS source |
| A compression record at reltol 1e-3 and 1 ps steps read its small-signal gain 1.2 dB low | numerical damping of gear integration at about 20 points a period | 0.5 ps step limit, which read within 0.1 dB of the ac gain |
| Compression runs ended at the default 30 minute limit | 160 ns of tone on the whole macro | 10 ns levels (the bias settles within 1 ns) and a 90 minute limit on the bench |
| The 10 ns compression levels still took 20 CPU minutes at tt, and 3 ns levels moved P1dB by 0.105 dB at slow_hot when doubled | a slow drift of the bias under drive (output-stage current up 5.4% over the sweep at slow_hot) carries each level's history into the next, and the soft compression at slow_hot (0.2 dB of gain a dB of input near the 1 dB point) turns a 0.02 dB gain change into 0.1 dB of P1dB | 4 ns levels read after 1.33 ns at a 1.25 ps step, about 25,600 time points: P1dB 6.433 dBm against 6.518 dBm with 8 ns levels at slow_hot, 6.1 CPU minutes |
| The trim bench took over 10 CPU minutes and stopped with timestep too small at the EN edge | ngspice cuts trtol to 1 whenever XSPICE devices are present | `set xtrtol=7` in the d_cosim benches |
| The compression bench's lowest level read 1.17 dB below its own ac gain at slow_hot (15.13 against 16.30 dB), and the system bench 1.55 dB below S21, while tt agreed within 0.2 dB | the integration rule warps frequency: gear at 0.5 ps, like the trapezoidal rule at 1 ps, shows the tanks a tone 0.7% above 46.8 GHz, and at slow_hot the gain falls about 1.3 dB a percent above the band centre (S21 is 16.30 dB at 46.8 GHz and 16.04 dB at the band edge). Block runs at slow_hot, lowest level: gear 0.5 ps -1.15 dB, gear 0.25 ps -0.28 dB, trapezoidal 1 ps -0.96 dB, trapezoidal 0.25 ps -0.08 dB. Interpolating the record onto a grid before the Fourier sum cost another 0.06 dB at 1 ps | the tone record runs by the trapezoidal rule at a fixed step h (1.25 ps), with the source at atan(pi f h)/(pi h) so that the rule maps it onto 46.8 GHz, and the tone is read by a trapezoidal Fourier sum on the simulator's own points: -0.02 dB in the block run (1 ps) and 0.020 dB at slow_hot in the bench, row tone_gain |
| The trim bench took 2.8 to 4.5 CPU minutes a run (7.0 at tt on this machine) and started from an operating point in power-down, where 10 of 60 mismatch runs stopped | 1760 ns at a 0.2 ns step limit, most of it before the search; the power-down operating point has nodes that float at zero current | the transient starts from the PA on at code 10000 (a bench hold on EN and CODE4 through kit OR cells until the controller has them), the untrimmed figure is the transient's own operating point, the search starts at the second clock, the step limit is 2 ns and only the read nodes are saved: 53 s at tt and slow_cold, and all 12 fast_hot mismatch samples ended (53 s each). The search has since gone back to power-down (below) |
| Once past its operating point, fast_hot mismatch sample 9 stopped 0.14 ns after done, as TRIM fell (trouble in the replica CE) | the tester current followed TRIM's 50 ps edge, while the compare side still carried the replica current until the VCC side turned on. The pin fell 0.6 V and pulled the replica CBs 0.5 V into saturation (rep 1.17 V against 1.66 V on their bases in sample 1) | the tester current follows TRIM through a 2 ns lag and the clamp takes it meanwhile, so the pin stays above 2.46 V and rep above 1.44 V (fast_hot samples 1 and 9). With a 0.5 ns lag the trim runs also ended, but the system bench then stopped at tt when its tone started (timestep too small in cas_bias's saturated switch XQSW). It ended with the lag alone and with the cell change of the row above alone, so that stop hangs on small changes anywhere in the macro. The system gain reads 25.812 dB at tt in every case |
| A separate op ahead of the transient left the controller dead ("This VVP simulation has already run and can not be reused") | d_cosim starts Icarus once a deck | no analysis ahead of the transient in the d_cosim benches |
| The trim bench's ideal IREF source drove the pin to 3.1 V, above VCC, while TRIM was low (380 to 420 ns and 1550 to 1630 ns) | the source ran on a fixed schedule around the search, and the interface has no path for IREF with TRIM low | the tester source is scaled by the TRIM pin and clamped by a diode to a rail at VCC: the pin stays below VCC + 18 mV (fast_hot) throughout |
| After the frequency warp was found, the system bench still read 14.53 dB at slow_hot with gear (ac gain 16.30 dB at its code, 20), and took 5.2 CPU minutes | gear's warp at the time steps that its error control picks for the tone (about 0.6 ps); d_cosim allows one analysis a deck, so the tone cannot get its own fixed-step run | the system bench runs by the trapezoidal rule with XSPICE's own trtol of 1, which picks shorter steps for the tone, and reads the tone from 0.5 to 2 ns after it starts: 16.13 dB (-0.17 dB) at slow_hot, the same to 0.002 dB in any 1 ns window from 1 to 4 ns. A fixed-step tone run needs a second ngspice run with the trimmed code restored, that is a command bench |
| In the CI run on commit a374423 one trim mismatch run (slow_hot sample 2) stopped 38.7 ns in, with timestep too small in the pre-driver CE, while the tester current ramped in over 10 ns | not found. A 40 ns ramp, a 0.5 ns step limit and xtrtol 5 each let that run end, so the stop hangs on small changes like the ones above | the trim bench ramps the tester current in over 40 ns (all 65 trim runs end). The system bench keeps 10 ns, because with 40 ns it stopped at slow_cold and fast_cold |
| The trim bench started with the PA on and read the trimmed current in the transient 60 to 110 ns after done, so it judged neither production test from power-down nor the settled current at the searched code | d_cosim runs one analysis a process, so the deck could take no operating point after its search | trim is a command bench (scripts/trim.py). The search deck starts in power-down and the controller raises EN. A second deck with the same circuit, line for line, reads code 10000 and the searched code in a two-point DC sweep with EN high and TRIM low, and checks the code, EN and TRIM on the pins |
| The second deck must draw the same devices as the first | the kit draws mismatch instance by instance as the netlist is read | both decks share every instance line and differ only after them. Forced to code 10000 with EN high, the search deck's own first point read 26.0649 mA at slow_cold sample 1, as the read deck did; a copy without the controller's file read 25.866 mA |
| From power-down at reltol 1e-4 a trim run took 7 CPU minutes, 14,000 of its 16,900 time points in the first 200 ns at slow_cold | a ring of about 3 mV at 43 GHz on the driver collector (xdut.c2) and the output units' collectors, steady in amplitude from EN (30 ns) to 43 ns and again from 50 to 55 ns, followed in 1.3 ps steps. abstol 1e-9, vntol 0.1 mV and TRIM held low left it, and gear order 1 was slower. In a fast_hot draw the same ring ran from 20 to 24 ns, in power-down with the stages at zero current, after the breakpoints at 20 ns, so it is the integrator's and not the circuit's | the wake-up, 25 to 200 ns, runs at reltol 1e-3 (518 time points) and the rest of the transient at 1e-4, by stop and resume: 52 to 133 s a search on average over the corners in the CI run on commit 3452e5b, with the codes of the PA-on bench at all five corners (11, 12, 18, 7 and 7) |
| At reltol 1e-3 throughout, slow_cold sample 1 ended on code 22 (11.97%), and at 1e-4 with xtrtol 70 on code 16; with xtrtol 30, and at 1e-4 with xtrtol 7, it ended on code 12 | the StrongARM decided against its inputs: on operating points the same draw drops bit 4 with 30 mV at the comparator and ends on code 12. A regenerating latch integrated at long steps can come out with either sign | the search runs at 1e-4 from 200 ns on, ahead of the first strobe |
| At reltol 1e-3 from the start, slow_hot and fast_hot stopped 13 ns in, in power-down (timestep too small in the pre-driver CE) | the zero-current pre-driver with self-heating, as in the rows above | the first 25 ns, up to trim_start, run at 1e-4 |
| In the CI run on commit e20deca, 11 of the 60 mismatch runs stopped with timestep too small in the pre-driver CE: 7 at fast_hot 4.5 ns after EN, 3 at slow_hot 9 ns after EN, and slow_hot sample 3 as TRIM fell after done. One stopped run was resumed and ran on for over half an hour | not found. Which draws stop moves with the wake-up reltol: in runs to 220 ns of the 10 that stopped at wake-up, 2e-3 let 4 end, 5e-4 let 9 and 3e-4 all 10, and a wake-up from 15 ns at 2e-3 or 5e-4 stopped others in power-down | scripts/trim.py tries the wake-up at 1e-3, 5e-4, 3e-4 and 2e-3 in turn while a search stops with timestep too small, and says so in its notes; a stopped transient is not resumed |
| slow_hot sample 3 stopped 17.5 ns after done at each of the four wake-up values (timestep too small in the pre-driver CE as TRIM fell); with the tail after done at reltol 1e-3 it ended, at 5e-4 and 2e-3 it did not | not found, like the stops above | the transient ends 9 ns after done; the settled current comes from the read deck and the settling from the codestep bench |
| With the base-current compensation, tt sample 12 stopped at 25 ns, the switch to the wake-up reltol, at all four values (timestep too small in a replica CE) | not found, like the stops above | scripts/trim.py then tries the switch at 20 and 30 ns (reltol 1e-3), which both end that draw |
| In the CI run on commit bac82b9, trim tt sample 9 stopped in the power-down operating point (timestep too small at the initial time point, pre-driver CE) at every wake-up setting, and its first try then sat idle for 25 minutes | the wake-up settings act after the operating point; after an aborted transient d_cosim's Icarus thread and ngspice wait on each other for ever | the model and trim commands' ngspice runner (scripts/model.py) ends ngspice at its 'simulation(s) aborted' line, and after a stop in the operating point scripts/trim.py tries the same wake-up with noopiter (straight to gmin stepping), which ended that draw, and then with gmin 1e-11 (below) |
| In the next CI run, on commit 4bbfb02, slow_cold sample 4 stopped 461 ns in, in the search, at every wake-up setting (timestep too small in the pre-driver CE and the replica units) | not found, like the stops above; the wake-up settings act before 200 ns | after a stop past the wake-up phase scripts/trim.py tries the same wake-up with a 1 ns step limit, which ended that draw on code 15; xtrtol 5, reltol 8e-5 after 200 ns and abstol 1e-13 each ended it as well in scratch runs |
| With bias_dac's two new IBIAS copies, fast_hot trim sample 6 stopped in the power-down operating point with and without noopiter, and the held bench's operating points of ss samples 2 and 12 (then 7, with noopiter) fell back to a transient and stopped | not found; the draws moved with the added instances | the trim script's third operating-point setting is gmin 1e-11 (10 pS across each junction), which ended that draw; the held bench runs at gmin 1e-11 throughout, and all 65 of its runs end |
| The model bench at fast_hot read no v_ihalf in the same run | ngspice's buffered stdout and its unbuffered stderr share the log, and a gmin-stepping note landed inside the printed line | ngspice runs line-buffered under stdbuf in the model and trim commands |
| The reads' code overrides drove the OR cells' inputs to -2 to -12 V during the search | ngspice splices a braced expression into a B-source as text, so {a - b} lost its parentheses | each braced difference has parentheses of its own; the reads' pin check caught it (code 13 on the pins for 12) |
| Each bench that set the code at DC spent about 35 s reloading the circuit | optrim set each bit by alterparam and reset, and a reset reloads the kit's models | optrim alters the code sources in place |
| With the extracted core, the system bench stopped at slow_hot as its tone started (timestep too small in a replica CB) | the tone started at full slope, and the trapezoidal rule rang on the core's small wiring capacitors | the tone's amplitude ramps up over 0.2 ns: 14.73 dB at slow_hot with the matches of the time |
| The stability bench's probe copy could drift from cells/elmpa47.sp | it rebuilt the top netlist's wiring by hand | the AC probes drive the macro's own interstage nodes (xdut.b1 to xdut.c3) |

## bias_dac

The DAC is an lv NMOS mirror from IBIAS, 62 fixed units and five binary bits, with 0.1 V of rppd source degeneration on every unit. The units run in weak inversion with their drains near 0.5 V at every corner. In weak inversion the DIBL shift between the diode (0.23 V drain) and the units (0.5 V) moved the copies by 10% between corners, and the degeneration cuts that about four times (95 kohm on the copies against 100 kohm on the diode). Units and resistors are scaled 5% above the diode, which centres the untrimmed output in the trim range.

Each output line has a pair of npn cascodes, which stand the VCC-side swing. One takes its base from cas_bias's 0.7 tap, a VBE-referenced line that does not depend on VDD, so the NMOS drains sit near 0.5 V whatever VDD is. The other takes its base from the enable buffer and lifts the drains as soon as EN rises, 20 to 45 ns before cas_bias is up. On the three fixed lines the two share the current at VDD 1.32 V, with the drains between 0.45 and 0.6 V. The output line's takes 0.85 VDD from a divider, so it stays below the tap's cascode at every corner and VDD, because the units follow their drains by about 1% per 100 mV. The bits switch at the foot of their degeneration, so every unit gate sits on the gate bus. With both bases at ground in power-down no VCC current reaches the DAC. The PMOS turn-around mirrors run at about 3 uA/um with Vdsat near 0.2 V, 1:20 on every line.

The output line carries a base-current compensation. pa_out_core's reference is diode-connected, so the pin current is the reference's collector current plus the base currents of all 21 units, and with the code held the output stage followed 1/(1 + 21/beta). A sense npn (XQS, Nx=1) runs at the pre-driver reference's current, an eighth of a core unit's density, on a copy of that reference (XQSI on the pre-driver's bias line). At that density beta is 1.42 to 1.47 times a core unit's at every corner from -40 to 125 C (npn13G2 Nx=1 swept alone, 0.2 mA against 1.56 mA), so the sense device's base current follows the core's. It is drawn from VCC through one PMOS diode (XMSD) and nothing else. Three PMOS copies (XMSC) go down a three-device stack like the other lines, and an NMOS mirror of 1:5 sinks the result from dout, so it enters the line ahead of the 1:20 turn-around and returns from the pin as the 21 bases' current. The gain of 15 was set on the held bench: the compensation is about 95% of the base currents at slow_hot. It is split between the two mirrors because the PMOS diode's gate line falls from VCC at wake-up on the sense base current alone, 0.1 to 0.7 uA, so its capacitance sets how soon the compensation arrives. At slow_hot the output stage reaches 20 mA 45 ns after EN and creeps to 25 mA over the next 100 ns as the compensation comes in (wakeup bench in `make plots`, doc/wakeup.png); the 10% band is reached at 76 ns at the worst corner (slow_cold, CI run on commit b468e48). The sense device's collector sits 2 kohm below VCC, which keeps it near 0.8 V collector-emitter like the core's units. At 1.5 V avalanche lowered its base current, and beta read 1.7 to 7.6 times a unit's. With the compensation the turn-around went back to 1:20, and 62 fixed units put the trimmed codes between 12 and 21 (CI run on commit b468e48).

Each VCC stack has three PMOS. In power-down the top device is off with its gate at VCC, and in a two-device stack its drain fell to about VDD, 1.5 V below the gate at fast_hot. The middle devices sit on a hold line about 1 V below VCC while on, so the node under the top device stays near VCC. The line is the emitter of an npn follower whose base sits on a tap 0.43 of the way down the output line's gate bleed, so it stands 0.43 VSG(XMDO) and a VBE below VCC whatever VCC is, and XM1O's drain-source voltage does not follow VCC. In power-down the tap is at VCC. The hold line's sink is a fixed 13 uA copy of IBIAS behind a pair of npn cascodes, like the DAC's lines. Its collectors sit on the tap (vholdc), 0.34 V or more above their emitters at slow_cold, so they never saturate, and in power-down their bases are at ground, so they stand VCC and the follower carries no current. A MIM to ground keeps the middle gates from coupling the line up towards VCC as the stack drains after EN falls, and a kick moves it most of the way on the rising edge. cas_bias's pull-up stacks take their middle gates from a tap 0.3 V further down the same chain (vholdc), which carries no current in power-down and so sits at the hold line's level there. The output cascode gates sit on a line at 0.65 VDD while the DAC is on. With the gates on VDD each cascode conducted with 1.7 V across it while its pin was still low after EN rose, and the lower line keeps xout near 1.2 V. In power-down the line's divider foot opens and the line rests at VDD, which holds xout near 1.25 V under the middle devices. A MIM from enb moves the line between the two levels on the EN edges, ahead of the mirror kicks.

IBIAS alone needs about 20 ns to lift the 0.5 pF gate bus, and the reference about 15 ns to pull the 2.5 pF mirror gate down, so MIM kicks driven from the EN edge move each line most of the way, sized to stop short of the settled value at every corner. The bus kick's driver falls slowly, so the falling EN edge cannot pull the gate bus below ground. On the falling edge the output-stage mirror drags each pin down within about 1 ns, so the pull-downs wait a few ns and never conduct with the pin still high. rppd bleeds hold each mirror gate line at VCC in power-down with no current left in them.

| Failure | Cause | Fix |
|---|---|---|
| A x4 PMOS booster on the IBIAS input put the DAC 40% high and +-20% across corners | weak-inversion DIBL between mirror devices at unequal drain voltages | booster removed, 0.1 V of rppd source degeneration on every unit, which brought the NMOS chain to about +-5% |
| Wake-up to 10% took 24 ns | 20 uA charging a 3 pF bias bus | shorter units and small MIM kicks driven from the EN edge |
| A 1.2 pF kick overshot the output by 18% and pulled the bus to -0.12 V on the falling edge | kick too large, driven by a minimum inverter | 0.2 pF kick with its own slow-fall driver |
| VCC current was still 3.8 uA 200 ns after EN fell | a floating diode-connected PMOS gate decays only as 1/t | rppd gate bleeds to VCC and falling-edge kicks |
| With 11 compensation copies and the 1:22 turn-around, the held output current still fell 1.7% from 27 to 125 C at slow_hot | the core's units run hotter and at 0.6 V collector-emitter, so their beta is 1.72 times lower than the sense device's, not 1.43 | 15 copies with the 1:20 turn-around, 95% of the base currents at slow_hot (scratch operating-point deck on the held bench's netlist) |
| With the compensation, fast_hot sample 10 read 6.24% on the held bench (+4.3% from test to 125 C, VCC 2.75 V) | the output line rises 1.2% from 27 to 125 C at ff while the unit drains rise 67 mV (DIBL, by its size; not isolated), the 100 kohm gate bleed's 5 uA follows VSG (+0.85%), and XM1O's drain-source follows VCC (+1.3% at 2.75 V) | the bleed at 200 kohm; the DIBL and VCC terms are left (doc/attempts/iq_held_mismatch-2.md). With the output line's cascode on the pre-driver's bias line, dout stayed near 0.3 V and fast_hot read 4.17% at worst, but slow_hot read 7.82%: at 0.3 V the units leave saturation as they warm, and their ratio to the diode falls 3.8% (ff) to 5.5% (ss) to 125 C in a DAC deck alone. Not taken (-3.md, -4.md) |
| Held at 125 C with VCC 2.75 V and VDD 1.32 V, crossings that the held bench did not read, an ff draw reached 6.26% and tt and ss draws 5.75% and 5.19% | the hold line's drop followed its chain current, so XM1O's drain-source voltage rose 91 mV from VCC 2.25 to 2.75 V (+1.25 to +1.95% at the pin), and XQCOE, on the enable line, took over from the tap above about VDD 1.2 V and lifted dout (+0.6%) | the hold diode is a follower on a tap of the output line's gate bleed, and XQCOE takes 0.85 VDD; the held bench reads every crossing: 4.94% at worst over 12 samples at every corner (doc/attempts/iq_held_mismatch-4.md) |
| With a 500 kohm output bleed, VCC current 1 us after EN fell read 2.43 uA at fast_cold and 125 C | the mirror gate line took over a microsecond to rise to VCC | 200 kohm, 1.79 uA |
| With all 15 compensation copies in the PMOS mirror, code 0 took 104.7 ns to wake at slow_hot | the PMOS diode's gate line, 16 devices, fell from VCC on 0.7 uA, so the compensation arrived about 130 ns after EN | gain 3 in the PMOS mirror and 5 in the NMOS one: 67.3 ns at code 0 and 72.4 ns at code 31 (slow_hot) |
| Top PMOS of each VCC stack sees 1.34 V (tt) to 1.53 V (fast_hot) gate to drain in power-down | the middle node of a two-device stack floats to about VDD, and two oxides cannot hold 2.75 V | a third PMOS in each stack, its gate held one npn diode below VCC by a line whose sink is off in power-down |
| The middle device squeezed the mirrors (iref_out 10% low at fast_hot) | hold line at exactly VCC - VBE | 15 kohm below the diode |
| The hold line floated 0.14 V below VCC in power-down | its sink leaked too little with the emitter open | a saturated npn switch with its emitter on ground, a 1 pF MIM and a kick from the enable edge; the sink is a current copy behind npn cascodes now (above) |
| The untrimmed output at code 16 sat at -18% at slow_cold, near the edge of the trim range | turn-around headroom at VCC 2.25 V | units scaled 5% above the diode |
| A code found at 27 C and VDD 1.2 V gave 8.4% less output-stage current at VDD 1.08 V and -40 C (ss die, code 14), 10.4% from 1.08 to 1.32 V, and held bench reads up to 9.67% off under mismatch | the cascode bases sat on the enable line at VDD, which left the output units 0.13 V drain-source at VDD 1.08 V and -40 C, out of saturation | a second npn cascode on each line with its base on cas_bias's 0.7 tap; the drains sit at the higher base less VBE, and the current moves 0.4% over VDD at tt (held bench) |
| With the cascodes on the tap alone, the output stage overshot by 20% after EN, and the wake-up took 56 ns at tt and 44 ns at fast_cold (29 and 19 ns before) | the tap comes up with cas_bias, 20 to 45 ns after EN. The gate bus rose over unit drains at 0 V and lifted itself by about 0.1 V when they rose | the enable-line cascodes stay in parallel and lift the drains at once |
| After such a lift the output stage held 7% high after wake-up at slow_cold and 23% high after the VCC ramp of the startup bench (code 16) | the bit gates sat behind pass switches with 0.4 V of gate drive at slow_cold, which charged them past the bus and could not discharge them for microseconds | the bits switch at the foot of their degeneration, with the bit gates on the bus and the code inverters removed |
| A clamp that held the gate bus low until the tap was up took the wake-up at slow_cold to 102 ns | the bus, the DAC and the turn-around then started only after cas_bias, and the clamp's sense node settled at 0.45 V, half on | not taken |
| With the cascode pairs, 3 of the 60 held samples at slow_hot still miss 6%, at worst 7.35% (CI run on commit d5fdf50) | at a held code the core's mirror ratio falls 4.2% from 27 to 125 C at wcs, because its diode-connected reference also feeds the other 20 units' bases and beta falls; those draws were trimmed 2 to 3% low by their replica | base-current compensation of the output line (doc/attempts/iq_held_mismatch-2.md) |
| The late pull-down enable PMOS (XPE4) conducted with 1.41 V at fast_cold as EN fell | the NMOS's channel charge and the PMOS gate capacitance pulled enbd 90 mV below ground on the 0.1 ns EN edge | 130 kohm of rppd from enb in its place (XRE4) |
| The middle devices (XMMO, XMMP, XMMD) saw 1.62 V gate to drain in power-down at fast_hot | xout settled just below the 0.65 VDD cascode line, at 0.80 V, with the hold line at 2.43 V | the cascode line rests at VDD in power-down (foot switch XMCGF) and a 0.7 pF MIM from enb (XCKG) drops it as EN rises |
| The pin pull-down cascodes (XMKO1, XMKP1, XMKD1) saw 1.36 V gate to source as EN rose (fast_hot) | gates on VDD while the falling enable kicked their sources 45 mV below ground | gates on the cascode line, which is at VDD in power-down and dips as EN rises |
| The code inverters conducted with their outputs up to 90 mV past VDD (XNC3 1.41 V at fast_cold) | the code pins switch in 0.1 ns through kit buffers | 20 kohm and 0.15 pF on each code pin (also for the switches XMS), and the inverters run from a 0.88 VDD divider (vcr) |

## cas_bias

cas_bias is a shunt regulator. A PMOS mirror pulls vcas_out up with 11 times the reference current, and an npn shunt (QF driving QS through an NMOS cascode) sinks whatever the load does not take, so the output holds whether the CB bases draw current or push it back. The error pair is a 1:8 delta-VBE cell on the 0.51 tap of the sense divider. Its PTAT share makes vcas_out fall about 0.7 mV/K, like the VBE of a CB device at 1.5 mA per emitter, so the CE collectors stay near 0.9 V over temperature.

The reference has two shares. 40 uA are sunk from the reference diode by bias_dac (port iref): a fixed copy of IBIAS behind a pair of npn cascodes, one on the 0.7 tap and one on the enable line, like the DAC's other lines, so that share is set by IBIAS and follows neither VCC nor the resistor corner. In power-down the cascodes' bases are at ground and they stand VCC. Another 15 uA come from an emitter follower on the 0.7 tap. This bootstrap share grows at slow_hot, where the CB base current is largest, and its own emitter switch breaks the loop when EN falls. Note that the bootstrap loop alone has a gain of about 40, so the regulator is only stable with its main loop closed. The loops bench therefore breaks the regulator at the top of the sense divider, which both loops pass through.

Each pull-up stack (the regulator pull-up and the pair load mirror's output) has three PMOS, like bias_dac's. The middle device's gate is on a tap of bias_dac's hold line (vholdc), which sits near VCC in power-down, so the node under the top device stays within a few tenths of VCC (2.08 V at fast_cold) while the node above the cascode stays near VDD. While on, the tap is 0.3 V below the hold line, which leaves 0.35 V across the pull-up's top device and 0.51 V across the mirror's at slow_hot. On the hold line itself they had 0.25 V, the pair balanced 46 mV higher on the sense tap, and vcas_out rose by 95 mV. The pull-up cascode has its gate on its own node (gcas), which rppd holds at VDD. When EN rises, vcas_out is still at 0 V, and with the gate on VDD the cascode would carry the whole of VCC less one VSG. A 0.6 pF MIM from the pull-up gate (pr) pulls gcas down by about 0.37 V (fast_cold) while pr falls, and gcas comes back with a time constant near 40 ns, by which time vcas_out is well above 1 V. For example, at fast_cold the middle node (xup) peaks at 1.38 V while vcas_out is at 20 mV, so the cascode takes 1.37 V and the top and middle PMOS share the other 1.36 V. A 0.5 pF MIM on xup holds it at its power-down level until the top PMOS conducts. Note that gcas carries no DC current, so it sits exactly at VDD in power-down and on, and the operating points are unchanged.

The NMOS cascode keeps the base current of an npn cascode off the high-impedance gate node. Its gate sits on the 0.6 tap, which keeps gate-drain at 0.4 vcas_out and gate-source under 1.32 V in every mode, and the shunt VCE near 0.6 V. The gate MIM and the diode to the 0.6 tap hold the gate down during start-up while the pair is still off. The diode sits below 0.5 V forward in regulation.

In a macro run at fast_hot the regulator sank 0.5 mA pushed into vcas_out with a shift of 0.03 mV (0.7 mV at slow_cold), and the CE collectors sat at 0.88 to 0.90 V at fast_hot and 0.92 V at slow_cold. It sources only about 0.3 mA at slow_cold before the shunt runs dry.

| Failure | Cause | Fix |
|---|---|---|
| The bootstrap reference held itself on after EN fell (417 uA in power-down) | no path broke its loop | NMOS switch in its emitter |
| vcas shifted 16 to 47 mV under load | the base current of an npn cascode loaded a high-impedance gate node | lv NMOS cascode |
| That NMOS cascode saw 1.32 to 1.49 V gate to bulk at slow_cold | gate on the 0.7 divider tap | gate moved to the 0.6 tap |
| Start-up stalled near 1.3 V for over 100 ns | the Miller MIM pulled the gate up while the pair was still off | gate MIM and a diode clamp to the 0.6 tap (a clamp to the 0.51 tap conducted in regulation) |
| The same three-device stack in cas_bias stopped the power-down operating point at fast_hot | the floating hold line of the pull-up | not taken then. The stacks now take their middle gate from bias_dac's hold line (below) |
| In a block deck, a CB device with a floating base and a resistive emitter latched in avalanche (vcas 1.4 V, 22 mA) with EN low | open-base avalanche | bench only; the stages' CB bases are never left floating in the macro |
| The top PMOS of each pull-up stack (xmup, xmpl2) sees 1.49 to 1.53 V gate to drain in power-down at fast_hot | with vcas_out and the gate node at 0 V, the cascode's own leakage holds the middle node near its gate voltage (1.26 V against VDD 1.32 V), and two oxides cannot split 2.75 V at 1.32 V each | not removed by doc/attempts/lv_gate_power-1.md to -3.md, then fixed by a middle device (below) |
| The pull-up cascode (xmupc) conducted with 1.71 V drain-source (fast_cold) and 1.58 V (fast_hot) for a few ns after EN rose, past the kit's 1.65 V rating at fast_cold | vcas_out starts from 0 V with about 3.6 pF of CB bypass on it, while the cascode source sat at VDD plus its VSG | the cascode gate dips about 0.37 V while the pull-up turns on (1.37 V at fast_cold, 1.28 V at fast_hot, doc/attempts/lv_vds_on_wakeup-5.md). A pre-bias of vcas_out from VDD was not taken, because vcas_out then overshot to 2.5 V at fast_cold and the shunt's NMOS cascode took 1.65 V instead (-1 to -3) |
| A dip of the cascode gate driven from the enable edge put the top PMOS at 1.67 V | the dip came before the pull-up gate fell, so the cascode drained xup to 1.09 V | dip driven from the pull-up gate, and a MIM that holds xup until the top PMOS conducts (-4) |
| The top PMOS of each pull-up stack saw 1.49 to 1.53 V gate to drain in power-down at fast_hot | two oxides cannot split 2.75 V at 1.32 V each with the stack's bottom at ground, and a hold line of cas_bias's own stopped the power-down operating point | a middle PMOS in each stack (XMUM, XMPL2M) on a tap of bias_dac's hold line (vholdc), a port of both cells: 1.3318 V at fast_hot in the power bench, set by trim_cmp (doc/attempts/lv_gate_wakeup-3.md) |
| With bias_dac's base-current compensation in, the system bench stopped at fast_cold and the trim bench's fast_hot sample 7 as EN rose, with timestep too small in the reference switch XQSW (CI run on commit 4d69807) | a saturated npn: it fell 2.4 V in 0.5 ns as it turned on and then sat 13 mV from ground with a forced beta near 2. Without self-heating, or with a 200 kohm base feed, the stops moved to other times. With XQSW replaced, the system deck stopped in bias_dac's hold-line switch XQHS, the same kind of device | both switches are hv NMOS (3.3 V oxide), gate on the enable line through the same 20 kohm and shorted in power-down; every system corner ends |
| cas_bias's reference switch XQSW and bias_dac's hold-line sink XQHS were hv NMOS (3.3 V oxide), outside the specification's sg13_lv set (row lv_mos_only, scripts/devices.py: 2) | each stood VCC in power-down; the saturated npn switches they replaced stopped transients | the reference share and the hold line are each sunk by an IBIAS copy in bias_dac behind npn cascodes, which never saturate: 0 non-lv MOS, with the wake-up 7 ns slower (75.9 ns at slow_cold). An npn sink on the pre-driver's bias line took the wake-up to 93 ns, since that line comes up late. The old npn switches put back stopped the system bench at fast_cold (and with a 200 kohm base feed took the wake-up to 79.5 ns and sent held operating points to the transient fallback) |

## trim_cmp and controller

| Failure | Cause | Fix |
|---|---|---|
| About 10 mV of StrongARM hysteresis, so 8 uA steps were misread | the set-reset NANDs loaded the latch outputs with a state-dependent capacitance | equal inverter buffers ahead of the set-reset latch |
| Comparator input reached 1.67 V with IREF 0.6 mA above the replica | the clamped summing node through a 0.5 divider, plus strobe kickback | 0.42 divider and 294 fF MIM input filters |
| Inputs kicked to 1.40 V by strobes in power-down | the strobe ran while the inputs were held at VDD | strobe gated by EN |
| Interface supply switch too weak at W = 10 um (vsw 0.15 V above VCC), too leaky at 16 um (gate-drain 1.35 V at slow_cold) | sizing | W = 40 um |
| Timestep too small with IREF applied and EN low | the interface has no path for IREF while off | the production-test sequence keeps PA_ON high until IREF is removed; the cell itself does not accept IREF while EN is low |
| A plain common-base device holding IREF does not fit at VCC 2.25 V | the steering base must sit within about 50 mV of VCC to keep rep near 1.3 to 1.4 V | the IREF pin is the steering collector node, loaded by rppd and clamped by npn diodes |
| q and qb reached 1.437 V at fast_cold during the search | the edge of one latch NAND couples into the other's output through the gate-drain capacitance while that output's PMOS turn off | the latch runs from a 0.88 VDD divider (vdl) with a 2.4 pF MIM |
| The StrongARM outputs reached 1.384 V when the strobe rose | the reset PMOS turn off before the tail conducts, so nothing holds outa and outb against the strobe's coupling | the StrongARM PMOS run from vdl |
| The control gates kicked their outputs up to 80 mV past a rail | the 0.1 ns pin edges and minimum gates with almost no load | 10 kohm and 0.1 pF on TRIM and CMP_CLK, 0.2 to 0.6 pF on each control node, and every gate but the enp inverter on vdl. The strobe NAND has its own enable (enpl), and the base pull-down emitter resistors went from 3.3 to 1.6 kohm to keep their slow_cold current from the lower supply |
| In the CI run on commit e0dc4c8, fast_hot trim sample 7 ended on code 0 (16.65%) | with the replica unable to sink IREF the summing node is clamped, which leaves a kept bit only about 18 mV at the comparator at fast_hot, and that draw of the 1u/0.13u latch pairs put the StrongARM's offset above it: it read +18.5 mV as low at every bit | latch pairs at 2u/0.26u: the same draw ends on code 14, and all 65 trim runs end within 3.07% (trim bench, 12 samples at every corner) |

## Bias loops and start-up

The loops bench runs a copy of the macro that scripts/loops.py writes from cells/*.sp at `make build`, so the copy cannot drift from the cells. Each loop is broken at one device terminal, named by cell, instance and terminal, so the break follows the device wherever the cell moves its nodes. The terminal becomes the loop input, a zero-volt source joins it to its old node, and a zero-ampere source feeds it. An ac run with 1 V in the voltage source and another with 1 A in the current source give Middlebrook's two return ratios, and the script combines them into the loop gain. The loop stays closed at the operating point.

| Loop | Break | Least margin, codes 0 and 31, every corner | Where |
|---|---|---|---|
| cas_bias regulator | cas_bias.xrd1.1, top of the sense divider | 60.6 degrees at 12.6 MHz | slow_hot, code 31 |

The three beta-helper mirrors were broken the same way at the helper base (xhelp.b) while they existed, and read 67.4 degrees (pre-driver, with its 0.5 pF MIM), 49.1 degrees (driver) and 48.6 degrees (output stage, code 0), all at fast_hot. The diode-connected references of R11 removed the helpers, so the regulator is now the one bias loop.

The startup bench ramps VCC and VCCO from 0 V in 1 us with EN high and code 16, and compares the output-stage current and the three cascode biases with the operating point at full supply. At every corner all four were within 10% before the ramp ended (at tt the cas_bias reference starts near VCC 1.6 V), so the figure is 0 ns.

| Failure | Cause | Fix |
|---|---|---|
| The pre-driver's beta-helper loop had 45 degrees at tt and 34 degrees at fast_hot (loops bench) | the helper's emitter pole (0.6 pF of bus MIM at about 50 uA) sits near the 0.5 GHz crossover | 0.5 pF MIM on the reference node (iref), which took the crossover to 130 to 170 MHz and the margin to 67 degrees at fast_hot; the helper and its MIM then left with R11 |
| A break at the shunt base read a loop gain of -6e4 at DC, so the regulator looked like positive feedback | the bootstrap reference loop (gain about 40) lies outside that break, so the rest of the circuit is unstable on its own and the Nyquist count changes | the break moved to the top of the sense divider, which every regulator path passes through |
| The startup transient took over 5 CPU minutes and had not ended | at reltol 1e-4 the VCCO current chattered by 0.2 uA as the output CBs came out of saturation near VCC 1.6 V, and the step fell to about 13 fs | the startup transient runs at reltol 1e-3 (15 to 20 s a corner) |

## Drawn core

layout/pa_out_core.py has KLayout write each PCell variant once (layout/pcells.py) and places and wires them with gdstk. Every unit cell has the CE above its ballasts, the CB above the CE, and the rails across the top: the CB base line on Metal3, the iref line on Metal4, ground on Metal5 (which is also the bottom plate of every MIM), the input bar on TopMetal1 and the collector rail on TopMetal2. The rails stop 1.5 um short of the cell edge, so a row can be split between nets, and the array joins neighbours on the same net. Side spines join the three rows. The figures below come from `signoff run signoff/pa_out_core.toml` and from the kit's KLayout deck run on test arrays while the script was written.

| Failure | Cause | Fix |
|---|---|---|
| TM1.b on a two-unit test array | the input bar ran 1.57 um from the input MIM's top plate (1.64 um needed) | bar moved down 0.5 um |
| LVS: the rows did not reach the spines | the row-end joins ran outward from the cell edge, not from the rail end 1.5 um inside it | joins start at the rail end |
| The damping resistor of the output CB base could not be drawn | l=0.1u is below the kit's least rppd length of 0.5 um | eight 40 um by 0.5 um bars in parallel, 0.625 ohm against 0.6 ohm |
| LVS: "the port vcc has no label on a drawn shape" | with the beta helper gone, nothing in the core uses vcc | the port is dropped from pa_out_core and its instances |
| LVS refuses the core's estimated wire capacitors | ideal capacitors in a drawn cell's schematic | the estimates of the core's port nets move to cells/elmpa47.sp until the macro simulates the extracted core |
| TM1.a at the replica bypass capacitor | a narrow strap met the MIM top plate at its chamfered corner and left a notch | the strap overlaps the whole corner |
| The reference unit had no CB, unlike its neighbours | the diode-connected reference needs none | a CB with every terminal on ground keeps the surroundings alike, and LVS drops it as a shorted dummy |

## Drawn core feed

The extraction of pa_out_core gives its capacitance only, so the inductance of the RF feed inside the core is to be modelled in the top netlist by two coil_q15 lines, one between match_23 and the core input and one between the core output and match_out. At 46.8 GHz the core input is only a few ohms real, so every 10 pH of feed (2.9 ohm) matters.

We estimate the inductance per length as a microstrip over the substrate. Heights come from the kit's ITF stack: the bottom of TopMetal1 sits 8.8 um above the substrate (1.34 um above Metal5) and TopMetal2's bottom 15.6 um up. The array has no Metal5 plane, only a 0.6 um ground rail in each unit, so the return is taken at the substrate. For a narrow line (w/h below 1) Wheeler's form gives

    L' = (mu0 / 2 pi) ln(8 h / w_e + w_e / 4 h),   w_e = w + (t / pi)(1 + ln(2 h / t))

| Line | Layer | w (um) | t (um) | h (um) | w_e (um) | L' (pH/um) |
|---|---|---|---|---|---|---|
| in row rail | TopMetal1 | 2 | 2 | 8.8 | 4.0 | 0.57 |
| in spine | TopMetal1 | 4 | 2 | 8.8 | 6.0 | 0.49 |
| out rail and spine | TopMetal2 | 4 | 3 | 15.6 | 7.2 | 0.57 |

Over a solid Metal5 plane the TopMetal1 rail would be about 0.29 pH/um (wide-line form, w_e/h = 2.1), so 0.55 pH/um for both feeds is on the safe side of the two.

A feed that serves 16 taps is not a line of its mean path length. With equal currents at the taps, the lumped inductance that stores the same energy is L' times the sum of each segment's length weighted by the square of the fraction of the port current it carries. A line fed at one end and tapped uniformly along its length gives a third of its length this way. The drawn feed is a mesh rather than a tree: each net has a spine on both sides of the array, rows 0 and 2 run their rail from one spine to the other, and the middle row's two end units hang on the spines. The layout script builds that mesh from the geometry it draws and solves it as a resistor network, with length as resistance and 1/16 of the port current leaving at each output unit's tap. Its nodes sit on the rail and spine centre lines at the taps (the input capacitor's top plate for in, the CB collector for out), the row ends and the port, which is on the middle row's junction with its spine. It prints an effective length of 62.1 um at the input (feed_in_um) and 60.3 um at the output (feed_out_um), and the mean paths of 155.2 and 151.2 um for comparison. So the lines are 34 pH (in) and 33 pH (out), about 10 ohm at 46.8 GHz. This neglects the coupling between rails and assumes the taps draw equal currents in phase. A parameter feed_scale multiplying both lines, set with `--at`, gives the sensitivity.

### Matches for the extracted core

The extracted core does not behave like the schematic with its 20 fF port estimates. With the matches of the schematic design, S21 at tt was 11.2 dB on the extracted core without feed lines and 6.5 dB with them. A first retune of match_23 and match_out on the extracted core with the 34 and 33 pH lines in place brought tt back to 22 dB, but once the core's emitter ballast went from 100 to 200 ohm it left 14.6 dB at slow_hot and 12.6 dB at fast_hot. The present values raise the least S21 over the five corners to 17.4 dB, keep S11 below -10 dB at every corner and put a lighter load on the output collectors than before.

| Element | First retune | Now |
|---|---|---|
| match_23 xl1 (driver tank) | 48 pH | 176 pH |
| match_23 xc2 (DC block) | 10.70 um, 173 fF | 5.81 um, 52 fF |
| match_23 xl3 (core input shunt) | 970 pH | 970 pH |
| match_out xl1 (collector tank) | 37.8 pH | 82 pH |
| match_out xc2 (DC block) | 6.93 um, 73 fF | 22 um, 730 fF |
| match_out xl3 (pad shunt) | 247 pH | 247 pH |

The capacitances are at tt. cap_cmim gives 1.5 fF/um2 and 40 aF/um of edge, 10% more at the slow corners and 10% less at the fast ones.

We tuned on a composed model rather than on bench runs. ngspice gives the S-parameters of the trimmed macro at each corner with match_12, match_23 and match_out replaced by their DC feeds and with AC ports at c1, b2, c2, b3 and c3. The three networks are then put back in numpy as coil_q15 and cap_cmim elements, which takes well under a second a corner. Once the DC drop of the feed coils was included, the composed S21 came within 0.1 dB of the sparams bench.

Most of the new gain comes from the driver. The larger tank coil and the smaller DC block lift the core input, only a few ohms real, to about 400 ohm at the driver collector at slow_hot, against about 110 ohm with the first retune. The driver then gives more voltage gain for the same power into the core, and its swing stays small (about 0.2 V peak at the output P1dB at slow_hot). At match_out the DC block is now nearly a short, and xl1, xl3 and the feed line set the load. The core sees about 8 + j25 ohm at its output port, which is 85 ohm in parallel at the collectors against 98.5 ohm before, so P1dB at slow_hot rose from 5.65 to 6.63 dBm. S21 grows only slowly with the load. At slow_hot, copies of the compression deck with other match_out values read 6.50 dBm with a 30 um block (89 ohm, 0.07 dB more S21 in the model) and 6.97 dBm with a 15 um block (78 ohm, 0.15 dB less), and we kept the middle.

match_12 was left alone. Freed in the model, it reaches over 35 dB at slow_hot, but only by removing the coil loss that sets the pre-driver load line (see "RF chain"), which would bring back the low P1dB at tt.

All figures below are on the extracted core with the feed lines at their estimated values, from these commands:

| Figures | Command |
|---|---|
| S21 min, S11 max | `signoff sim signoff/elmpa47.toml sparams --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 2` |
| K min, abs(delta) max, interstage margin | `signoff sim signoff/elmpa47.toml stability --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 2` |
| P1dB, peak VCE | `signoff sim signoff/elmpa47.toml compression --corner tt,slow_hot -j 2` and `signoff sim signoff/elmpa47.toml compression --corner slow_cold,fast_cold,fast_hot -j 2` |
| Function gain | `signoff sim signoff/elmpa47.toml system --corner slow_hot,fast_hot -j 2` and `signoff sim signoff/elmpa47.toml system --corner tt,slow_cold,fast_cold -j 2` |
| S21 against feed_scale | `signoff sim signoff/elmpa47.toml sparams --corner tt,slow_hot --at feed_scale=0.5,1.5 -j 2` |

| Corner | S21 min (dB) | S11 max (dB) | K min | abs(delta) max | Interstage margin (ohm) | P1dB (dBm) | Function gain (dB) |
|---|---|---|---|---|---|---|---|
| tt | 25.74 | -16.24 | 3370 | 0.888 | 8.26 | 9.53 | 26.19 |
| slow_cold | 21.87 | -13.09 | 5830 | 0.897 | 6.96 | 7.99 | 21.99 |
| slow_hot | 17.38 | -11.81 | 9199 | 0.897 | 6.96 | 6.63 | 17.52 |
| fast_cold | 20.94 | -25.61 | 1671 | 0.868 | 9.56 | 11.32 | 21.71 |
| fast_hot | 17.39 | -19.89 | 2516 | 0.877 | 9.68 | 9.34 | 18.17 |

S21 is the least over 46.7 to 46.9 GHz, the stability figures are the worst of codes 0 and 31, and the function gain is the system bench's transient gain at 46.8 GHz after its own trim. The compression bench now also reads its peak-VCE rows with the extracted core. The highest CE is the pre-driver's at 1.05 V (slow_hot) and the highest CB is in the core at 3.54 V (fast_cold). S11 is set by match_in and the pre-driver and did not move.

The retune is also far less sensitive to the feed inductance than the first one. With both lines scaled by feed_scale, S21 min is:

| feed_scale | tt, first retune (dB) | tt, now (dB) | slow_hot, first retune (dB) | slow_hot, now (dB) |
|---|---|---|---|---|
| 0.5 | 8.40 | 22.08 | 7.33 | 19.71 |
| 1.5 | 14.09 | 23.32 | 7.17 | 13.92 |

The first-retune column was run with the 200 ohm ballast. S21 now stays above the 12 dB limit from half to one and a half times the estimated feed, so the microstrip estimate above is close enough. The weak end is a longer feed at slow_hot.

## Trim error under mismatch

The trim sets the replica, not the output stage, so whatever splits the output units from the replica units in a given draw goes straight into the trimmed current. Mismatch sample 8 of the trim bench is such a draw. Its four replica units run 3.4 to 9.8% below the mean of the 16 output units at tt (-3.6 to -10.5% at slow_hot), so the output stage sits 6.1% (tt) to 6.6% (slow_hot) above four times the replica. The search itself is sound. It leaves the replica within one code step of IREF, and the trimmed current is that ratio less half a percent of code step: 5.65% at tt (code 16) and 6.06% at slow_hot (code 27). The other samples we looked at have a ratio within 2.2% of nominal, with a per-unit current sigma of 2.1 to 3.6%. Expect about 1.7% sigma on the ratio with four replica units against sixteen, so sample 8 is a draw near four sigma.

The rest of the loop adds little, as measured on sample 8 against the nominal sample (doc/attempts/iq_trim_mismatch-1.md):

| Part | Error at the summing node | Share of IREF |
|---|---|---|
| Follower pair (xq_fsum, xq_fref) | -5 to -7 uA | 0.1% |
| Divider and switches to the StrongARM | about -6 uA | 0.1% |
| ihalf from bias_dac | +0.9 to +1.1 uA | 0.02% |
| Replica in trim mode against normal mode | below 0.001% | |

The StrongARM's own offset could not be read from an operating point. At slow_hot, code 28 left 0.58 mV at its inputs in the keep direction and the bit was dropped, so the chain as a whole ended the search one code low there. That code happens to be the better one for sample 8, because code 28 gives 7.08%. A lower-offset comparator would therefore not rescue this sample. Note also that the core_ratio bench's sample 8 is a different draw from the macro's sample 8. The kit draws mismatch instance by instance as the netlist is read, so the same seed gives other device values in the core-alone deck (+2.8% at tt there). The margin has to come from the replica-to-output match in pa_out_core, for example more replica units or more emitter degeneration per unit. We took the second. Every core unit now has 200 ohm of emitter ballast, which took sample 8 from 6.06 to 3.58% at slow_hot on the same draw (doc/attempts/iq_trim_mismatch-2.md), and the CI run on commit b0dbec9 ended all 60 runs within 2.91%.

### Runs that stopped at the operating point

Until the fix below, 7 of the 60 runs stopped before the transient began (tt samples 3, 5, 6, 10, 11 and 12, fast_hot sample 9). The circuit has an ordinary operating point in those draws, and a DC sweep of VCC from 0 to 2.5 V converges at every step for tt sample 5. What failed was ngspice's search for it. Direct Newton fails in every run of this deck, including the ones that end, and the search goes on with gmin stepping, whose first step puts 10 mS on every node. That pulls the emitters of bias_dac's XQHD (top of the hold line) and trim_cmp's xq_gclamp (gate clamp of the interface switch) to about 0.3 V. Both have base and collector on VCC, so each then sits at more than 2 V VBE with 11 kK/W of thermal resistance, and in some draws the step ran off to NaN. With 100 ohm on every node they are the two hottest HBTs in the macro (9.8 and 8.7 K, against 4.3 K for the pre-driver CB).

Both devices now run without self-heating (selft=0). In operation they dissipate about 30 and 10 uW and warm by 0.33 and 0.14 K at tt, so the thermal node only mattered to the search. With both changed, all six tt draws converge in an operating-point copy of the deck. In a copy that also reset the comparator latch (below), either device alone was enough for the five draws that still failed there, while removing self-heating from the saturated switches (cas_bias XQSW, bias_dac XQHS), from the ihalf cascode XQCH or from the reference-side clamps and follower of trim_cmp was not enough. No instance was added or removed, so every sample keeps its draw. Note that "the temperature limiting function received NaN" is printed by the runs that end as well, so it says nothing on its own.

Past the operating point, fast_hot sample 9 stopped again as TRIM fell at the end of the search, which the tester change in the Benches table mends. The comparator's set-reset latch also holds either state at this operating point, because CMP_CLK is low and neither set nor reset is active, so some draws start with CMP_OUT high and others low. The controller reads CMP_OUT only after a strobe, so we left it.

With the change, the system bench stopped at fast_cold in the middle of the search, always at the end of a clock edge, with timestep too small in cas_bias's saturated switch XQSW or a replica CB. A higher iteration limit (itl4 40 and 100), a step limit of 0.5 or 0.1 ns, damping of the trapezoidal rule (xmu 0.49 stopped, xmu 0.45 ended but read 2.7 dB low at tt) and a 0.2 pF MIM on XQSW's base did not mend it. The stop went with the bench's tester clamp, a diode with a 15 mV knee (n 0.02) on IREF. With a 0.15 V knee (n 0.2) the fast_cold run ended at 21.67 dB, but the nominal trim run at fast_hot then stopped in the pre-driver CE, and with n 0.1 the system run stopped at fast_cold again. The stops move with small changes, so we read them as a weakness of long XSPICE transients on this macro rather than of one device. With n 0.05 (a knee of about 40 mV) every system corner ends: `signoff sim signoff/elmpa47.toml system --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 3` gave 26.20, 22.00, 17.43, 21.67 and 18.18 dB. In the CI run on commit 13c9b1a, though, the same knee stopped the trim bench's gear steps in slow_hot sample 1, 39 ns into the run, as the tester current ramped in. The sharp knee ends all 60 trim runs (`signoff sim signoff/elmpa47.toml trim --corner slow_cold,slow_hot,fast_cold,fast_hot --samples 12 -j 7`, and tt with 12 samples), so each bench now sets its own knee: n 0.02 for the trim bench and n 0.05 for the system bench.

Trimmed error of each sample, `signoff sim signoff/elmpa47.toml trim --corner CORNER --samples 12 -j 2` on the schematic, with the 2 ns tester lag (the 0.5 ns lag gave the same figures):

| Sample | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 1 | 0.07 (11) | 1.40 (24) | 0.16 (21) | 0.37 (7) | 1.21 (7) |
| 2 | 2.78 (8) | 1.17 (20) | 2.49 (17) | 1.46 (6) | 1.78 (4) |
| 3 | 1.90 (8) | 1.69 (18) | 1.44 (17) | 0.83 (4) | 1.92 (3) |
| 4 | 0.54 (13) | 0.65 (28) | 0.18 (24) | 0.64 (9) | 0.79 (9) |
| 5 | 0.93 (11) | 1.74 (22) | 1.02 (21) | 1.85 (8) | 2.47 (7) |
| 6 | 2.46 (7) | 1.74 (16) | 1.81 (15) | 2.09 (4) | 1.46 (1) |
| 7 | 1.02 (11) | 2.33 (24) | 0.54 (20) | 0.59 (7) | 1.04 (6) |
| 8 | 5.65 (16) | 6.94 (31) | 6.06 (27) | 5.59 (12) | 5.60 (11) |
| 9 | 0.57 (7) | 1.16 (17) | 0.60 (16) | 0.62 (4) | 1.97 (3) |
| 10 | 0.61 (10) | 1.06 (20) | 1.15 (19) | 0.73 (6) | 0.36 (5) |
| 11 | 1.49 (11) | 1.35 (22) | 1.73 (20) | 1.57 (7) | 1.06 (6) |
| 12 | 1.61 (11) | 0.18 (24) | 1.66 (21) | 1.35 (7) | 0.36 (7) |

Each entry is iq_error_pct in percent with the final code in parentheses. All 60 runs now end. The six tt runs that ended before read the same to 0.001%, and the worst at slow_cold and slow_hot are the figures recorded before the change. Sample 8 is still the only draw above 2.8%, so the row is missed at 6.94% (slow_cold, code 31) for the replica reason above.

## Controller flow

The controller goes through the kit's OpenROAD-flow-scripts flow (flow/config.mk) and scripts/flow.py times the routed design again in openroad, once with the kit's slow and once with its fast Liberty, each with 5% early and late derates and the flow's extracted SPEF. `make flow` gave:

| Figure | Value | From |
|---|---|---|
| Worst setup slack | 13.38 ns (slow) | build/flow/timing_slow.log, report_worst_slack |
| Worst hold slack | 0.126 ns (fast) | build/flow/timing_fast.log, report_worst_slack |
| Detailed-route violations | 0 | 5_2_route.log (last DRT-0199 count), equal to 5_route_drc.rpt |
| Antenna violations | 0 | build/flow/antennas.log, check_antennas on 6_final.odb |
| Cells | 178 (22 flip-flops), 2,486 um2 | 6_report.log |
| Core and die | 7,185 um2, 121.8 x 121.8 um | 2_1_floorplan.log |
| CPU time of one run | 1.7 min | scripts/flow.py, every child process |

| Failure | Cause | Fix |
|---|---|---|
| Detailed routing took 19 iterations (4.5 minutes) to clear one Metal3 spacing error between the clk pin and VDD at the right edge | the Metal1 rails run out to the side rings through via stacks on every metal, and a side pin's Metal3 lands beside one | pins on the top and bottom edges only (PLACE_PINS_ARGS); routing is clean after 3 iterations |
| The flow's Liberty files are an older revision than the kit's (0.1.3 against 0.1.4, other pin capacitances and footprint names) | the platform carries its own copies | the flow repairs and the script times with the kit's files |
| Two drivers have no parasitics in the SPEF | the clock tree's dummy loads (clkload*) drive no net | the script accepts those two by name and fails on any other unannotated driver |

## Model

model/elmpa47.va is a two-port with supplies, code and mode pins. Its output-stage, VCC and replica currents and its S21 in dB are quadratics in the code through codes 0, 16 and 31; after an EN edge the bias bus charges with one time constant, the stages turn on as it passes half way, and the current then rises with a second; AM-AM is the Rapp law on the input's envelope (a mean square through two poles at 3.2 GHz); CMP_OUT is a tanh of IREF plus the half-LSB current less the replica. scripts/model.py takes every parameter from block runs of the same netlist at signoff's corner: ops and ac on the macro at codes 0, 16 and 31, the macro's own production-test search at DC, a trim-mode op for the comparator's pin voltages, an EN edge, three tone levels of 4 ns at 7, 10 and 13 dBm of linear output power, and the bias path with the core alone (bias_copy.sp, trim_cmp replaced by sources on rep and ihalf) for the replica and half-LSB currents. In a single tt run the output current from the quadratic was within 0.005 mA of the transistors at codes 8 and 24, and S21 within 0.005 dB at code 11.

| Failure | Cause | Fix |
|---|---|---|
| The model's sweep stopped at the EN edge ("timestep too small" on VCCO's branch) with fitted parameters, not with the defaults | pow(a, 2p) with a = 0 in power-down and a non-integer exponent has no finite derivative | the Rapp term takes (a/a_sat)^2 plus 1e-30 to the power p |
| The replica's pin voltage read 1.20 V from a trim-mode op at code 16 | code 16 is 1.5 mA of replica above IREF, so the summing node sat on its clamp | the trim-mode op runs at the code that the search found, where the comparator balances (at tt 2.51 V on IREF and 1.66 V on rep, VCC less 0.84 V) |

## Open work

A first cut of the repairs R16, R17 and R19 and of the AM-PM corrector (R22) was built and run, but not taken into these cells, because a whole CI run of it failed. That cut had the compression levels of R16 with 3.7% more cascode bias, bias_dac's bits switched at the foot of their degeneration (R17), a wakeup bench of 20 us and a trim bench from power-down, the Metal1 plane and EM figures of R19, a varactor corrector on the driver collector with a LIN input, and an AM-PM law in the model. Of these, only the foot switches are in the cells now, since the cascode pairs of the held-code repair needed them (see bias_dac). What its runs showed:

| Failure | Cause | Status |
|---|---|---|
| Three benches stopped with timestep too small in the whole CI run: system at fast_cold (280 ns, replica CB xcb_rep3), wakeup at slow_hot (13.5 ns after EN, replica CE xce_rep2) and 6 of the 60 trim mismatch runs (tt sample 3 at 50 ns, pre-driver CE, and five more) | not found. Each bench had passed one run a corner while designing, and the trim bench 2 samples at slow_cold and fast_cold | open |
| The cut was charged 506 CPU minutes for elmpa47, 290 of them in 65 trim runs of up to 9.7 minutes, against the 150 minute budget | started in power-down, the trim transient follows a ringing of about 1 mV at 40 to 65 GHz in the core bases and replica emitters while the cascode bias comes up, 20 to 32 ns after EN, in 1 ps steps at XSPICE's xtrtol of 7. At xtrtol 12, and with the trapezoidal rule, runs stopped at some corners or samples | the trim bench on main runs its wake-up at reltol 1e-3 (Benches). The same ring runs in power-down with the stages at zero current, so it is the integrator's |
| The corrector missed its 3 degree row at slow_cold (-6.95) and slow_hot (-7.49 degrees) and cost 2 dB of S21 at slow_hot and 3.5 dB at tt | taking capacitance off the driver collector also raises the driver's gain at slow_hot, so the output compresses at a higher drive with the same lag; the same capacitance moves the phase 2.7 times as much at tt as at slow_hot. Kit varicaps on the output collector gave no lead at P1dB and stop ngspice's transient at 60 C and above (the well-substrate diode's card) | open, three attempts recorded in that cut |
| P1dB at slow_hot fell from 6.60 to 5.96 dBm | the EM figure of the output feed (38.4 pH against 33 pH) moves the collectors' load, and match_out was not retuned | open |
