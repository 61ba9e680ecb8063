# Delay, dispersion and offset of the detector

The detector trips when fb reaches the first driver stage's switching point. The delay of a sine is modelled in three terms, with nothing fitted:

| Term | Model |
|---|---|
| shift | the input crosses the trip point, not vth, so the crossing moves by [asin((vth - vcm + vos)/A) - asin((vth - vcm)/A)] / (2 pi f), with vos the systematic offset |
| charge | from the sine's start at rest the converter's current drives the input node and fb, each on its own capacitance, through the comparator's own currents, and the term is the lag of fb's crossing of the switching point behind the trip crossing |
| driver | fb drives the six driver stages, each charging its node with its table current, into the load ladder, up to the load's crossing of vdd/2 |

The input node and fb are integrated as two nodes. Their capacitances are those of the loop model at rest, joined by the capacitance of the comparator's devices between them (2.4 fF at ss_n40c), and the comparator's currents into each are tabulated over both node voltages in steps of 10 and 20 mV. Because fb is not held to the comparator's static path, it lags the input node on the way up and then overshoots the static path, as the inverter's gain and fb's own capacitance make it. At ss_n40c, 20 mV and 1 GHz fb peaks at 1.11 V against 1.05 V in the schematic transient, where the static path gave 0.86 V and fell back before the driver could lift the load.

The converter's current is its DC curve over vin with its output held where the comparator trips, plus its output conductance there times the input node's move from rest (56 uS at ss_n40c). Its transconductance at the sine's frequency, taken from the converter's small-signal response with the output held, scales the change from rest by its magnitude over that at 1 MHz and delays the input by its phase. The phase matters most at 100 MHz, where the lag is 117 ps at ss_n40c and 27 ps at tt_27c. No edge is predicted where fb never reaches the switching point, where the load does not reach vdd/2 within the 3 ns window, or where the output would rise before the input crosses vth.

