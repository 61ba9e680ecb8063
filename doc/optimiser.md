# Sizing optimiser

`neetrip size SPEC` sizes the detector in rounds. The first candidate is the start (`--sizes`, the committed sizes by default), confirmed as it stands, so that the first search already runs on corrected equations. Each later round runs SciPy's differential evolution on the equations of neetrip/equations/, confirms the point that it returns in ngspice, learns a correction for every figure that the confirmation simulated, and starts the next search from the corrected model and the candidate's own extraction. The loop stops after `--candidates` candidates (3 by default, the start included) or at the first candidate that meets every binding row at every corner with its margin on both netlists. Each search has `--population` members per variable (3) and runs `--generations` generations (12).

## Search space

Each variable is a finger count on a log scale, in whole fingers of a characterised finger width, or one choice of a list of characterised widths or table lengths. The differential evolution works on the unit cube and each point is rounded to its sizes before it is scored, so every scored point can be drawn.

| Variable | Devices | Range |
|---|---|---|
| pmos inputs | mp_ref, mp_sig (one finger more, the drawn skew) | 6 to 20 fingers of 4 um |
| nmos inputs | mn_ref, mn_sig | 2 to 10 fingers of 4 um |
| input lengths | mp_ref and mp_sig, mn_ref and mn_sig | each pair one of 0.15, 0.18, 0.25, 0.3, 0.35, 0.5 and 1.0 um |
| pmos tail, nmos tail | mp_tail, mn_tail | 1 to 24 fingers of 8 um each |
| tail lengths | mp_tail, mn_tail | each one of the seven table lengths |
| feedback inverter | mp_inv, mn_inv | 1 to 8 and 1 to 6 fingers of 4 um |
| followers | mn_follow, mp_follow | 0.42, 1 or 2 um, and 0.42, 1, 2 or 4 um, one finger |
| feedback pair | mn_feedback length, mp_feedback width | 0.15 to 0.5 um (table lengths) at 0.42 um, and 0.42, 1 or 2 um at 0.15 um |
| first driver stage | mp_drv1, mn_drv1 | 1 to 4 fingers of 4 um each |
| second driver stage | mp_drv2, mn_drv2 | 1 to 4 fingers of 4.5 um, 1 to 3 fingers of 4 um |

Every other device keeps the start's size, so stages 3 to 6 keep the committed taper to 160/72 um. The tails may shrink to one finger and grow to 1 um long, so that a tail can saturate at ff_85c and limit the fast corners' current while it stays in triode at ss_n40c. `--variables wide` doubles the upper finger count of the inputs, the tails and the first driver stage.

## Constraints and objective

