Design review findings
======================

The table lists the findings DR-1 to DR-17 of the design review of the threshold detector plan, with the test or run that covers each one in this project. The figures in the failing cases are those of the design review, taken from trial sizings simulated on the schematic and from its cost estimates, not from runs of this project. A row is closed when its covering test or run exists and passes. The specification loader, the characterisation tables, the netlist and layout writers, the load ladder, the edge attribution, the schematic study and the sign-off's detector and offset testbenches with their post script are built. Of the equations the V-I converter's, the current comparator's and the whole detector's delay and offset model are built (README, V-I converter equations, Current comparator equations and Delay equations), and so is the optimiser (README, Sizing, and doc/optimiser.md).

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 27 24 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR-1
     - high
     - At ss_n40c with 20 mV of overdrive at 1 GHz the output never rises, but a missing edge was printed as one period (1.0 ns) and passed the 1.5 ns bound. Windowing each measure to its own cycle also hid any real delay above 0.92 ns.
     - Each delay is searched in a 3 ns window that opens at its own input crossing, and edges are attributed only when the output rises and falls once per cycle. A missing or misattributed edge, or an output that is not low at rest, prints 3 ns with a flag and is left out of every fit.
     - tests/test_edges.py holds both cases for the edge attribution in neetrip/edges.py, and tests/test_post.py holds them again for the detector bench's post script that the sign-off runs after every detector deck: an output that never rises in the 1 GHz 20 mV case prints 3 ns for both judged crossings with the flag count at 1, so delay_20mv_ns fails its 1.5 ns bound, and a 1.2 ns edge at 100 MHz reads 1.2 ns within 1 ps. An output high at rest and an edge before the input crossing are flagged the same way, and a missing or garbled waveform or log prints no figure and fails the run.
     - closed
   * - DR-2
     - high
     - A wildcard pending row for the whole specification kept the verdict OPEN while the delay failed at ss_n40c. A later change that pushed the static current over 2 mA at ff_85c would then have passed CI although supply_current had been met.
     - signoff/pending names every binding row and every fault of the block, with no wildcard under the block's name, and a row is removed in the change that meets it.
     - The sign-off's lock check, and its rule that a pending row under which nothing fails is an error, on every CI run. signoff/pending names each binding row that still fails, and the area row was removed when the first whole sign-off run passed it.
     - closed
   * - DR-3
     - high
     - The long_feedback_inverter patch edits sizes.yaml. Writers that refused a sizes file whose recorded netlist hash no longer matched would fail the fault's build, which is no catch, and any edit to the netlist writer would have invalidated every committed sizes file.
     - The record hashes the size values alone, the writers read any sizes file, and a project test refuses a committed sizes file whose record does not match. Each fault's build reruns ``make views`` with relative paths.
     - The sign-off's faults check, whose long_feedback_inverter and half_input_pair entries build from patched copies of sizes.yaml with ``make views``, and tests/test_record.py, which fails when the committed sizes file has no record written by ``neetrip size`` or its hash does not match the size values. tests/test_size.py holds the record check's failures: no record, a record missing a part, a record by another writer and a value edited after the record was written.
     - closed
   * - DR-4
     - high
     - At tt_27c the starting design trips 8.6 mV below vth, so a 20 mV overdrive at 100 MHz crosses 373 ps early. The delay model had no offset term and missed by more than its 1.5x tolerance.
     - The equations predict the systematic offset and add its crossing shift to the delay. The optimiser carries the offset in its objective, the systematic_offset stretch row prints it at every corner, and the datasheet gives the delay against vth and against the trip point.
     - tests/test_threshold_detector_benches.py, test_equations_lie_within_their_tolerance_of_the_benches[offset], compares the predicted systematic offset with the trip search of the detector deck on the schematic at all 15 corners, and [delay] compares the delays, whose shift term carries the offset, at tt_27c, ss_n40c, sf_n40c and fs_85c. In the run of doc/delay.md every offset lies within 1.5 mV of the trip search (-14.23 against -14.48 mV at sf_n40c, +2.95 against +1.87 mV at fs_85c). The optimiser's objective term is not built yet, and the systematic_offset stretch row fails at 14 of 15 corners in the whole sign-off of commit c5660ef.
     - open
   * - DR-5
     - high
     - At half width the starting design's offset sigma rose from 2.76 mV to 4.03 mV, still under the 5 mV bound, so the half_input_pair fault would not be caught. A catch needs the sized design at 3.4 mV or more at a sampled corner.
     - The fault is kept as written and the design is never shrunk to catch it. The catch is predicted from the equations at the sampled corners, and an uncaught fault stays in signoff/pending with its predicted and measured sigma.
     - The sign-off's faults check with the half_input_pair entry, and the offset testbench. In the CI run recorded in the README the trial sizes gave an offset sigma of 2.93, 3.12, 3.47 and 2.79 mV at tt_27c, ss_n40c, sf_n40c and ff_85c, and the fault 4.04, 3.97, 4.38 and 3.82 mV, all under the 5 mV bound, so the fault is not caught and stands in signoff/pending with both sets of figures. The equations now predict the fault's sigma, 3.55 to 3.94 mV over the 15 corners, and tests/test_threshold_detector_benches.py, test_equations_lie_within_their_tolerance_of_the_benches[sigma], compares it with 40 fixed-seed schematic samples of the half-width pair at tt_27c and sf_n40c (3.79 against 3.86 mV and 3.88 against 3.96 mV in the run of doc/delay.md). doc/delay.md puts a catch at a design sigma of 3.1 to 3.6 mV, which needs smaller inputs than ss_n40c's delay allows.
     - open
   * - DR-6
     - high
     - The optimiser confirmed candidates at tt and at the ss and ff extremes only, while the starting design fails at sf_n40c (0.73 ns at 100 MHz and no output at 1 GHz).
     - Every candidate is simulated on the schematic at all 15 corners, with a 20 % margin held for extraction.
     - ``neetrip size`` confirms every candidate with the detector testbench on the schematic at all 15 corners and with the delay transients on its own extraction at ss_n40c, sf_n40c and fs_85c, and build/size/candidates.csv lists every corner of every candidate (doc/optimiser.md names the run). tests/test_size.py holds the search on a stand-in problem with a constraint just met and just missed, and a confirmation whose transient finds no edge, which must not pass. The 20 % margin does not cover extraction on the present layout: the extracted delay at 20 mV and 100 MHz is 1.81, 1.50 and 2.21 times the schematic's at tt_27c, ss_n40c and sf_n40c, and the 1 GHz case gives no edge at ss_n40c (doc/layout_parasitics.md), so the confirmation judges the extracted cell at the cold corners beside the schematic.
     - closed
   * - DR-7
     - high
     - About 460 ngspice runs of about 10 s each on an extracted netlist of 200 to 400 devices, plus five rebuilds, came to about 117 CPU minutes, which is more than 60 minutes of wall time on two cores.
     - One detector deck per corner instead of three benches, offset samples at four corners, wide fingers to cut the device count, and a budget measured from the first landing. No row, corner or fault is dropped to fit.
     - The per-check wall seconds and the whole sign-off's CPU seconds that CI prints, entered in the CI budget table of the README. The first complete whole run with the testbenches (a PWL staircase, on the working tree of commit fd665de) took 68 minutes on 8 cores (352 CPU minutes), because each fault's sign-off runs with two ngspice jobs. After the trip search moved from a DC sweep to a smooth staircase transient and the delay transients to a 15 ps internal step, the CI run of commit b40b210 took 31 minutes on 8 cores, of which the sign-off took 1,788 s and 155 CPU minutes. Two cores would then have needed about 78 minutes. On the present machine the CI run of commit 922275f took 870 s on 8 cores (797 s and 4,361 CPU seconds of sign-off), and a CI run of commit 8e4a317 held to two cores with `taskset -c 0,1` took 1,897 s, 31.6 minutes, with 1,820 s and 3,584 CPU seconds of sign-off, inside the 55 minutes. The sign-off saw eight cores there and started as many ngspice jobs on the two. One detector deck had taken 170 to 381 s in the run of b40b210 with other runs beside it, while today the first-cut deck run alone on one core takes 55.6 s at tt_27c and the reworked one 58.2 s, so the machine rather than the layout made the difference. With the cheaper decks of commit 43ff81e and the cheaper tests, the CI run of commit c32e48f on a clean clone took 778 s on 8 cores (4,322 busy CPU seconds) and that of commit 4790ab9 held to two cores took 2,454 s, 40.9 minutes (README, CI budget).
     - closed
   * - DR-8
     - medium
     - With the input 20 mV below vth at rest, the ``ddt()`` term of the Verilog-A integrator is zero and its node equation is singular. A gmin shunt lets the node run off, so the model has no first crossing from rest.
     - The node leaks towards a fitted rest level with a fitted time constant.
     - A test of the model's operating point at rest and of its first-crossing delay against the extracted netlist. The Verilog-A writer is not built yet.
     - open
   * - DR-9
     - medium
     - 200 mismatch samples at 15 corners and the full delay grid at 15 corners on the extracted netlist came to about 5.5 CPU hours for the datasheet run.
     - 40 samples at 15 corners, the V-I converter alone at tt_27c only, and the full delay grid at tt_27c and the two worst corners. The datasheet is a target of its own and carries the hash of its sizes.
     - The recorded time of the datasheet run. The datasheet writer is not built yet.
     - open
   * - DR-10
     - medium
     - The characterisation tables stopped at 0.6 V of source-to-bulk voltage, while the PMOS follower works near 0.85 V. The missing body effect is about 57 mV of threshold, or 23 % of the 250 mV parking distance.
     - Source-to-bulk points at 0, 0.25, 0.5, 0.75 and 1.0 V.
     - tests/test_characterise.py characterises tt_27c on a reduced grid that keeps the 0.75 and 1.0 V points and reads the drain current, gm and threshold of a 4/0.15 um nfet and pfet at 0.85 V of body bias (vgs and vds 0.9 V) against an operating-point simulation of the same device, within 3 % for current and gm and 1 % for the threshold, and requires the nfet's threshold there to lie more than 50 mV above its zero-bias value.
     - closed
   * - DR-11
     - medium
     - The flat netlist can neither separate the V-I output impedance from the comparator input nor break the loop for Tian's method. In a parked state the feedback inverter is saturated and the loop gain is below one, so a phase margin taken there finds no crossing.
     - The tool's own benches use a netlist with each stage as a subcircuit and split nets. The probe point and the impedance states are set by DR-14 and DR-15.
     - The V-I bench of ``neetrip equations vi`` holds the converter alone as a subcircuit with its output held by a source. The comparator's benches (``neetrip equations comparator`` and ``neetrip check comparator``) use the split-net netlist of ``circuit.split_netlist``, with the converter, the comparator and the driver as subcircuits and the feedback inverter's gates on a net of their own. The input impedance bench splits the admittance at the input node into the converter's and the comparator's through a zero-volt source, and the stability bench places Tian's probe at the inverter's gates. A state whose loop gain stays below 1 reads no margin. tests/test_current_comparator.py compares Tian's formula with the return ratio of a loaded loop worked by hand, the bench's margin at tt_27c at the trip point with a two-pole hand calculation within 5 degrees (119.2 degrees at commit 63bfb8b, 103.2 degrees with the comparator resized at commit c5660ef), and the bench's input resistance at tt_27c at rest with the feedback-limited value worked from the model within 10 %, which held at commit 63bfb8b and is a listed miss since commit c5660ef (0.800 against 0.675 kohm).
     - closed
   * - DR-12
     - medium
     - The 4 mm trace adds about 1.25 pF and 0.5 nH, so the driver sees 3.75 pF behind 1.5 nH instead of 2.5 pF. A lossless 1 nH into 2.5 pF also stopped a transient with "timestep too small".
     - The trace is a lumped RLC ladder of at least four sections with the skin-depth resistance at 1 GHz (about 1.3 ohm over 4 mm).
     - tests/test_load.py compares the four-section ladder with the microstrip worked out on paper (0.311 pF/mm, 0.127 nH/mm and 1.33 ohm over 4 mm, so 3.75 pF behind 1.5 nH in all). The detector testbench of the sign-off drives this ladder from out at every corner, and tests/test_benches.py checks that the committed deck holds it.
     - closed
   * - DR-13
     - high
     - The first offset remedy (a comparator switching point that tracks vbias) gave -17.1 to -7.7 mV over the corners, or +2.3 to +25.3 mV and no trip at sf_n40c once re-ratioed at tt_27c, and the offset moved from +21.7 mV at 0.6 V to -15.1 mV at 1.0 V of common mode. A hard 3 mV limit was therefore infeasible, and the equation left out the first driver stage's switching point.
     - No remedy is named until one holds at 15 corners and three common modes. The offset is an objective term instead of a constraint, and the equation carries both switching points.
     - The systematic_offset row at every corner, and a test of the equation's prediction against the detector bench's DC sweep at three corners. The detector bench is built. The V-I equations give the converter's zero-current input with its output held at the comparator's rest voltage, which lies within -0.95 to +1.11 mV of the detector's schematic trip point at 0.9 V over the 15 corners (doc/vi_converter.md, the run of commit 6b1ea90 against study/common_mode.md). The comparator equations give the first driver stage's switching point and the input current that puts fb there, but the offset equation that joins the two switching points is not built, and no test compares a prediction with the detector bench.
     - open
   * - DR-14
     - high
     - With the resistive feedback the comparator's input impedance (0.77 to 2.7 kohm) came close to the V-I output impedance (0.95 to 17 kohm), a ratio from 0.46 at ff_85c at the trip point to 10.3 at ss_n40c at rest. The ratio had been applied outside the dead band only, so this would have passed.
     - The ratio of ten holds at rest and at the trip point, at every corner, up to 1 GHz, as a constraint of the optimiser. More chain gain is the lever.
     - ``neetrip check comparator`` runs the input impedance bench at rest and at the trip point at all 15 corners in CI and fails when the ratio, once met, is missed. The hand calculation of the feedback-limited input resistance at tt_27c at rest is in tests/test_current_comparator.py. In the run of commit 63bfb8b the ratio lay between 0.745 (ff_85c, trip point) and 4.03 (sf_n40c, rest). With the comparator resized after the trial of doc/current_comparator.md, the run of commit c5660ef gives 0.907 (ff_85c, trip point) to 5.58 (sf_n40c, rest), under 10 at every corner, so neetrip:design:impedance_ratio stays in signoff/pending with that figure. The comparator's loop gain is 0.7 to 11 at rest and at the trip point, so more chain gain remains the lever.
     - open
   * - DR-15
     - high
     - At the trip point the followers carry at most 0.5 nA, so a phase margin taken on the follower loop passes by default while the active loop through the feedback inverter and the always-on device goes unmeasured. The input impedance peaked 1.3 to 2.4 times at 3 to 6 GHz.
     - Tian's probe at the input node, at rest, at the trip point and 100 mV either side, at every corner, with a phase margin of at least 60 degrees.
     - ``neetrip check comparator`` runs the stability bench at rest, at the trip point and 100 mV either side at all 15 corners in CI. In the run of commit 63bfb8b the least margin was 61.6 degrees (ss_n40c, rest), and with the resized comparator in the run of commit c5660ef it is 61.4 degrees (ss_n40c, rest); the loop gain stays below 1 in every state at ff_85c, so it reads no margin, and neetrip:design:phase_margin is not in signoff/pending. The step of ``neetrip step`` reads the loop after extraction (an overshoot of 16.2 % at ss_n40c against 16.5 % on the schematic, commit c5660ef). Its damping at ss_n40c implies 51.6 degrees against Tian's 61.4 degrees, 9.8 degrees apart and inside the 10 degrees that tests/test_current_comparator.py allows; with the comparator before the trial the same comparison gave 50.4 against 61.6 degrees and was a listed miss. The input node still answers a current step through the feedback pair's zero, so the step's damping is no second-order loop's, and the two figures agree within the tolerance by 0.2 degrees.
     - closed
   * - DR-16
     - medium
     - At sf_n40c a 10 mV shift of the first driver stage's switching point moved the trip point by 2.6 mV (0.2 mV at tt_27c), so dividing the comparator's spread by the V-I open-circuit gain under-predicts it about 2.6 times. The offset corners of CI had left sf_n40c out.
     - Each switching point is referred to the input through its own trip sensitivity, and sf_n40c is one of the sampled corners.
     - The offset_sigma row at tt_27c, ss_n40c, sf_n40c and ff_85c, judged by the sign-off on 40 fixed-seed samples of the offset testbench at each. In the CI run recorded in the README sf_n40c gave the largest sigma (3.47 mV against 2.79 to 3.12 mV elsewhere) and the largest systematic shift (a mean of -10.4 mV). The predicted sigma refers every device of the converter, the comparator and the first driver stage through its own trip sensitivity, and tests/test_threshold_detector_benches.py, test_equations_lie_within_their_tolerance_of_the_benches[sigma], compares it with 40 fixed-seed schematic samples at tt_27c and sf_n40c (2.72 against 2.64 mV and 2.84 against 2.81 mV in the run of doc/delay.md). The comparator and the first driver stage hold 15 % of the variance at sf_n40c against 1.5 % at tt_27c.
     - closed
   * - DR-17
     - medium
     - The long_feedback_inverter patch itself works (a 0.6 um feedback inverter gave no output edge within 4.5 ns at three corners), but while the clean design fails the delay row at sf_n40c the fault cannot turn a passing item into a failing one, and a fault row cannot stand at a release.
     - sf_n40c is closed by the design and not listed as pending.
     - The sign-off's faults check with the long_feedback_inverter entry. In the whole sign-off run of commit c5660ef, with the comparator resized after the trial of doc/current_comparator.md, sf_n40c and fs_85c pass the delay row on the extracted cell and ss_n40c still gives no 20 mV edge at 1 GHz, so the sign-off reports that the fault can catch nothing, and it stands in signoff/pending. In that run the fault's decks at ff_n40c and sf_n40c stopped with an ngspice error in the deck's trip search, which the sign-off counts as no value. With the fault the whole sign-off run of the working tree of commit fd665de gave no 20 mV edge at seven more corners (the seven whose decks ran to the end).
     - open