The systematic offset is the trip input less vth, from a root search on the same equations. The offset sigma sums, over the converter, the comparator and the first driver stage, each device's threshold sigma times its trip sensitivity. The threshold sigma is the kit's Pelgrom term (3.356 mV um for nfet, 5.856 mV um for pfet, over the square root of the device's area) with the nfet model's own length and width factors, which make a 0.15 um nfet draw 1.42 times the bare term. Each trip sensitivity is the trip's move per volt of that device's threshold shift, by implicit differences at the trip point. The extracted prediction adds the wiring capacitance of each net from the net report of `neetrip parasitics` to the node it loads. The gate-terminal resistors of the extracted cell are not modelled.

## Runs

| Run | Made |
|---|---|
| `neetrip equations delay specs/threshold_detector.yaml --tables build/tables --extracted build/extracted/threshold_detector.spice --bench-corners none --sigma-corners none --jobs 4` on the committed sizes | the equations below at 15 corners on the schematic and the extracted cell, and the targets of the cold corners |
| `neetrip equations delay specs/threshold_detector.yaml --extracted build/extracted/threshold_detector.spice --jobs 4` at commit 1f0a6bb, on the sizes committed before attempt 4 of doc/optimiser.md | study/delay.md: the delay transients at tt_27c, ss_n40c, sf_n40c and fs_85c on both netlists (20, 50, 100 and 200 mV at 100 MHz, 600 MHz and 1 GHz), the trip search at 15 corners and 40 fixed-seed mismatch samples of the design and of the half-width input pair at tt_27c and sf_n40c, all on the schematic but the extracted transients, beside the two-node equations; the benches took 1,220 CPU seconds |
| the whole sign-off of the committed design | the extracted delay_20mv and dispersion at 15 corners |
| `signoff extract signoff/threshold_detector.toml threshold_detector` on the layout of commit c5660ef | the extracted netlist, made before the runs above; a later extraction of the same GDS gave the same wiring capacitance on every net, with the supply fragments numbered differently |
| `neetrip characterise specs/threshold_detector.yaml --finger-width 4,8,2,0.42,1,4.5,5,6,7.2` | the tables, with every finger width of the driver |

The equations take about 0.12 CPU seconds a corner as the sizing search runs them (README, Sizing). The comparisons of the schematic at the four corners are also run by tests/test_threshold_detector_benches.py on tables reduced in length. The waveforms of the model and of the schematic transient at ss_n40c, 20 mV and 1 GHz that this document quotes were printed from the same equations and from the detector testbench's delay deck of that case with cin, fb and d1 to d5 saved.

## Predictions against the benches

In the run of study/delay.md, 180 of 187 figures lie within a factor of 1.5 of their bench (an offset also within 1.5 mV), where a missing edge agrees only with a missing edge.

| Figure | Compared | Within | Misses |
|---|---|---|---|
| delay, schematic | 80 | 80 | none |
| delay, extracted | 80 | 74 | tt_27c and sf_n40c at 20 mV and 100 MHz (305 against 488 ps, 336 against 547 ps), the third cycle at 200 mV and 1 GHz (tt_27c 407 against 615 ps, ss_n40c 525 against 804 ps), and ss_n40c at 20 mV and 1 GHz, predicted 714 ps against no edge on either crossing |
| dispersion, schematic | 4 | 4 | none |
| dispersion, extracted | 4 | 3 | ss_n40c, 254 ps against no edge |
| systematic offset | 15 | 15 | none; the largest difference is 1.08 mV (fs_85c, +2.95 against +1.87 mV) |
| offset sigma | 4 | 4 | none |

On the schematic the largest 20 mV delay lies within 0.87 to 1.04 times the figure that the confirmation of the committed sizes recorded, at every corner, and the dispersion within 0.77 to 1.19 times. After extraction the model falls short at every corner. Against the whole sign-off of the committed design its largest 20 mV delay is 0.69 to 0.77 times the sign-off's, and at ss_n40c it predicts 756 ps where the sign-off's extracted cell gives no 20 mV edge at 1 GHz.

| Corner | Schematic, confirmation (ps) | Schematic, equation (ps) | Extracted, sign-off (ps) | Extracted, equation (ps) | Equation over sign-off |
|---|---|---|---|---|---|
| tt_n40c | 493 | 451 | 733 | 526 | 0.72 |
| tt_27c | 412 | 386 | 629 | 447 | 0.71 |
| tt_85c | 405 | 380 | 614 | 437 | 0.71 |
| ss_n40c | 701 | 629 | no edge | 756 | |
| ss_27c | 506 | 478 | 768 | 557 | 0.73 |
| ss_85c | 483 | 461 | 728 | 531 | 0.73 |
| ff_n40c | 351 | 330 | 542 | 379 | 0.70 |
| ff_27c | 340 | 313 | 522 | 360 | 0.69 |
| ff_85c | 355 | 324 | 538 | 371 | 0.69 |
| sf_n40c | 573 | 501 | 846 | 586 | 0.69 |
| sf_27c | 422 | 398 | 652 | 462 | 0.71 |
| sf_85c | 399 | 369 | 615 | 427 | 0.69 |
| fs_n40c | 456 | 424 | 679 | 492 | 0.73 |
| fs_27c | 423 | 412 | 660 | 483 | 0.73 |
| fs_85c | 610 | 635 | 907 | 702 | 0.77 |

The extracted cell is 1.48 to 1.56 times slower than the schematic at every corner where it answers, and the model's wiring capacitance accounts for 1.11 to 1.20 times. The rest is in what the model leaves out: the resistance that the extraction places between each device terminal and its wires, and the finger-to-finger coupling inside the generated devices. The study of the layout's parasitics traces about as much of the extracted delay to these as to the wiring, and in its copy with every resistor shorted ss_n40c still had no 1 GHz edge. Each gate terminal sits behind about 0.9 kohm on a 4 um finger and 1.5 kohm on an 8 um one, reckoned from the driving drains through each net's resistors, which gives each stage a gate time constant of roughly 5 to 20 ps only. The gate resistors alone therefore do not close the gap. The drain and source terminal resistances, which reduce each stage's current, and the coupling inside the devices are the likely remainder, but no run here separates them, and the model cannot yet tell ss_n40c's missing edge from a slow one. At ss_n40c the extracted fb peaks at 0.93 V, and the pulse that it starts dies within the driver (d1 falls only to 0.44 V), while the model's extracted fb peaks at 1.04 V and its driver completes the edge. Driven with the extracted transient's own fb, the model's driver with the wiring still puts the load at vdd/2, 568 ps after the input's crossing of vth.

## The 20 mV delay at the cold corners

| Corner | Netlist | Frequency (MHz) | Shift (ps) | Charge (ps) | Driver (ps) | Delay, equation (ps) | Delay, bench (ps) |
|---|---|---|---|---|---|---|---|
| ss_n40c | schematic | 100 | -299 | 251 | 676 | 629 | 700 |
| ss_n40c | schematic | 1000 | -30 | 153 | 464 | 587 | 648 / 637 |
| ss_n40c | extracted | 100 | -299 | 288 | 766 | 756 | 1050 |
| ss_n40c | extracted | 1000 | -30 | 197 | 546 | 714 | no edge |
| sf_n40c | schematic | 100 | -603 | 196 | 631 | 224 | 248 |
| sf_n40c | schematic | 1000 | -60 | 111 | 436 | 487 | 508 / 533 |
| sf_n40c | extracted | 100 | -603 | 228 | 710 | 336 | 550 |
| sf_n40c | extracted | 1000 | -60 | 133 | 497 | 570 | 760 / 792 |

The driver dominates the 20 mV delay at both cold corners, and within it the first two stages, because fb rises slowly past the first stage's switching point. At ss_n40c, 20 mV and 1 GHz on the schematic the model and the transient cross as follows, in ps after the input's crossing of vth.

| Node | Equation (ps) | Schematic transient (ps) |
|---|---|---|
| fb at the switching point (0.782 V) | 123 | 133 |
| d1 at vdd/2 | 254 | 276 |
| d2 at vdd/2 | 320 | 360 |
| out at vdd/2 | 434 | 498 |
| load at vdd/2 | 587 | 650 |

The input node falls to 0.766 V in the model and to 0.768 V in the transient. Driven with the transient's own fb, the model's driver puts the load at 618 ps, so about half of the remaining 63 ps lies in fb and half in the driver. Before the two nodes were integrated apart, the stored charge held fb on the comparator's static path, which peaks at 0.86 V at this case and falls back with the sine, so d1 never crossed and no edge was predicted. At 100 MHz the charge term is the converter's phase lag (117 ps) with the lag of the two nodes.

## Targets of the cold corners after extraction

The table scales one quantity at a time until the predicted 20 mV, 1 GHz delay on the extracted cell just meets 1.5 ns, all else held. Capacitances include their nets' wiring. The parking distance is scaled by stretching the comparator's currents along the input node about rest, and the converter's current in its change from rest. Both cold corners already meet the bound in the model, so a factor above 1 on a capacitance or the parking distance is the growth that the case can take, and the factor on the converter's current the least that still meets it.

| Corner | Quantity | Now | Factor | Target |
|---|---|---|---|---|
| ss_n40c | input node capacitance | 68.3 fF | 2.41 | up to 165 fF |
| ss_n40c | parking distance | 14.1 mV | 2.07 | up to 29.1 mV |
| ss_n40c | fb capacitance | 33 fF | 3.82 | up to 126 fF |
| ss_n40c | converter current past rest | as sized | 0.752 | down to 0.752 times |
| sf_n40c | input node capacitance | 65.6 fF | 14.2 | up to 931 fF |
| sf_n40c | parking distance | 4.73 mV | 9 | up to 42.5 mV |
| sf_n40c | fb capacitance | 46.1 fF | none | no value up to 20 times removes the edge |

Because the model's extracted delay is 0.69 to 0.77 times the sign-off's and it gives ss_n40c an edge that the extracted cell lacks, these factors overstate the room at both corners. They must be confirmed on the extracted benches before the optimiser uses them.

## The half_input_pair fault

With the four converter inputs at half width the equations give 3.55 to 3.94 mV over the 15 corners and the 40 samples on the schematic 3.86 and 3.96 mV. The whole sign-off of commit c5660ef measured 4.323 to 4.777 mV on the extracted cell, against 2.711 to 2.962 mV without the fault. All lie under the 5 mV bound, so the fault is not caught. Halving the inputs multiplies the sigma by 1.39 in the equations at tt_27c and by 1.61 in the sign-off's pair of figures there (2.962 and 4.777 mV), and 40 samples leave each sigma about 11 % uncertain. A catch at the 5 mV bound therefore needs the design at about 3.6 mV by the equations, or about 3.1 mV by the sign-off's ratio. With the inputs holding 85 % of the variance, that is inputs of about 0.5 to 0.9 times their present area, while their transconductance sets the converter's current, of which ss_n40c already needs half as much again. A design that meets every other row can catch the fault only if it finds the current at ss_n40c elsewhere than in the input pair's width, and the design is never made weaker to catch it.

## Dispersion at fs_85c

fs_85c sets its dispersion between the 20 mV, 100 MHz crossing and the 200 mV, 1 GHz one. The whole sign-off of commit c5660ef reads 368.8 ps there on the extracted cell, and the extracted bench of this run 369 ps (908 against 539 ps). The equations give 285 ps on the schematic (635 ps at 20 mV and 100 MHz against 350 ps at 200 mV and 1 GHz) against the bench's 239 ps. The systematic offset moves the 20 mV, 100 MHz crossing by about 48 ps per mV there. Its shift is 139 ps in the equations (+2.95 mV), 88 ps from the schematic trip search's +1.87 mV and 151 ps from the +3.20 mV that the whole sign-off of commit c5660ef reads on the extracted cell. Only 2 ps of shift fall on the 200 mV, 1 GHz case. The systematic offset therefore accounts for about 150 of the extracted 369 ps (40 %) and 88 of the schematic bench's 239 ps. The rest comes from the slow crossing itself: at 100 MHz the charge term is 105 ps against 66 ps at 200 mV and 1 GHz, and the driver 390 against 281 ps, because fb rises slowly through the first stage's switching point. The earlier figure of 451.8 ps (commit 2c9a241) belongs to the comparator before the resize and was not rerun.

## Delay under mismatch

At sf_n40c the equations give 321 ps of dispersion on the schematic, with the 20 mV, 100 MHz delay the least (224 ps) because of the shift. That delay falls by 40 ps per mV of offset below the systematic -14.2 mV, so a sample tripping about 2.0 mV lower (0.7 sigma) passes 400 ps. The mismatch study (study/mismatch.md) found 3 of 8 seeds at sf_n40c over 400 ps with the trip 16.3 to 17.6 mV below vth, in line with this. At ss_n40c the equations give 204 ps of dispersion on the schematic against the bench's 198 ps.
