Design review
=============

The plan was reviewed before design work, by reading it against the specification and the kit's
model cards. Findings R1 to R8 came from that review, R9 and R10 from a second read of the plan,
R11 to R15 from a review of the first cut's netlists and CI figures, R16 to R21 from a review of the
built design (its netlists, the records of a CI run on commit cb72199, a 20 us wake-up run, an EM
solve and ``make`` in a fresh clone), R22 to R26 from a review of the plan's next parts, R27 from a run that held a trimmed code over the corners, R28 from its mismatch samples, R29 from held reads at every crossing of the ranges, and R30 from a count of the cells' MOS devices. Each row gives the failing
case, its severity, the fix and the run that covers it, with the result of that run on the
schematic unless it says otherwise. Runs named as ``signoff sim`` were single runs while designing;
a run named as a make target is too long for CI and its recorded result is given here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - One replica unit against 16 output units starts at 10.3% sigma, because the kit varies each
       HBT instance's area by 10% whatever its Nx, and base ballast alone divides this by only 2.1
       at fast_cold.
     - high
     - Separate replica units, each with its own CB (two in the first cut, four since R11); 200
       ohm rppd emitter ballast (100 ohm until the trim error under mismatch was found) on every
       output, replica and reference unit; 2 kohm base ballast.
     - Row ``replica_match`` of the core's own configuration (core_ratio bench, 12 samples at every corner). With two replica units the worst sample was 5.58% at slow_hot against the 4% row. With four replica instances (R11) and 100 ohm the worst was 3.54% on the extracted layout, but in the macro's trim bench one draw (sample 8) put the output stage 6.1 to 6.6% above four times its replica and trimmed 5.6 to 6.9% off (doc/attempts/iq_trim_mismatch-1.md). With 200 ohm of ballast, in the CI run on commit b0dbec9, the core's row reads 2.32% (slow_hot sample 6) on the extracted layout, and all 60 trim runs end with at most 2.91% (slow_cold sample 9). Met.
   * - R2
     - The replica's CB base sits near 1.9 V, above what an lv comparator may see, and a
       high-impedance summing node with 1 pF on IREF settles too slowly for a 160 ns bit slot.
     - high
     - The IREF interface is in the VCC domain: npn steering pair, rppd loads, clamps and emitter
       followers down to the StrongARM. The largest lv MOS gate and drain-source voltages are
       printed by the trim, power and wakeup benches.
     - Trim bench at tt with 1 pF on IREF; ``make review-r4`` steps IREF by 0.31%, finer than
       the 0.5% of the finding. The search ends on the expected code at every corner. The lv MOS rows of our 1.32 V rule are not met (pending). In the first cut gate to terminal reached 1.73 V and conducting drain-source 1.71 V on EN edges. In the CI run on commit b0dbec9 the worst are 1.54 V gate to terminal and 1.52 V conducting drain-source (slow_cold, trim_cmp's interface switch on the EN edge), all below the kit's 1.65 V rating. Three-device pull-up stacks in cas_bias took the power-down stress from 1.53 to 1.33 V, and the trim search's conducting drain-source row is met (1.29 V at slow_cold) since the comparator logic runs from a 0.88 VDD supply.
   * - R3
     - fT falls from about 390 GHz at tt to 295 GHz at slow_hot, costing 2.5 to 3.4 dB a stage, so
       an 18 dB tt target leaves slow_hot under 12 dB.
     - high
     - tt target raised to 22 dB; stages sized from the tables at tt and slow_hot.
     - Sparams bench at every corner, which prints the voltage gain a stage. S21 from 17.4 dB (slow_hot) to 25.7 dB (tt) with the extracted core, in the CI run on commit b0dbec9 (15.7 dB at slow_hot on the schematic core of commit 1af30f5, 16.0 dB in the first cut). First-cut voltage gain a stage at 46.8 GHz, pre-driver with match_12, driver with match_23, output with match_out: -6.2, 1.7 and 17.7 dB at slow_hot; -9.7, 12.7 and 23.6 dB at fast_cold. match_12 drops the pre-driver's surplus gain in coil loss, so the pre-driver reads negative.
   * - R4
     - A search that keeps a bit while the replica reads low ends 0 to 1 LSB below the target.
     - medium
     - Rounding by half an LSB of the right sign (see R9).
     - ``make review-r4``: IREF stepped across one LSB in quarter-LSB steps at tt. IREF at -0.625, -0.3125, 0, +0.3125 and +0.625% of 3.125 mA gave codes 16, 16, 16, 16 and 17. Code 16 gives 24.98 mA and code 17 25.29 mA, so the decision flips between +0.31 and +0.63%, around the midpoint of +0.53% as rounding requires (schematic, tt, no mismatch). Rerun on the trim bench that starts with the PA on, sources IREF only while TRIM is high and steps up to 2 ns: the same five codes.
   * - R5
     - At fast_hot avalanche reverses the CB base current; a weak cascode bias lets the CE collector
       rise towards the open-base BVCEO.
     - medium
     - cas_bias is a shunt regulator that sinks and sources with under 1 mV of shift in its block
       deck; the CE collectors sit near 0.9 V.
     - Compression bench at fast_hot prints the CB base drop, vcas shift and Iq drift against drive
       beside vce_ce_peak_v. At fast_hot the drop across the output CB base resistor (95 ohm) goes from -3.7 mV to -11.7 mV between the small-signal and the full-swing level, so the base current reverses and cas_bias sinks about 0.12 mA. vcas moves -4.6 mV, the output-stage current rises 8.0% under drive, and the CE peak VCE is 0.90 V.
   * - R6
     - The mirror references cannot run below Nx = 1 at their stage's density, so the VCC budget was
       low.
     - medium
     - Budget recounted at 43 mA from VCC; the pre-driver and driver references run at reduced
       density.
     - Power bench at tt prints VCC current a branch. At tt VCC carries 18.7 mA: pre-driver 4.09, driver 7.94, replica 3.12, and 3.54 mA of bias and control (mirrors, cas_bias, bias_dac, trim interface). VCCO carries 25.0 mA. DC power is 109.2 mW at tt, against the plan's 108 mW and the 120 mW limit.
   * - R7
     - Eight 50 ns compression levels at 30 points a period take 9 to 28 minutes a corner.
     - medium
     - Eight levels of 4 ns, each read after 1.33 ns, recorded by the trapezoidal rule at a fixed
       1.25 ps step with the source set where that rule maps it onto 46.8 GHz (about 25,600 time
       points, see the design notes). The first cut's 10 ns levels at a 0.5 ps gear step took 20
       CPU minutes at tt.
     - ``make review-r7`` runs the compression bench with 4 ns and 8 ns levels (the runs here were
       its ``signoff sim`` commands, started one by one). P1dB at tt:
       9.536 and 9.538 dBm (+0.002 dB); at slow_hot: 6.433 and 6.518 dBm (+0.085 dB). Met. With 3 ns
       levels slow_hot moved by 0.105 dB (6.388 and 6.493 dBm), because the bias drifts slowly
       under drive. One run took 5.9 CPU minutes at tt and 6.1 at slow_hot on one thread, on a
       machine that other runs shared, against the plan's 5 minutes. The lowest level reads within
       0.02 dB of the bench's own ac gain at both corners (row ``tone_gain``).
   * - R8
     - Verilog-A compiled by OpenVAF does not run in Icarus, so the controller bench cannot run
       around the model.
     - medium
     - The model carries the replica current against code and the comparator decision, and a
       real-valued SystemVerilog copy of that part runs in the controller bench.
     - The logic bench (benches/ctrl_tb.sv, row ``logic_bench``) runs the controller around
       model/elmpa47_replica.sv and sweeps IREF over exact codes 0 to 31 in 0.1 LSB steps, codes
       near 3, 16 and 28 among them: 311 searches ended on the nearest code and every sequencing
       check held, 0 failures in the CI run on faa8add. The same run compared the copy with the
       Verilog-A model at all 32 codes (the IREF at which CMP_OUT flips, ngspice against
       Icarus): they agree to the printed digits. The planted fault that swaps CMP_OUT's sense
       (tests/faults/cmp_polarity.patch) gave 311 failures and was caught.
   * - R9
     - The plan adds the half-LSB current on the replica side. The search keeps a bit while the
       replica reads low, so this makes it stop lower still, at -0.5 to -1.5 LSB, and doubles the
       quantisation error instead of rounding it.
     - high
     - trim_cmp takes the 40 uA ihalf sink from the reference load while TRIM is high, so the
       comparison is made against the replica less half an LSB and the search rounds to the
       nearest code.
     - The logic bench (row ``logic_bench``, see R8) runs IREF at exact codes 0 to 31 in 0.1 LSB
       steps and requires the nearest code in all 311 searches; ``make review-r4`` on the
       transistors. Met: see R4, where the flip sits at the midpoint between codes 16 and 17.
   * - R10
     - Rollett K of the whole chain cannot show an oscillation between stages, because three
       cascodes make S12 tiny; a MIM-bypassed emitter gives a negative input resistance below the
       band.
     - high
     - The stability bench drives a 1 A probe into every interstage node (bases and collectors of
       the three stages) and reports the least real part of the impedance at each parallel
       resonance; row ``interstage_resonance`` requires it above zero at codes 0 and 31 at every
       corner.
     - Stability bench, every corner, codes 0 and 31. Least real part at an interstage parallel resonance: 6.9 ohm (slow_cold and slow_hot) to 9.6 ohm (fast_hot), both codes; K at least 860 and abs(delta) at most 0.735. Met. Those figures came from a probe copy of the top netlist. The probes now drive the macro's own nodes (xdut.b1 to xdut.c3), so there is no copy to drift; at tt the least real part is 8.20 ohm (code 0) and 8.20 ohm (code 31), K at least 2386. The other corners were not rerun with the new probes.
   * - R11
     - At slow_cold the output reference pin sits at 1.96 to 2.07 V (helper VBE, unit VBE and
       ballast in series), so bias_dac's turn-around runs out of range at code 31; two replica
       units reach about 4.7% at the worst of 12 samples.
     - high
     - The three mirror references are diode-connected units, without beta helper or reference
       CB, so each pin sits one VBE and the ballast above ground. The base currents of the other
       units now come out of the reference current (1 to 10% over the corners, trimmed out in the
       output stage, and added back by bias_dac since R28).
       Four replica instances, each with its own CB, at 6.25 mA, with IREF and ihalf (40 uA)
       doubled.
     - Row ``ref_pin_headroom`` (refpins bench, codes 0, 16 and 31): VCC less the lowest pin is
       1.07 V at slow_cold, 1.17 V at slow_hot and 1.37 V at tt. Trim bench with IREF at 6.25 mA: code 26 and
       1.06% at slow_cold, code 11 and 0.24% at tt, code 6 and 0.16% at fast_hot (samples 2 and
       3 ended on codes 5 and 9, sample 1 stopped at the power-down operating point). Op-based search over 12 samples ends on
       codes 21 to 25 at slow_cold, 18 to 27 at slow_hot, 5 to 11 at fast_cold and 5 to 10 at
       fast_hot, all with a 1:21.7 output turn-around (1:20 since R28).
   * - R12
     - The core input is about 4.3 - j17 ohm at 46.8 GHz. A 16-way feed of 50 to 100 um carries 25
       to 50 pH, which capacitance-only extraction does not see: 50 pH takes S21 from 25.8 to 16.9
       dB at tt.
     - high
     - The drawn feed is 0.55 pH/um over an effective 62.1 um (in) and 60.3 um (out), so 34 and
       33 pH (design notes, "Drawn core feed"). match_23 and match_out were retuned on the
       extracted core with coil_q15 lines of those values at its ports.
     - The core's layout key is set in signoff/elmpa47.toml, so every macro bench simulates the
       extracted core, with coil_q15 feed lines of 34 and 33 pH in cells/elmpa47.sp and inner
       nets labelled in the layout so that the benches' probes keep their names. match_23 and
       match_out were retuned over the five corners (design notes, "Matches for the extracted
       core"). ``make review-r12`` on commit b0dbec9 (sparams with both lines at 0.5, 1 and 1.5 times
       their value) gave S21 of 22.1, 25.7 and 23.3 dB at tt and 19.7, 17.4 and 13.9 dB at
       slow_hot, all above the 12 dB row. The inductance is an estimate from a microstrip formula, and no EM solver
       was run. The CI run's figures are in the README.
   * - R13
     - The locked trim rows need 65 transients of 2.8 to 4.5 CPU minutes, and the new benches, the
       faults and the drawn core add more: 300 to 400 CPU minutes against 180.
     - high
     - The trim transient starts with the PA on at code 10000 (no power-down operating point) and
       searches from the second clock; compression levels of 4 ns on a fixed trapezoidal step;
       the system tone read over 1.5 ns; every deck saves only what it reads and prints its run
       time, and ``make cputime`` sums it a bench after ``make test``.
     - CI run on a clean clone of commit faa8add, with the model, logic and flow benches and
       four faults: 102.1 CPU minutes for both configurations (user and system time of every
       child of each ``signoff run``), against 180; 892 s on 8 cores with nothing else running.
       A run: trim up to 0.6, compression up to 3.8, system up to 2.9, wakeup up to 1.8 and the
       model bench up to 2.6 minutes of run time. The compression bench is inside its 5-minute
       target.
   * - R14
     - The pre-driver's beta-helper mirror has 41.7 degrees of phase margin at tt and 31.7 at
       fast_hot, because the helper's emitter pole (about 0.6 pF at 50 uA) sits near the 0.5 GHz
       crossover.
     - medium
     - The beta helpers left every mirror with the fix of R11, so the three helper loops are gone
       and the cas_bias regulator is the one bias feedback loop left. Before that, a 0.5 pF MIM on
       the pre-driver reference node was tried and kept every helper loop above 45 degrees.
     - Loops bench (row ``bias_loops``), every corner at codes 0 and 31, the loop broken at one
       node in a generated copy of the cells and measured by double injection. With the helpers
       and the MIM the pre-driver loop read 67.4 to 98.3 degrees and the least of the four loops
       48.6 degrees (output-stage mirror, fast_hot, code 0); without the MIM the pre-driver loop
       read 45.1 degrees at tt and 34.4 at fast_hot. The cas_bias regulator read 61.8 to 71.2
       degrees at 13 to 19 MHz in those runs.
   * - R15
     - The EN-edge kicks lift the bias bus to 1.67 V against 1.09 V settled at fast_cold, and the
       output stage peaks at 3.3 to 3.5 mA per emitter on every chirp.
     - medium
     - With the diode-connected reference the bus is loaded by the reference unit itself, so the
       turn-around kick can no longer carry it past its settled value; the output kick was left
       as it was.
     - Row ``wakeup_peak`` (wakeup bench, codes 0 and 31). The peak is 1.19 and 1.61 mA per
       emitter at slow_cold, 1.21 and 1.73 mA at slow_hot, 1.41 and 2.05 mA at fast_cold and
       1.47 and 2.08 mA at fast_hot (codes 0 and 31), within 2.7% of the settled current; tt was
       not run at these codes. The locked wakeup row reads 53 ns at slow_cold and 12.4 ns at
       fast_hot with the final cells, and 41 ns at slow_hot before the stage kicks were halved.
       At slow_cold and code 31 the output current creeps up for microseconds after EN rises and
       reaches the 10% band only at 94 ns.
   * - R16
     - The compression bench steps 5 to 10 dBm and then jumps to 13 dBm of output, so at tt,
       fast_cold and fast_hot P1dB is read across a 3 dB step.
     - medium
     - Levels of -10 dBm, 6 to 14 dBm in 1 dB steps and 16 dBm for full swing. Not on main yet: at a
       true full swing (3.4 dB past P1dB) the output CB reaches 3.811 V at fast_cold, so the cascode
       bias must rise with it (design notes, "Open work").
     - Open. Compression runs with those levels on the cells of main (commit c1c3828): P1dB 9.67,
       7.99, 6.59, 11.58 and 9.51 dBm and AM-PM -6.45, -7.76, -7.92, -9.46 and -6.30 degrees at
       tt, slow_cold, slow_hot, fast_cold and fast_hot; 3.784 V on the CB at fast_cold with 3.7%
       more cascode bias.
   * - R17
     - At slow_cold the output current creeps up for microseconds after EN, and a search from
       power-down decides its upper bits while the current is low.
     - high
     - The cause is bias_dac's bit switches, pass NMOS with 0.41 V of gate drive at slow_cold that
       charge the bit gates through tens of megohms; a bit switch at the foot of each bit's
       degeneration removes it. On main with R27, with the trim bench from power-down; the 20 us
       wake-up bench is not.
     - Open for the 20 us bench. CI on 3452e5b: every trim run from power-down ends within 2.54% on
       its operating point, code steps settle within 0.12% by the strobe, codes 0 and 31 wake
       within 55.7 ns.
   * - R18
     - ``make`` in a fresh clone failed (no module gdstk).
     - medium
     - ``make`` and ``make test`` first create build/venv from requirements.txt with pinned
       versions and run with it first on PATH; .ci/run installs the Debian packages and calls
       ``make test``.
     - ``make`` in a fresh clone of commit 4a60132 with an empty HOME: exit 0, the venv built and
       the four headline benches run at tt (S21 25.74 dB, DC power 117.65 mW, wake-up 29.2 ns,
       system gain 26.20 dB, identical to the CI figures in the README). ``make test`` is what the
       README's CI run called, on a clean clone with an empty HOME. Met.
   * - R19
     - The feed estimate counts the metal thicknesses twice, and the drawn feed has no return of its
       own.
     - medium
     - A Metal1 plane under the feed and an EM solve of each feed section (``make review-r19``). Not
       on main yet.
     - Open. The solve over a drawn plane gave 0.480 and 0.636 pH/um (29.8 and 38.4 pH) against
       the 0.55 pH/um that main uses, and P1dB at slow_hot fell from 6.60 to 5.97 dBm with them.
   * - R20
     - CI is charged 102 to 181 CPU minutes depending on the machine and its load.
     - medium
     - A budget of 150 CPU minutes on an idle machine.
     - Open. Main's benches were charged 102 to 128 CPU minutes in the earlier runs of the README's
       table and 248.3 in the run on commit 4a60132 on this machine, with another ``make`` running
       for its first 12 minutes. The first cut of R16, R17 and R22 was charged 506 CPU minutes for
       elmpa47 in one run, 290 of them in the trim bench from power-down (design notes, "Open work").
       Main on 3452e5b, idle: 264.0, with 103.2 in the trim bench from power-down. Main on
       2ac356d, idle: 146.2 on a machine about twice as fast (README, CPU time).
   * - R21
     - Our 1.32 V lv rows miss by a few mV at the fast corners, where VDD is 1.32 V, and by 0.22 V on
       trim_cmp's supply switch at slow_cold.
     - low
     - The rows with three records carry out_of_reach. The switch's 1.54 V comes from power-down,
       not the EN edge: vsw floats at 0.735 V at slow_cold, a level that the configuration's
       1 pA/V rshunt sets there (doc/attempts/lv_gate_wakeup-4.md).
     - lv rows, every corner, in the CI run in the README. Not mended.
   * - R22
     - A shunt diode linearizer cannot give the lead that AM-PM correction needs.
     - high
     - Block runs put the lag in the output cascode, not in match_23's tank. A varactor on the
       driver collector whose reverse bias an envelope detector raises was tried, and kit varicaps
       on the output collector. Not on main yet.
     - Open. With the driver-collector varactor AM-PM read -2.22, -6.95, -7.49, -2.67 and -1.90
       degrees (tt, slow_cold, slow_hot, fast_cold, fast_hot) against the 3 degree row, at a cost of
       about 2 dB of S21 at slow_hot and 3.5 dB at tt.
   * - R23
     - LIN high must cost at most 2 mW at tt, and EN low with LIN high is power-down.
     - medium
     - The detector's emitter switches need both LIN and EN high.
     - Open. In the first cut LIN high cost 0.08 mW at tt (115.80 against 115.72 mW), and the
       power-down current with LIN high was 1.43 uA at fast_cold and 125 C.
   * - R24
     - The plan's additions cannot fit in 150 CPU minutes at today's costs.
     - medium
     - LIN low in CI only for stability and power; the 20 us wake-up replaces the 400 ns runs.
     - Open, see R20.
   * - R25
     - elmpa77 was to drop the pre-driver's base feed and skip power-down, loops and start-up.
     - medium
     - The plan keeps the feed and runs those benches again.
     - Not built yet.
   * - R26
     - A drawn stage's current against its designed multiple of the reference moves 1 to 10% with
       beta on the schematic.
     - medium
     - Each drawn block's row compares its extracted netlist with its own schematic.
     - Not built yet.
   * - R27
     - A code trimmed at 27 C read 7.1% low at -40 C and VDD 1.08 V, because bias_dac's
       enable-line cascodes starved its units.
     - high
     - Cascode pairs, one on cas_bias's 0.7 tap.
     - Held bench: nominal met; samples met since R28.
   * - R28
     - Held code: slow_hot loses 4.2% to 125 C as beta falls.
     - high
     - Base-current compensation of the output line.
     - CI on 2ac356d: slow_hot within 3.53%; fast_hot sample 10 6.34%; met since R29.
   * - R29
     - Held code 6.26% high at 125 C, 2.75 V, 1.32 V: turn-around followed VCC; XQCOE followed VDD.
     - medium
     - Hold follower on the output bleed's tap; XQCOE on 0.85 VDD.
     - CI on 67b3deb: 4.94% at worst, every crossing.
   * - R30
     - Two enable switches were sg13_hv_nmos, outside the specification's sg13_lv set.
     - low
     - IBIAS copies behind npn cascodes sink both lines; row lv_mos_only.
     - CI on b468e48: no MOS outside sg13_lv; wake-up 75.9 ns.

Crossed corners
---------------

Each short bench of the macro was run once, outside CI, at four crossings that the specification's
ranges allow (``make review-crossed``, configuration review/crossed.toml, no mismatch). The runs
below are on commit 441fbd1, with the extracted core, the retuned matches and the lv MOS work, and
before the trim operating-point fix, which only turns off self-heating in two diodes. The first
pass, on the schematic core of commit 1af30f5, found the same kinds of misses. The locked corners
stay as they are.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Crossing
     - Process, passives, supplies, temperature
     - Result
   * - slow_cold_high
     - ss MOS, wcs hbt, res and cap; VDD 1.32 V, VCC 2.75 V; -40 C
     - S21 22.2 dB, S11 -12.9 dB, wake-up 32.6 ns, peak 1.56 mA an emitter, pin headroom 1.31 V,
       loop margin 69.1 degrees, start-up 0 ns. DC power 129.8 mW (the 120 mW limit is set at
       typical only). The lv MOS come closest to the kit's 1.65 V rating here. In the wake-up
       bench trim_cmp's interface supply switch xp_sw conducts with 1.59 V and sees 1.61 V gate to
       terminal on the EN edge, because its sizing assumed VCC 2.25 V at the cold end. In the power
       bench bias_dac's output cascode xmco conducts with 1.61 V. Listed, not mended.
   * - fast_hot_low
     - ff MOS, bcs hbt, res and cap; VDD 1.08 V, VCC 2.25 V; 125 C
     - S21 18.0 dB, S11 -20.8 dB, wake-up 25.8 ns, power-down current 1.39 uA, pin headroom 1.05
       V, loop margin 66.7 degrees, start-up 0 ns; every lv MOS at or below 1.32 V. Met.
   * - passives_slow
     - ff MOS, bcs hbt, wcs res and cap; typical supplies; 27 C
     - S21 28.4 dB, S11 -13.8 dB, wake-up 30.0 ns, pin headroom 1.14 V, loop margin 68.9 degrees,
       start-up 0 ns. DC power 122.9 mW, above the 120 mW that the specification sets at typical,
       because the wcs resistors and the fast MOS together raise the bias currents outside the
       trimmed output stage. cas_bias's shunt cascode xmk conducts with 1.33 V on the EN edge.
       Listed.
   * - passives_fast
     - ss MOS, wcs hbt, bcs res and cap; typical supplies; 27 C
     - S21 15.1 dB, S11 -19.6 dB, wake-up 28.9 ns, DC power 113.6 mW, pin headroom 1.20 V, loop
       margin 66.9 degrees, start-up 0 ns. xmk conducts with 1.49 V on the EN edge, and bias_dac's
       output cascode xmcp with 1.43 V in the power bench. Listed.

No block stopped working at a crossing, and no lv MOS passed the kit's 1.65 V rating. What failed
is listed above: the lv MOS figures against our 1.32 V rule, with 1.61 V at slow_cold_high as the
closest to the rating, and the DC power above 120 mW at two crossings, where the specification sets
no limit.