A point is scored on the equations at all 15 corners, on the extracted prediction (the wiring of each net taken from the last extraction's net report), as the summed excess of every row at every corner. No corner is left unscored, so a point that fails a late corner badly scores worse than one that fails an early corner slightly, whatever the order.

| Constraint | Held at |
|---|---|
| delay_20mv and dispersion on the extracted prediction | every corner, with a 20 % margin |
| supply current, the largest of the four static inputs | every corner, with a 5 % margin |
| offset sigma from the Pelgrom terms and the trip sensitivities | tt_27c, ss_n40c, sf_n40c and ff_85c, with a 10 % margin |
| trip point at least three offset sigmas above the common mode, with the largest sigma of the four corners | every corner |
| phase margin at least 60 degrees at rest and at the trip point, where the loop gain reaches 1 | every corner |
| area from the finger footprints and a routing factor | once, with a 10 % margin |

The margins are printed in the report and written into each candidate's record (`--margin FIGURE=VALUE` sets another). A point that fails scores 100 times one plus its summed excess over the bounds, which lies above every objective. A corner whose equations have no solution counts an excess of 10, and a point that cannot be drawn 1000. A case with no predicted edge counts an excess of one plus the trip charge over the stored charge, between 1.5 and 3, so the search can see which way an edge lies. A point that holds every constraint scores its objective.

| Term | Weight |
|---|---|
| the least margin of delay, dispersion and supply current over the 15 corners (subtracted) | 4 |
| the supply current at ff_85c over 2 mA | 1 |
| the largest systematic offset over 3 mV | 0.5 |
| the area over 5000 um2 | 0.3 |
| the least impedance ratio over 10, up to 1 (subtracted) | 0.3 |

Where the terms conflict, the least margin wins over the current, and the current over the offset, the area and the impedance ratio. The impedance ratio is a term, not a constraint, because no point of this topology met it: at ff_85c the converter's output impedance is about 0.95 kohm, so the comparator would need under 95 ohm (doc/current_comparator.md).

## Confirmation

| Run | Netlist | Corners |
|---|---|---|
| the detector testbench (delays, dispersion, trip search, static currents, toggling) | schematic | all 15, at 0.9 V, and at 0.6 and 1.0 V of common mode |
| the trip search with mismatch, seeds 1 to 40 | schematic | tt_27c, ss_n40c, sf_n40c, ff_85c |
| the 12 delay transients | the candidate's own layout, written by the layout writer and extracted by `signoff extract` | ss_n40c, sf_n40c, fs_85c |

A candidate meets its rows when the schematic meets delay_20mv and dispersion with the search's margins and the supply current and toggling at the bound at every corner, the extracted cell meets delay_20mv and dispersion at the three corners, every sigma is at most 5 mV, the trip lies three sigmas above the common mode at every corner, and the layout's LEF is at most 5000 um2. The common modes of 0.6 and 1.0 V are reported and judge nothing.

Each simulated figure is compared with the equations at the same point: delay_20mv and dispersion on the schematic and the candidate's extraction, supply current, systematic offset and sigma. A figure's correction is the simulated worst over the predicted worst at its corner, taken from the extracted cell where it was simulated and from the schematic elsewhere. The systematic offset is corrected by adding the difference, since it passes through zero. A transient that finds no edge where the equations predicted one teaches no factor and raises that corner's margin by 20 %. The area is corrected by the ratio of the LEF's area to the estimate. Where a corner's 20 mV transients answer, a charge factor is also learnt: the factor on the converter's current past rest at which the equations' worst 20 mV delay meets the simulated one, sought between 0.25 and 4 on the extracted cell where it was simulated and on the schematic elsewhere. The next search scales the converter's current by it at that corner, and it replaces that corner's delay and dispersion factors, because the search's delays are then predicted on the corrected current.

## Runs

Four recorded attempts were made on this machine's 8 cores, each from the sizes committed at the time, so each confirmed the start again as its first candidate with the same figures. Each attempt's report is committed under study/size/ as the command wrote it (build/size/report.md), with the sizes of every candidate, the verdicts, every prediction beside its simulation and the corrections.

| Attempt | Command | Differs by |
|---|---|---|
| 1 | `neetrip size specs/threshold_detector.yaml --candidates 4 --generations 5` | the defaults; each search started from the last candidate, and no charge correction was learnt (both changed after this run, see below) |
| 2 | `neetrip size specs/threshold_detector.yaml --candidates 2 --generations 5 --variables wide --stop-excess 1 --jobs 4` | twice the finger range of the converter and the first driver stage, and a point scored on until its excess passes 1 |
| 3 | `neetrip size specs/threshold_detector.yaml --candidates 2 --generations 5 --margin delay_20mv_ps=0.1 --margin dispersion_ps=0.1 --stop-excess 1 --jobs 4` | half the margin on delay and dispersion, and the scoring of attempt 2 |
| 4 | `neetrip size specs/threshold_detector.yaml` | the defaults of commit 1f0a6bb: every point scored at all 15 corners, the compiled equations with the two-node delay model of doc/delay.md, the lengths of the tails and inputs among the variables, 3 candidates, 3 x 18 members and 12 generations |

Attempts 2 and 3 ran side by side with four processes each, beside a test run of the project, so their wall times are loaded ones: attempt 1 took 1,490 s of wall time and 10,536 CPU seconds, attempt 2 2,890 s and 9,716 CPU seconds, and attempt 3 3,143 s and 8,497 CPU seconds. The equations of one candidate at 15 corners took 30.0 s of wall time and 207.7 CPU seconds in attempt 1, the only one that ran alone.

Attempt 4 ran alone on the 8 cores and took 903 s of wall time and 6,834 CPU seconds (15.1 minutes under `/usr/bin/time`, 0.93 GB at the largest process). The equations of the start at 15 corners on the schematic took 2.1 s of wall time and 7.1 CPU seconds in its pool, which includes each worker's first reading of its tables. Attempts 2 and 3 were run with the `--stop-excess` option, which scored a point corner by corner and stopped at the first corner whose excess passed it; the option was removed before attempt 4.

The code that made attempt 1 differed from the code of attempts 2 and 3 in four ways: each search started from the last candidate instead of the best confirmed one, no charge factor was learnt, a point that met the first held corner would have stopped the search with an error (no point did), and a testbench run that failed stopped the whole run. Attempts 2 and 3 ran on the committed code. An earlier try of attempt 2 stopped when its process pool ran the machine out of memory (every worker kept the tables of all 15 corners), and a first try before it stopped on a testbench run that failed at sf_n40c and 1.0 V; both are mended, and neither try is counted.

### Candidates

Every candidate's predicted and simulated figures, corner by corner and on both netlists, are in the attempt's report (study/size/). The summary below is from the records of the candidates' sizes files.

| Attempt, candidate | Sizes moved from the start | Binding misses | Schematic corners without a flagged transient | Extracted delay_20mv at ss_n40c, sf_n40c, fs_85c | Supply current at ff_85c | Systematic offset | Offset sigma |
|---|---|---|---|---|---|---|---|
| every attempt, 1 (start) | none | 3 | 15 | no edge, 0.847 ns, 0.908 ns | 1.865 mA | -14.5 to +1.9 mV | 2.58 to 2.81 mV |
| 1, 2 (3 and 4 repeated it) | inputs 64/68 um and 36 um, tails 152/120 um, feedback inverter 24/4 um, followers 1/0.42 um, feedback nfet 0.25 um long, feedback pfet 2 um, mn_drv1 12 um, mp_drv2 13.5 um | 41 | 5 | no edge at all three | 2.297 mA | -29.3 to -9.1 mV | 1.92 to 2.50 mV |
| 2, 2 | inputs 28/32 um and 48 um, tails 80/296 um, feedback inverter 28/8 um, followers 1/0.42 um, feedback pfet 2 um, mn_drv1 28 um, mp_drv2 13.5 um, mn_drv2 8 um | 46 | 3 | no edge at all three | 1.799 mA | -39.8 to -11.0 mV | 1.91 to 3.03 mV |
| 3, 2 | inputs 24/28 um and 28 um, tails 88/104 um, feedback inverter 24/4 um, mn_follow 1 um, mn_drv1 12 um, mn_drv2 12 um | 38 | 6 | no edge, no edge, 0.575 ns | 1.451 mA | -38.6 to -8.9 mV | 2.37 to 3.57 mV |
| 4, 2 | pmos inputs 60/64 um, nmos inputs 16 um at 0.3 um long, mp_tail 64/0.18 um, mn_tail 72/0.5 um, mp_inv 24 um, followers 1/0.42 um, first stage 8/8 um, second stage 13.5/8 um | 2 | 15 | no edge, 0.904 ns, 0.692 ns | 1.239 mA | -13.5 to -2.7 mV | 1.68 to 2.04 mV |
| 4, 3 | pmos inputs 56/60 um, nmos inputs 20 um, tails as candidate 2, mp_drv2 18 um, mn_feedback 0.25 um long, mp_feedback 2 um, first stage 8/8 um, mn_drv2 8 um | 4 | 15 | no edge, 0.912 ns, 0.649 ns | 1.239 mA | -14.1 to -3.3 mV | 2.41 to 2.69 mV |

The start misses delay_20mv and dispersion at ss_n40c after extraction and holds its trip point only 5.5 mV above the common mode at sf_n40c (a systematic offset of -14.5 mV) against three sigmas of 8.4 mV. Every searched candidate moved the systematic offset further below vth at every corner, so that the trip point fell below the common mode at most corners and their transients were flagged (the output high at rest). The search never scored those corners: no point met ss_n40c, so the scoring stopped there, and the trip point's constraint at the other corners never entered the score. The best confirmed candidate of every attempt is therefore the start, and the committed sizes carry the record of the start's confirmation in attempt 3.

In attempt 4 the search scored every corner, and both searched candidates kept the trip point above the common mode at every corner with no flagged transient. Candidate 2 holds the trip point 6.5 mV above the common mode at sf_n40c (a systematic offset of -13.5 mV) against three sigmas of 6.1 mV (2.04 mV from 40 samples), so its only misses are delay_20mv and dispersion at ss_n40c after extraction. It draws 1.239 mA at ff_85c against the start's 1.865 mA, because its tails saturate there (mn_tail 0.5 um long), and 0.153 against 0.160 mA at ss_n40c. Its longer nmos inputs lower the offset sigma from 2.58 to 2.81 mV to 1.68 to 2.04 mV. Its extracted sf_n40c delay rises from 0.847 to 0.904 ns and its fs_85c delay falls from 0.908 to 0.692 ns, and its layout grows from 1,809 to 1,891 um2. Candidate 2's sizes file is kept as study/size/attempt4_candidate2.yaml. It is not the committed sizes yet (signoff/pending, neetrip:optimiser:attempt4_candidate). Candidate 3 met the trip point's constraint on the equations but not in simulation at sf_n40c, and missed the schematic's dispersion with its margin there.

### Predictions against the confirmation

In attempt 4, on the two-node delay model, the schematic's 20 mV delay lay 0.96 to 1.17 times the prediction over the three candidates and 15 corners, its dispersion 0.84 to 1.35 times, the supply current 0.960 to 1.055 times and the offset sigma 0.894 to 1.019 times. The extracted 20 mV delay at sf_n40c and fs_85c lay 1.29 to 1.47 times the prediction, the part of extraction that the model leaves out (doc/delay.md). At ss_n40c the equations predict an extracted edge (756 to 794 ps) where none of the three layouts gives one. The text below this paragraph is that of attempts 1 to 3, on the delay model they used.


On the start the equations predicted the supply current within 4 % at every corner (0.960 to 1.040 of the simulation), the systematic offset within 0.4 mV, and the offset sigma within 3 % (the simulation 0.972 to 1.012 times the prediction). The schematic's 20 mV delay lay 0.76 to 1.03 times the prediction where both have an edge. The dispersion, a difference of two delays, lay 0.29 (fs_27c) to 1.52 (tt_27c) times it. At ss_n40c the equations predict no 20 mV edge at 1 GHz on either netlist, where the schematic answers in 701 ps, so no factor is learnt there. After the last candidate of attempt 3 the charge factors lie between 0.50 (fs_85c, on the extracted cell, where the equations without a correction predict no 20 mV edge) and 1.72 (tt_n40c). They are largest where the equations' stored charge barely reaches the trip charge, the same cases that doc/delay.md lists as the model's misses.

## What limits ss_n40c

At ss_n40c the 20 mV sine at 1 GHz gives the extracted cell no output edge, and the start's schematic answers in 701 ps, so the extraction decides the row. The converter's current sets the charge that reaches the comparator's input node and fb, and in this topology that current is fixed by the input devices' thresholds at the 0.9 V common mode. The equations of the start put both tails in triode at ss_n40c and at ff_85c (vh within 7 mV of vdd at ss_n40c, 0.10 V below it at ff_85c), so the current is set by the PMOS inputs, whose source-gate voltage at ss_n40c is about 0.87 V against thresholds near 0.8 V. The NMOS inputs sit at 0.74 V of gate drive and carry almost nothing there. The converter's tail current at rest is then 50.7 uA at ss_n40c and 1,398 uA at ff_85c, 27.6 times more, and the whole supply current 0.160 mA against 1.865 mA in the start's confirmation (11.7 times).

doc/delay.md puts the need at about 1.5 times the converter's current past rest at ss_n40c after extraction. Scaled into ff_85c that is about 2.1 mA for the converter alone, so with the comparator's 0.48 mA the supply current would reach about 2.6 mA against the 2 mA bound. Candidate 2 of attempt 1 shows the same trade in simulation: with inputs of 64, 68 and 36 um it drew 1.47 times the start's current at ss_n40c (0.235 mA) and still gave the extracted cell no 20 mV edge at 1 GHz there, while ff_85c drew 2.30 mA, and its larger and more unequal inputs moved the systematic offset to -12.5 to -29.3 mV, so the trip fell below the common mode at 11 corners and those transients were flagged. The remaining knobs lower the charge that the trip needs (the input node's and fb's capacitance, and the parking distance), and they are bounded by the comparator's own devices and by the wiring of the extracted cell (18.5 fF on cin and 12.3 fF on fb).

Attempt 4 moved the other way: its candidate 2 lets the tails saturate at ff_85c, which brings that corner's supply current from 1.865 to 1.239 mA, but at ss_n40c it draws 0.153 mA and its extracted cell still gives no 20 mV edge at 1 GHz, because the search cannot see that corner's miss (Known weaknesses). Within the self-biased Bazes converter with nfet_01v8 and pfet_01v8 at a 0.9 V common mode, and the 2 mA bound at ff_85c, the four attempts found no sizing that gives ss_n40c its extracted edge. The remedies lie outside this sizing: a bias whose current does not follow the input devices' thresholds over the corners, or a comparator form with more gain ahead of the first driver stage, such as Tang and Pun's three-inverter loop, whose uncompensated forms oscillated in the trials (doc/current_comparator.md). Neither was tried here, and the row stands unmet with its best figure.

## half_input_pair

The committed sizes are unchanged, so the fault stays uncaught: in the whole sign-off of commit c5660ef the offset sigma with the four inputs at half width lay between 4.323 and 4.777 mV, under the 5 mV bound. The design is not shrunk to catch it.

## Known weaknesses of the search

- The equations predict an extracted 20 mV, 1 GHz edge at ss_n40c (756 to 794 ps in attempt 4) where no layout gives one, so that corner's binding misses are invisible to the search. The charge factor that a confirmation teaches there is none, because the transient has no edge, and only the raised margin remains.
- The extracted prediction runs 0.69 to 0.77 times the whole sign-off's delay at the corners that answer. The charge factors learnt from the three extracted corners correct those corners, but the other twelve learn theirs from the schematic, so their extracted delays stay optimistic in the search.
- The trip point's constraint uses the equations' sigma and the systematic offset with the shift learnt from the last confirmation. Candidate 3 of attempt 4 met it on the equations and missed it in simulation at sf_n40c by less than 1 mV.
- The second search of attempt 4 set out from candidate 2 and returned a point with more misses. With three candidates a run confirms two searched points, and a longer run was not tried.