Second review cases
-------------------

Cases 1 to 3 came from a second reading of the architecture and the specification. Each was simulated on the schematic of the trial sizes with ``neetrip study``, whose reports are study/common_mode.md (15 corners at 0.6, 0.9 and 1.0 V of common mode, no mismatch) and study/mismatch.md (8 fixed seeds at tt_27c, ss_n40c and sf_n40c, at 0.9 V), as they stood before commit c5660ef. Both reports were regenerated for the comparator resized at that commit, and the rows in signoff/pending carry their new figures. A flagged transient reads 3 ns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 20 6

   * - Case
     - What was claimed
     - What the simulation showed
     - Row in signoff/pending
     - Status
   * - 1
     - The port promises 0.6 V to 1.0 V of common mode, but every bench runs at 0.9 V, and at 0.6 V the V-I converter's NMOS inputs are barely on, so the block cannot follow.
     - It holds. At 0.6 V every one of the 15 corners gives no output edge for a 20 mV overdrive, with the trip point 10.3 to 68.9 mV above vth. At 1.0 V ss_n40c, ff_27c and ff_85c give no edge and sf_27c reads 401 ps of dispersion. At 0.9 V every corner passes. The input stage needs a redesign that conducts at 0.6 V, and a project check must gate delay, dispersion and toggling at 0.6 V and 1.0 V.
     - neetrip:design:common_mode_range, neetrip:benches:common_mode
     - open
   * - 2
     - Delay and dispersion are judged without mismatch only, and an offset of one sigma moves the 20 mV crossing by about 190 ps at 100 MHz.
     - It holds, and more strongly than claimed. Without mismatch the trial design trips 1.9 to 9.6 mV below vth at 14 of the 15 corners at 0.9 V (3.2 mV above it at fs_85c), and that systematic offset is what lets the slow corners answer 20 mV. A sample whose mismatch brings the trip point near vth gives no output at 1 GHz and 20 mV: 3 of 8 seeds at ss_n40c and 2 of 8 at sf_n40c, while tt_27c passes all 8 (largest dispersion 196 ps). The comparator is too slow at the cold slow corners for a true 20 mV overdrive at 1 GHz. With the threshold source moved so that the trip point lies within 1 mV of vth (study/trip_at_zero.md), ss_n40c and sf_n40c give no output for 20 mV at 1 GHz, while tt_27c, ff_85c and fs_85c still pass. A 20 mV overdrive at 1 GHz stays above the trip point for 333 ps. A probe of the inner nodes at ss_n40c, made outside the study reports and not committed, showed the feedback node passing the first driver stage's switching point by about 50 mV, too briefly to switch it. Three attempts on the sizes (study/attempts: the first driver stage ratioed 2/4 um, NMOS inputs of 32 um with a 192 um NMOS tail, and a 0.5 um feedback nfet) each still miss at both corners, and the first broke the nominal dispersion at sf_n40c (489 ps). The remedy needs more gain-bandwidth in the comparator and the first driver stage at the cold slow corners, which is work for the optimiser and the equations.
     - neetrip:design:delay_under_mismatch, neetrip:benches:delay_under_mismatch
     - open
   * - 3
     - The supply current is taken 100 mV from the threshold, while at the idle input (20 mV below vth) the driver's first stages can draw crowbar current.
     - The mechanism is there but small in this design. At 0.9 V the idle and the 20 mV-above currents are at most 1.614 mA (ff_85c), under the 1.710 mA taken 100 mV above vth. At 1.0 V and sf_n40c the idle current (0.134 mA) exceeds both 100 mV figures (0.071 mA and 0.070 mA). The rule stands: the detector bench reports the current at all four inputs and the row takes the largest.
     - none, the row was removed when the detector testbench came to print static_current_ma at all four inputs (the CI run of commit b40b210: 1.458 mA idle and 1.522 mA 100 mV above vth at ff_85c)
     - closed
   * - 4
     - The README claimed more supply, supply network, pulse width and common mode than the benches hold.
     - It holds on the extracted cell with the thesis load, outside the project's benches (README, Design and Sign-off figures).
     - none
     - closed

