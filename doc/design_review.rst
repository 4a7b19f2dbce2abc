==================================
Design review of the risprim plan
==================================

The architecture plan for the risprim primitives and the 8-bit IDAC was examined
against the requirements by reviewers who had no part in writing it. Each took one
class of failure through the whole design (normal operation, limits and mode changes,
budgets) and worked concrete cases by hand calculation, using single-device ngspice
runs where a number decided whether a fault was real. Nothing at block level was
simulated, and the figures below are estimates that the test or run named beside
them must confirm. The plan was corrected for each finding before design work
started. Findings R11 to R13 were reported after the first corrections and were
worked into the same plan. After the primitives and the array were built, the
changed parts of the plan were read once more with the requirements alone, which
gave R14 to R16. R14 is the same case as the first case of a second review of the
plan.


1 Findings
==========

The primitives, the unit array with its checks and faults, the gm/ID tables and
the budget measurements are built. The IDAC's benches are built and its figures
measured on the schematic (README, section 9), each starting its operating points
from stored solutions (README, section 9.7). Its bias, amplifier, cascode and
replica are drawn as cells and measured after extraction (README, section 9.6); its
decoder is a netlist, and its top cell has no layout. A test or run that does not exist yet is marked not built yet, together
with the key of the pending row that tracks it. The findings are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix in the plan, or reason for none
     - test or run that covers it
   * - R1
     - On the step from code 0 to 255 at ss_hot_low, all 255 MS leave triode at once
       and push about 0.6 pC of gate charge onto VBN (about 9 pF), lifting it by
       40 to 120 mV. The 2 uA diode (gm of 14 to 19 uS) recovers with a 0.4 to 0.5 us
       time constant, and IOUT needs 2.2 to 3.3 us to settle within 1 LSB against 2 us.
     - high
     - IREF is mirrored up by four to 8 uA into a reference of 16 unit sources
       (1:16 per unit), which brings the time constant near 0.15 us. No capacitor is
       placed on VBN because it slows the recovery as much as it lowers the jump.
       The other bias lines shared by the array gates are treated the same way.
     - Step bench from code 0 on the schematic at the three corners (``.ci/run`` on
       commit 2e4ff70): settle_us 1.31 to 1.77 us on sky130 and 1.27 to 1.58 us on
       SG13G2, worst at ss_hot_low, with VBN lifted by about 140 mV; with the follower
       that R20 chose, 0.91 to 1.29 us and 0.92 to 1.14 us (``signoff run`` on a build
       of commit a345dcb). Settling row on the extracted IDAC, not built yet (``idac_sky130:spec:settling``,
       ``idac_sg13g2:spec:settling``).
       Crossings run, not built yet (``risprim:study:crossings``).
   * - R2
     - With the amplifier output tied to a fixed bias at code 255 and 1.65 V, a
       cascode in every unit still leaves Rout at 260 MOhm or more, which passes the
       50 MOhm row and leaves the planted fault uncaught. Without the unit cascode
       the tied Rout is 2 to 80 MOhm by hand, close to the limit.
     - high
     - No design change, because a design is not made weaker to catch a fault. The
       rout fault entry stays and is listed as a miss with its figure if the tied Rout
       measures above 50 MOhm. A second fault entry against the binding row loop_gain
       (loop.dc_gain_db of 40 dB or more, R16) catches the tie.
     - Fault entries amp_output_tied (rout row) and amp_output_tied_loop (loop_gain
       row), with the hand figure of the tied Rout printed beside the simulated one,
       not built yet (``risprim:fault:amp_output_tied``).
   * - R3
     - At ss_hot_low and code 255 with X = VREF = 0.40 V, a unit stack of MS, MK and
       the switch needs 0.47 to 0.55 V (MS 0.25 to 0.40 V near its knee, MK 0.14 to
       0.21 V). MK drops out of saturation and the array stops tracking its reference.
     - medium
     - The array unit is MS with its switches only, and MC is the single regulated
       cascode. VREF is raised to 0.45 V. The reference branch uses the cascoded unit
       current source in wide-swing form, which holds its MS drains at VREF so that
       array and reference see the same VDS.
     - ``python -m risprim.sizing.matching``, which finds MS's VDS under MWC and MWA
       at X = 0.45 V and ss_hot_low 158 mV above its VDSAT on sky130 and 162 mV on
       SG13G2. The project's own headroom row (supply.headroom_mv, at least 50 mV
       at every corner) on the schematic: at least 169 mV on both kits. Compliance
       row on the schematic: 0.49 % on sky130 and 0.088 % on SG13G2 at worst. The
       full_scale row's bench (codes) is not run (``idac_sky130:spec:inl``).
   * - R4
     - At code 0 with VG parked, X floats up and the amplifier saturates, sinking its
       whole current against a park replica of equal strength. VG ends up to 1 V below
       its final value and must slew for about 0.5 us after release.
     - medium
     - While the code is 0, the zero-code signal moves the amplifier's inverting input
       from X to the source of a replica (a scaled MC over a scaled unit stack), so the
       amplifier holds VG at its full-scale value. No replica current reaches IOUT.
     - The project's own vg_jump row (step.vg_jump_mv, at most 100 mV at every
       corner) on the schematic: 30 to 67 mV on sky130 and 52 to 77 mV on SG13G2.
       The step bench in Monte Carlo is not run. The zero_code row's bench (codes)
       is not run; ``tests/test_idac_hand.py`` measures 7.3 nA at code 0 on sky130
       at ss_hot_low.
   * - R5
     - Under the stated gradient of 0.05 mV/um, the centre-out row and column order
       gives 0.34 LSB at 30 deg, 0.48 LSB at 45 deg, 0.60 LSB at 60 deg and 0.71 LSB
       at 90 deg, because it cancels a gradient along one axis only.
     - medium
     - The placer pairs consecutive units point-symmetrically about the array centre,
       for example as half-rows at physical rows a and 15 - a with mirrored columns,
       which gives 0.03 to 0.09 LSB at any angle in the same model. The check sweeps
       the gradient from 0 to 165 deg in 15 deg steps.
     - ``risprim.checks.gradient_inl`` at every angle on the drawn array, run by
       ``tests/test_gradient_inl.py`` (0.047 LSB on sky130, 0.048 LSB on SG13G2), and
       the fault ``sequential_placement`` of the primitives configurations, which that
       check catches.
   * - R6
     - In DRC of the array on either kit, the guard ring outside the dummy edge is the
       only p-tap, about 100 um from a centre unit. Magic's sky130 rules allow 15 um
       (LU.2, and LU.3 for the decoder n-wells) and the SG13G2 deck 20 um (LU.b, LU.a).
     - high
     - Each unit cell carries a substrate tap, and each decoder n-well has a tap of
       its own. The ring-closure check requires a closed ring outside the dummy edge
       around the whole array, which the inner taps cannot replace.
     - drc of ``idac_array`` in the primitives and idac configurations, where every
       array tile carries its own tap. The fault ``guard_ring_deleted``, which leaves
       the inner taps in place and which ``risprim.checks.ring_closure`` catches. The
       decoder n-wells are not built yet (``risprim:block:decoder``).
   * - R7
     - A CI landing on 2 cores runs about 150 ngspice jobs per kit that each load the
       models (6 to 10 s on sky130), a codes bench of 256 operating points on a
       2,500-transistor RC netlist at 3 corners and 40 samples, and a re-extraction of
       the IDAC for every planted fault. The estimate is 90 to 150 min against 60 min.
     - high
     - Model loading and a 256-point sweep of a stand-in netlist are measured on both
       kits, with and without KLU, and the budget table of the architecture plan
       (section 9) counts each run. The Monte Carlo row reads a units bench of one
       operating point per sample, the comparator offset uses 20 samples and the
       primitives have no Monte Carlo row. The kits run side by side, and a measured
       shortfall is raised before design work goes on.
     - Measured time table and projection in the README (section 7, from
       ``benches/budget/``). The projection with extracted RC netlists exceeds 60 min
       on 2 cores, which stays open until the IDAC benches exist
       (``idac_sky130:spec:inl`` and the other bench rows).
   * - R8
     - At a 12 um pitch with a ring of full dummy cells, the array is 18 x 18 cells and
       with its guard ring covers about 48,000 um2 against the 40,000 um2 array_area
       row.
     - medium
     - The dummy edge is a strip of dummy source gates about 4 um wide. The unit cell
       is drawn first and the placer takes its pitch from it, with a target of 11.8 um
       or less.
     - array_area stretch row of the idac configurations. With MS at its matched
       size, ``signoff run`` of the primitives configurations reported 34,044 um2 on
       sky130 and 30,358 um2 on SG13G2, with tile pitches of 13.98 x 7.135 um and
       11.99 x 7.575 um.
   * - R9
     - Unit matching sized at exactly 1.4 % passes a 40-sample statistic only by
       chance, and the Pelgrom coefficients differ between the kits (about 8.2 mV um
       on sky130 and 7 mV um on SG13G2).
     - medium
     - MS is sized from each kit's own coefficient for a unit mismatch of 1.5 % (one
       sigma) or better. The gm/ID tables moved it to a lower gm/ID (about 7.2 /V)
       at 2/12 um on sky130 and 2/10 um on SG13G2, and a mismatch run of MS set the
       size. The inl_monte_carlo row then holds with high probability.
     - ``python -m risprim.sizing.matching --kit KIT --samples 200 --seed 1`` on MS
       alone: 1.24 % on sky130 (2/12 um) and 1.22 % on SG13G2 (2/10 um), against
       Pelgrom figures of 1.20 % and 1.17 % (``tests/test_matching.py``).
       inl_monte_carlo row on the schematic, 40 samples: at most 0.294 LSB on sky130
       and 0.249 LSB on SG13G2. One sample against all 256 codes of the same
       sample (``benches/idac/units_codes.py``, sky130 sample 1 at tt): 0.1375 LSB
       from the unit currents and 0.1442 LSB from the codes, 0.0067 LSB apart
       (README, section 9.3). The same run on SG13G2 did not end within ngspice's
       900 s, so R9 is covered on sky130 alone.
       ``make mc`` with more runs, not built yet
       (``risprim:bench:monte_carlo_target``).
   * - R10
     - At code 0 and ss_hot_low on sky130, 255 off switches of 0.42 x 0.5 um leak
       8.7 nA in total, and switches of 1 x 0.5 um leak 17 nA, against the 5 nA
       zero_code row.
     - medium
     - The switches are drawn at 0.42 x 1 um (about 10 pA each, on-drop near 11 mV).
       At the ff hot crossing, where leakage is about five times higher, a zero-code
       miss is listed if it occurs.
     - ``tests/test_idac_hand.py``: 255 off switches of 0.42 x 1 um leak 2.8 nA
       (11 pA each) on sky130 at ss_hot_low, but the whole output carries 7.3 nA at
       code 0, above the 5 nA of the zero_code stretch row. The zero_code row's bench
       (codes) is not run.
       Crossings run, not built yet (``risprim:study:crossings``).
   * - R11
     - The hand cross-check of the gradient INL check compared magnitudes with
       N E / 4 and left E undefined, so a flipped sign of the threshold-to-current
       conversion still passed (1.661 against 1.662 LSB) and a factor of 2.3 stayed
       unexplained.
     - medium
     - The check is compared with a gradient along y alone, units in row-major order,
       and the signed INL at code 128 against +N E / 4, where E is the signed relative
       current error of the first row against the array mean (3.05 against 2.87 LSB in
       the planning model). A flipped sign, a factor of 2 or swapped x and y then fail.
     - ``tests/test_gradient_inl.py``, which holds the signed INL at code 128 within
       10 % of +N E / 4 (2.88 LSB).
   * - R12
     - In Monte Carlo of a multiplied sky130 device, the instance parameter mult only
       divides the threshold spread and does not multiply the device. A netlist with
       mult alone simulates one tenth of a tenfold device, and one with m alone gets
       the spread of a single device.
     - medium
     - A multiplied device carries m and mult with the same value, and the
       device-match test holds W, L and multiplicity between netlist and layout.
     - ``tests/test_netlist.py`` (m and mult written equal, one finger's width per
       device line) and ``tests/test_device_match.py`` (count, W and L of every
       extracted device of every test cell).
   * - R13
     - The requirements ask for LVS on SG13G2 with the kit's KLayout deck, but the plan
       ran it from a make target outside ``make test``, where CI would not reach it.
     - medium
     - The SG13G2 KLayout LVS deck, run on the IDAC and the comparator, is part of
       ``make test``.
     - LVS step of ``make test`` in CI, not built yet
       (``risprim:lvs:sg13g2_klayout``).

   * - R14
     - The gradient check read the placer's list of sites, not the drawn wiring. A
       router that joins decoded row i to physical row i keeps every F, A and C
       combination once, so LVS is clean and the check passes while the drawn array
       switches row by row (second review, case 1).
     - high
     - The router takes the row and column lines from the placer's sites, and the
       gradient check takes each unit's thermometer index from the F, A and C lines
       that reach its switch gates in a connectivity extraction of the drawn array
       (``risprim.checks.wiring_order``).
     - Fault ``misrouted_rows`` of the primitives configurations, whose patch keeps
       LVS clean (``signoff extract`` of the patched array matched on both kits) and
       which the check catches at 1.3 to 1.4 LSB. ``tests/test_wiring_order.py``.
   * - R15
     - The CI budget on two cores. The step bench on the RC netlist of the IDAC can
       cost about 8 min per corner, the supply row needs runs of its own, the SG13G2
       KLayout LVS runs were not counted, and faults run last on one core each, which
       gives 110 to 130 CPU minutes against 90. On sky130 the routed array alone
       extracted to 120,141 resistors, 115,751 of them on VSS.
     - high
     - No row or corner is dropped. The array's VSS is drawn as a tree of taps,
       columns and one wide bar, so that it extracts to a small network, and each
       bench is timed on the extracted array as soon as it exists.
     - ``benches/budget/array_op.py``: 8,502 resistors and a 6.5 s operating point on
       sky130, 6,460 resistors and 12.6 s on SG13G2 (README, section 7). The IDAC's
       benches on the schematic, the codes bench included, bring ``.ci/run`` to 111.8
       and 140.9 CPU minutes on commits 06c43ad and 70b4464 (README, section 6;
       ``risprim:budget:ci_time``).
   * - R16
     - The locked goal on loop.dc_gain_db could never be measured, because the goals
       check of sign-off reads only the run's own figures, so neither IDAC
       configuration could reach PASS and a fault aimed at goals was refused.
     - high
     - The goal became the binding row loop_gain (loop.dc_gain_db at least 40 dB at
       every corner), and the second amp_output_tied entry is aimed at that row.
     - loop_gain row of the locked IDAC limits on the schematic: 69.4 dB on sky130
       and 78.0 dB on SG13G2 at worst. On the extracted IDAC, not built yet
       (``idac_sky130:spec:loop_gain``, ``idac_sg13g2:spec:loop_gain``).
   * - R17
     - Every sky130 run of the IDAC spent about 46 s setting up, because the netlist
       wrote each instance parameter as a quoted expression, which ngspice evaluates
       one instance at a time.
     - high
     - Every netlist of the build carries bare numbers, the sky130 diffusion
       parameters worked out from the kit's formulas, and the flattener of the benches
       refuses a quoted parameter.
     - ``tests/test_netlist.py`` and ``tests/test_idac_netlist_reader.py``;
       ``make setup-budget`` (README, section 7); the loop at code 1 in both forms,
       81.88758 against 81.88757 deg. The figures that moved with the bare form are
       explained in README, section 9.4.
   * - R18
     - No DC point of the sky130 IDAC converged from its neighbour, so every point
       fell back to gmin stepping.
     - high
     - Two causes in the simulator, found by bisection. The sign-off start-up file's
       HSPICE compatibility makes ngspice solve every sweep point from scratch, so the
       sky130 configuration selects Spectre compatibility through ``[spice] init``.
       The first points of a sweep start from unwritten state history, so every
       trusted sweep has three lead-in points.
     - ``tests/test_trust.py`` (code 4 on both kits) and ``make trust``: sweeps of
       IOUT at codes 0, 4, 135 and 255 without a fallback at about 2 Newton iterations
       a point on both kits, on the schematic and with the RC-extracted array (README,
       section 9.4). The step from code 239 to 240 of the codes bench's own sweep
       (the lines at the decoder's levels) took 8.7 and 14.3 iterations a point on
       average on sky130 and SG13G2 without a fallback, but one point can have taken
       up to 22 and 39, against 20, so it stays open (noted on the inl and dnl rows
       of ``signoff/pending``).
   * - R19
     - The M nodes of off units sat at different voltages under gmin stepping and
       under a transient operating point, and the output current with them.
     - high
     - ``risprim.measure.floating`` finds the floating nodes of every decoder state,
       which get a 0 V nodeset and no conductance. The transient operating point runs
       for 50 ms, since these nodes settle with time constants of up to 1 ms.
     - ``tests/test_floating.py``; ``tests/test_trust.py`` at codes 0 and 4: within
       2.2 uV and 7.7e-6 LSB on sky130. On SG13G2 the transient operating point leaves
       the M nodes above the supply, a listed miss of ``tests/test_trust.py``.
   * - R20
     - The step settled in 1.77 us at ss_hot_low on the sky130 schematic against 2 us,
       and the RC array added 0.17 us at tt, so the extracted IDAC was likely to miss
       the settling row. VBN recovers through the reference of 16 units with a time
       constant near 0.27 us.
     - medium
     - The bias was chosen from a measured table of settling and overhead at the three
       corners on both kits with the RC array: references of 16, 24 and 32 units and
       source followers of 4 and 8 uA that copy the reference's gate onto VBN. The
       follower of 4 uA over a reference of 8 units leaves the larger of the two smaller
       margins and is built.
     - ``make bias-study`` (README, section 9.5), run once outside CI: with the RC
       array, follower4 settled in 1.09 to 1.53 us at 22.1 to 22.4 uA over both kits
       and three corners, a smaller margin of 23.5 % against 11.5 % for the 24-unit
       reference and 1.0 % for the 16-unit one (1.98 us on sky130 at ss_hot_low).
       ``tests/test_bias.py``; ``signoff run`` of both IDAC configurations on the
       schematic with the chosen bias (build of commit a345dcb).
   * - R21
     - A point that converges from its neighbour may still carry a wrong state from
       the first solution.
     - high
     - Every node of a trusted sweep point must lie within 0.1 V of the supplies, and
       codes 0 and 255 and the first code of each row are solved from scratch and
       compared with the codes bench.
     - rail check of ``risprim.measure.trust`` and of the SG13G2 codes bench, which
       fails above 0.1 V (3.1 uV at worst on the schematic); ``make trust`` with
       ``--cold``: 2.6e-7 LSB on SG13G2 and 0.0017 LSB on sky130 at worst, against
       0.01 LSB (README, section 9.4). sky130's staircase does not check the rails.
   * - R22
     - Floating nodes are not only those of units with every switch off: the M nodes
       of full rows' units, X at code 0, and the inner nodes of the decoder's series
       stacks float too.
     - high
     - The floating nodes come from a connectivity pass over the netlist at each code,
       and the trust sweeps run at codes 0, 4, 135 and 255 and across 239 to 240.
     - ``tests/test_floating.py`` (288, 211, 160 and 35 floating nodes at codes 0, 4,
       135 and 255 on both kits).
   * - R23
     - A conductance that a bench adds to a floating node moves DNL and zero_code.
     - high
     - No bench adds one, and gmin stays at its default.
     - the codes bench with gmin divided by ten at ss_hot_low (README, section 9.4):
       unchanged on SG13G2; on sky130 inl and dnl moved by 0.0004 LSB and zero_na fell
       by 0.56 nA, the gmin of the junctions on X at code 0, which stays open.
   * - R24
     - The codes bench did not end on the IDAC with its array RC-extracted, and CI was
       over its budget.
     - high
     - The codes bench drops the capacitors and the resistors that carry no DC
       current. On SG13G2 it solves the decoder alone and then the IDAC without it,
       one DC point a code from its neighbour; sky130 keeps its staircase, since its
       BSIM4 devices extrapolate each DC point from the last two.
     - ``tests/test_parted.py``; ``tests/test_idac_hand.py`` (codes 14 to 17 against
       operating points from scratch); ``tests/test_trust.py`` (the full codes against
       their 0.001 LSB); the runs of README, sections 6 and 9.1: the SG13G2 schematic
       in 113 to 136 CPU s a corner, the same currents as the nested sweep within
       5.3e-8 LSB; the SG13G2 RC array in 148 CPU s at tt; the sky130 RC array in 534
       to 572 CPU s a corner against the goal of 180. Both kits now solve the codes
       in runs from stored nodesets (R27), which ended on both RC arrays at every
       corner in 89 to 128 CPU s. The comparisons with the whole RC netlist from
       scratch at codes 0, 1, 15, 16, 128 and 255 and with the schematic at every code
       were not run for the runs.
   * - R25
     - The step bench read settling against the end of its record, so a record cut short
       reads a slow tail of VBN as settled and bias designs with different time
       constants are compared on figures off by different amounts.
     - medium
     - Settling is read against the operating point at code 255 solved in the same run,
       and the bench fails when the record's last sample lies more than 0.1 LSB from it.
     - ``tests/test_measure.py`` (a last sample 0.09 LSB from the final value passes,
       0.11 LSB either side fails; a record cut short with a slow tail fails) and
       ``tests/test_bias.py`` (final point missing, garbled or doubled). On the sky130
       RC array at ss_hot_low with the 16-unit reference, settling read 1.981 us
       against the operating point and 1.955 us against the last sample of the 3 us
       record, which lay 0.075 LSB from it; cut at 2.3 us it read 1.826 us with a last
       sample 0.55 LSB away (README, section 9.5).

   * - R26
     - An operating point from scratch costs 920 to 1,000 Newton iterations on SG13G2
       and 340 to 380 on sky130, so the 40 units samples on the RC-extracted array
       would cost 70 to 90 CPU minutes a kit.
     - high
     - Every bench that solves a point from scratch starts from a stored solution at
       its own code and output voltage, held fresh by a pytest.
     - ``tests/test_solutions.py`` (every stored point solved again within 10 mV at
       every kit and corner; a node 11 mV off, a stored file of another kit, a value
       that is no number and a node that the netlist lacks fail; a bench started from
       far-off nodesets gives the same current); the runs of ``make nodesets`` in
       README, section 9.7: each bench at tt on both kits' schematics with the same
       figures from nodesets and from scratch, 21 to 34 Newton iterations at the first
       point against 420 to 1,160; one units sample on the RC-extracted array in 10.5
       CPU s on sky130 and 10.6 on SG13G2 without a fallback (README, section 6).
   * - R27
     - The codes bench on the SG13G2 RC-extracted array did not end at tt, and one long
       chain of points from their neighbours lets one bad code cost a whole corner.
     - high
     - Each code, or short run of codes, starts from nodesets at its own code; the
       tie switch is decided by measurement before the decoder and the array are drawn
       in their final form.
     - The codes bench in runs, each from the nodesets of a stored solution at its
       first code, ended on both kits' RC-extracted arrays at every corner without a
       fallback in 89 to 128 CPU s (README, section 9.1); ``tests/test_solutions.py``
       (the runs and their counts). The mean of the worst run stayed above 50 Newton
       iterations a point on sky130 and at SG13G2's ss_hot_low, and the tie switch is
       not decided yet (idac_sg13g2:spec:inl, idac_sg13g2:spec:dnl). The 50-iteration
       goal cannot be shown through ngspice 45's itl1 and itl2, which left a diode sweep
       at the same iterations down to a limit of 1. Run with noopiter, the second and
       third point of every sky130 run failed their Newton run, also on the schematic
       at a step of 1e-9 of a code and without nodesets, while SG13G2 had 0, 1 and 0
       such points at tt, ss_hot_low and ff_cold_high (README, section 9.1).
   * - R28
     - M1 of the follower was sized at VDS = 1.65 V while it sits at VDD - VBN, so the
       SG13G2 full scale at ff_cold_high was 133.39 uA, 0.49 uA inside the full_scale
       stretch row.
     - medium
     - M1 is sized at its own VDS at tt (2.25 V on sky130, 2.49 V on SG13G2) from a
       2.5 V column of the gm/ID tables.
     - ``tests/test_bias.py`` (VDD - VBN of the bias at tt within 10 mV of the sizing
       VDS); ``tests/test_sizing.py`` (the lower columns unchanged); the codes bench of
       ``signoff run`` on the schematic: SG13G2 full scale at ff_cold_high 132.47 uA on
       commit 2a9214a and 132.67 uA with the drawn blocks on commit 4e9c761 (README,
       section 9.5); the bias cell after extraction moved VBN by at most 0.53 mV at tt
       (README, section 9.6).
   * - R29
     - The order of work put the decoder before the decision on the tie switch.
     - medium
     - The analog blocks are drawn first, then the tie switch is decided on the
       RC-extracted array, and only then are the decoder and the array drawn in their
       final form.
     - The order of the issues; the bias, amplifier, cascode and replica are drawn
       (README, section 9.6) and the decoder is not. The tie switch is still not
       decided, so the decoder issue still waits for it.
   * - R30
     - A stored solution at code 255 and 1.65 V seeds the compliance bench poorly,
       whose first point lies at another output voltage.
     - low
     - A bench's stored solution is taken at its own first point.
     - The compliance bench now sweeps down from 1.65 V, so its first point, its AC
       analysis and its stored point are all at code 255 and 1.65 V; every bench prints
       the Newton iterations and fallbacks of each solve, and the compliance bench those
       of its sweep, none of which fell back on either kit at any corner (README,
       section 9.7).

2 Notes
=======

The review also kept the notes below, which are not findings.

- Two independent hand estimates put the phase margin at code 1 and ss_hot_low near
  70 deg (CX of 0.55 to 0.8 pF, full source conductance of MC), but an input pair in
  weak inversion at 1 uA (gm1 near 28 uS) would lower it to about 53 deg, so the pair
  is kept near a gm/ID of 10 /V.
- Overhead stays within its budget at all three corners, since each branch is a
  mirror of IREF and the tail current comes back through the folding sinks.
- The planted comparator pair fault has to alter the drawn W or L of one input device
  by over 1 % in the layout code only, because both views come from one parameter
  record and a pair that is merely moved shows no property difference in LVS.
- Without IREF, or before it arrives, all unit sources are off and IOUT sinks no
  current.
