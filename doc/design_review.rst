Design review
=============

The plan was reviewed before design work, by reading it against the specification and the kit's
model cards. Findings R1 to R8 came from that review and R9 and R10 from a second read of the plan.
Each row gives the failing case, its severity, the fix and the run that covers it, with the result
of that run on the schematic. Runs named as ``signoff sim`` were run on this first cut; a run named
as a make target is too long for CI and its recorded result is given here.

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
     - Two separate replica units, each with its own CB; 100 ohm rppd emitter ballast (MIM-bypassed)
       on every output, replica and reference unit; 2 kohm base ballast.
     - Row ``replica_ratio`` (ratio bench, 12 samples at fast_cold and slow_hot). R1_RESULT
   * - R2
     - The replica's CB base sits near 1.9 V, above what an lv comparator may see, and a
       high-impedance summing node with 1 pF on IREF settles too slowly for a 160 ns bit slot.
     - high
     - The IREF interface is in the VCC domain: npn steering pair, rppd loads, clamps and emitter
       followers down to the StrongARM. The largest lv MOS gate and drain-source voltages are
       printed by the trim, power and wakeup benches.
     - Trim bench at tt with 1 pF on IREF; ``make review-r4`` steps IREF by 0.31%, finer than
       the 0.5% of the finding. R2_RESULT
   * - R3
     - fT falls from about 390 GHz at tt to 295 GHz at slow_hot, costing 2.5 to 3.4 dB a stage, so
       an 18 dB tt target leaves slow_hot under 12 dB.
     - high
     - tt target raised to 22 dB; stages sized from the tables at tt and slow_hot.
     - Sparams bench at every corner, which prints the voltage gain a stage. R3_RESULT
   * - R4
     - A search that keeps a bit while the replica reads low ends 0 to 1 LSB below the target.
     - medium
     - Rounding by half an LSB of the right sign (see R9).
     - ``make review-r4``: IREF stepped across one LSB in quarter-LSB steps at tt. R4_RESULT
   * - R5
     - At fast_hot avalanche reverses the CB base current; a weak cascode bias lets the CE collector
       rise towards the open-base BVCEO.
     - medium
     - cas_bias is a shunt regulator that sinks and sources with under 1 mV of shift in its block
       deck; the CE collectors sit near 0.9 V.
     - Compression bench at fast_hot prints the CB base drop, vcas shift and Iq drift against drive
       beside vce_ce_peak_v. R5_RESULT
   * - R6
     - The mirror references cannot run below Nx = 1 at their stage's density, so the VCC budget was
       low.
     - medium
     - Budget recounted at 43 mA from VCC; the pre-driver and driver references run at reduced
       density.
     - Power bench at tt prints VCC current a branch. R6_RESULT
   * - R7
     - Eight 50 ns compression levels at 30 points a period take 9 to 28 minutes a corner.
     - medium
     - 20 ns levels, eight of them, with the bias settling within 4 ns of a level change.
     - CPU time of the tt compression run; ``make review-r7`` for 50 ns levels. R7_RESULT
   * - R8
     - Verilog-A compiled by OpenVAF does not run in Icarus, so the controller bench cannot run
       around the model.
     - medium
     - The model will carry the replica current against code and the comparator decision, with a
       real-valued SystemVerilog copy for the controller bench.
     - Not built yet: the model and the controller bench come later and stand on the pending list.
   * - R9
     - The plan adds the half-LSB current on the replica side. The search keeps a bit while the
       replica reads low, so this makes it stop lower still, at -0.5 to -1.5 LSB, and doubles the
       quantisation error instead of rounding it.
     - high
     - trim_cmp takes the 20 uA ihalf sink from the reference load while TRIM is high, so the
       comparison is made against the replica less half an LSB and the search rounds to the
       nearest code.
     - The controller's own Icarus run over exact codes 0 to 31 in 0.1 LSB steps ended on the
       nearest code in all 280 searches (a block run, not in CI); ``make review-r4`` on the
       transistors. R9_RESULT
   * - R10
     - Rollett K of the whole chain cannot show an oscillation between stages, because three
       cascodes make S12 tiny; a MIM-bypassed emitter gives a negative input resistance below the
       band.
     - high
     - The stability bench drives a 1 A probe into every interstage node (bases and collectors of
       the three stages) and reports the least real part of the impedance at each parallel
       resonance; row ``interstage_resonance`` requires it above zero at codes 0 and 31 at every
       corner.
     - Stability bench, every corner, codes 0 and 31. R10_RESULT