Input-stage review
------------------

A reader who had no part in the NMOS load pair of doc/vi_converter.md (mn_ref_load 16/1 um on vbias and mn_sig_load 19/1 um on cin, gates on vbias, in study/input_stage/nmos_loads.yaml) worked the cases below on it, on the schematic with ``neetrip study`` and with decks of its own that were kept outside the project, and those reproduced the study's figures at ss_n40c and ff_85c exactly. The mismatch runs used ``neetrip study specs/threshold_detector.yaml --sizes study/input_stage/nmos_loads.yaml --corners ss_n40c,sf_n40c --vcm 0.6,0.9 --seeds 1-8``. Not run: 40-sample offset sigma, any fault, any layout or extracted netlist, the impedance and stability benches, a supply-ramp start-up and mismatch at ff_85c.

.. list-table::
   :header-rows: 1
   :widths: 6 7 40 35 12

   * - ID
     - Severity
     - Finding
     - Recommendation
     - Status
   * - IR-1
     - high
     - At 0.6 V the cold slow corners fail under mismatch. With 8 fixed seeds the 20 mV case at 1 GHz gives no output in 5 of 8 samples at ss_n40c and 5 of 8 at sf_n40c. A sample needs its trip near -5.5 mV or lower to pass, and the samples spread about 3.3 mV around -4.6 mV. At 0.9 V the pair fails 2 of 8 at ss_n40c and 1 of 8 at sf_n40c, against 3 and 2 of 8 for the committed sizes (study/mismatch.md). The nominal ss_n40c pass at 0.6 V (0.862 ns) rests on a 1 GHz delay that grows from 776 to 862 ps over three cycles.
     - Judge a 0.6 V remedy on mismatch samples at ss_n40c and sf_n40c. The 1 GHz margin at the cold corners has to come from the comparator.
     - open, neetrip:design:common_mode_range and neetrip:design:delay_under_mismatch
   * - IR-2
     - medium
     - At the hot corners at 0.6 V the diode on vbias carries the whole PMOS branch, so vbias is its gate voltage (0.79 V at ss_n40c, 1.02 to 1.05 V at ff_85c and fs_85c) while the comparator rests at 0.80 to 0.92 V. With a fixed 19/16 skew the 0.6 V offsets span -5.8 to +17.5 mV, which no single ratio closes. Loads twice as wide narrow it to -8.6 to +4.0 mV but push the 0.9 V offsets to -10 to -14 mV and the supply to 1.85 mA. Loads four times as wide draw 2.30 mA at ff_85c and 0.6 V, over the 2 mA row.
     - Keep the pair out of the cell. A ratio must hold at 15 corners before it is named.
     - open
   * - IR-3
     - medium
     - About half of the 2 to 7 mV offset shift at 0.9 V comes from the loads themselves, which lower vbias and the output resistance (symmetric 16/16 loads give -6.23 mV at ff_85c against -3.38 mV), and half from the 19/16 skew. At 1.0 V ff_n40c (-15.7 mV) and sf_85c (-15.0 mV) pass the point, near -13 to -15 mV at the fast corners, where the 100 MHz case trips before the input crosses vth. A PMOS pair (4/1 and 5/1 um) moved the 1.0 V offset by only +0.2 to +2.6 mV. The same NMOS loads with their source on vl instead of vss cut themselves off at 0.9 and 1.0 V and restore the committed sizes' offsets there, with the 0.6 V offsets at -7.8 to +6.7 mV when twice as wide, but they fail mismatch as badly (6 and 5 of 8 at 0.6 V) and lose ss_n40c dispersion at 0.9 V (416 ps).
     - A vl-sourced pair is the next candidate, and circuit.LOADS would need a source on vl for it. It is not built.
     - open
   * - IR-4
     - low
     - The 1 um loads add about 0.8 mV of input-referred threshold mismatch at ss_n40c and 0.6 V and 0.3 mV at 0.9 V. At 0.6 V the converter's own sigma rises from about 2.1 to 3.0 mV because only the PMOS inputs work there and their trip sensitivity doubles.
     - Include the loads in the offset sigma equations when they are built.
     - noted
   * - IR-5
     - low
     - The worst supply current is 1.797 mA at ff_85c (1.710 mA without the loads), under 2 mA but above the optimiser's 1.6 mA with its 20 % extraction margin. At ff_85c and 0.6 V the current rises from 0.51 to 1.37 mA.
     - Hold the supply row with its margin when a load pair is sized.
     - noted
   * - IR-6
     - low
     - The bias loop keeps one operating point in every one of 24 loop-broken sweeps (four corners, three common modes, both designs), and kicked transients of 50 uA for 200 ps show no ringing. vbias recovers in 0.4 to 0.8 ns at 0.6 V with the loads, against more than 10 ns at ss_n40c without them, and in 2.45 ns against 1.85 ns at ss_n40c and 0.9 V.
     - none
     - closed
   * - IR-7
     - medium
     - The loads add capacitance where they carry no current. The equations put the output capacitance at ss_n40c and 0.9 V at 33 fF against 19 fF without them, and the loads add about 0.3 pF of gate to vbias (an estimate, not simulated). Their 8 and 9.5 um fingers do not match each other, and 9.5 um needs a table of its own.
     - Check the extracted delay with ``neetrip delays`` before any adoption, and build a ratio from equal unit fingers.
     - open
