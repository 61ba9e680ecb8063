# Delay, dispersion and offset of the detector

The detector trips when the converter has delivered the current that puts fb at the first driver stage's switching point. The delay of a sine is modelled in three terms, with nothing fitted:

| Term | Model |
|---|---|
| shift | the input crosses the trip point, not vth, so the crossing moves by [asin((vth - vcm + vos)/A) - asin((vth - vcm)/A)] / (2 pi f), with vos the systematic offset |
| charge | from the sine's start at rest the converter's current charges the input node and fb against the comparator's own static current; the trip comes when the stored charge reaches the input node's capacitance times the parking distance plus fb's capacitance times its swing, and the term is its lag behind the trip crossing |
| driver | fb follows the stored charge along the comparator's static path and drives the six driver stages, each charging its node with its table current, into the load ladder, up to the load's crossing of vdd/2 |

The converter's current is its DC curve over vin with its output held where the comparator trips, scaled by its transconductance at the sine's frequency over that at 1 MHz. The comparator's static path is the comparator alone on a current source, from the rest current to the largest sine's. At a low frequency the stored charge follows the static path and the trip lands on the trip crossing, and at a high one the charge lags. No edge is predicted where the stored charge never reaches the trip charge, where fb falls back before the load reaches vdd/2 within the 3 ns window, or where the output would rise before the input crosses vth.

The systematic offset is the trip input less vth, from a root search on the same equations. The offset sigma sums, over the converter, the comparator and the first driver stage, each device's threshold sigma times its trip sensitivity. The threshold sigma is the kit's Pelgrom term (3.356 mV um for nfet, 5.856 mV um for pfet, over the square root of the device's area) with the nfet model's own length and width factors, which make a 0.15 um nfet draw 1.42 times the bare term. Each trip sensitivity is the trip's move per volt of that device's threshold shift, by implicit differences at the trip point. The extracted prediction adds the wiring capacitance of each net from the net report of `neetrip parasitics` to the node it loads. The gate-terminal resistors of the extracted cell are not modelled.

## Runs

| Run | Made |
|---|---|
| `neetrip equations delay specs/threshold_detector.yaml --extracted build/extracted/threshold_detector.spice --jobs 8` on the sizes of commit c5660ef | study/delay.md: the equations at 15 corners on the schematic and the extracted cell, the delay transients at tt_27c, ss_n40c, sf_n40c and fs_85c on both netlists (20, 50, 100 and 200 mV at 100 MHz, 600 MHz and 1 GHz), the trip search at 15 corners and 40 fixed-seed mismatch samples of the design and of the half-width input pair at tt_27c and sf_n40c, all on the schematic but the extracted transients, and the targets of the cold corners |
| `signoff extract signoff/threshold_detector.toml threshold_detector` on the layout of commit c5660ef | the extracted netlist, made before the run above; a later extraction of the same GDS gave the same wiring capacitance on every net, with the supply fragments numbered differently |
| `neetrip characterise specs/threshold_detector.yaml --finger-width 4,8,2,0.42,1,4.5,5,6,7.2` | the tables, with every finger width of the driver |

The benches took 2,641 CPU seconds. The comparisons of the schematic at the four corners are also run by tests/test_threshold_detector_benches.py on tables reduced in length.

## Predictions against the benches

174 of 187 figures lie within a factor of 1.5 of their bench (an offset also within 1.5 mV), where a missing edge agrees only with a missing edge.

| Figure | Compared | Within | Misses |
|---|---|---|---|
| delay, schematic | 80 | 78 | ss_n40c at 20 mV and 1 GHz, predicted no edge against 648 and 637 ps |
| delay, extracted | 80 | 73 | the third cycle at 200 mV, at 600 MHz and 1 GHz (tt_27c 404 against 615 ps, ss_n40c 549 and 503 against 849 and 806 ps, sf_n40c 491 and 457 against 746 and 717 ps), and fs_85c at 20 mV and 1 GHz, predicted no edge against 648 and 657 ps |
| dispersion, schematic | 4 | 1 | tt_27c 99 against 149 ps, ss_n40c no edge against 198 ps, fs_85c 414 against 239 ps |
| dispersion, extracted | 4 | 3 | fs_85c no edge against 369 ps |
| systematic offset | 15 | 15 | none; the largest difference is 1.08 mV (fs_85c, +2.95 against +1.87 mV) |
| offset sigma | 4 | 4 | none |

The model predicts the first crossing from rest, so the slower third cycle of the extracted cell at large overdrive, where a node has not recovered, lies outside it. At 200 mV the extracted predictions are 0.69 to 0.91 times the bench on the first crossing and 0.62 to 0.76 times on the third. The gate-terminal resistors and the finger-to-finger coupling inside the generated devices, which the model leaves out, are the likely cause, since doc/layout_parasitics.md traces the extracted delay beyond the wiring to them, but no run here separates them. The model is pessimistic at 20 mV and 1 GHz where the stored charge barely reaches the trip charge. On the extracted cell it predicts no 20 mV edge at ss_27c, ss_85c, fs_n40c, fs_27c and fs_85c, where the whole sign-off of commit c5660ef answers within the bound at every corner but ss_n40c. The first four lie outside the four bench corners and are misses beyond the 13 counted.

| Corner | Sigma, equation (mV) | Sigma, 40 samples (mV) | Half pair, equation (mV) | Half pair, 40 samples (mV) |
|---|---|---|---|---|
| tt_27c | 2.72 | 2.64 | 3.79 | 3.86 |
| sf_n40c | 2.84 | 2.81 | 3.88 | 3.96 |

The four converter inputs carry 98 % of the variance at tt_27c and fs_85c and 85 % at sf_n40c, the nfets most of it (mn_sig 33 to 48 % and mn_ref 29 to 37 % over the corners). The comparator and the first driver stage add 1.5 % at tt_27c and 15 % at sf_n40c, where the trip moves by 0.099 mV per mV of mn_drv1's threshold and 0.133 mV per mV of mn_inv's, against 0.014 and 0.058 at tt_27c. This is the least attenuation of the switching points that puts sf_n40c among the sampled corners.

## The 20 mV delay at the cold corners

| Corner | Netlist | Frequency (MHz) | Shift (ps) | Charge (ps) | Driver (ps) | Delay, equation (ps) | Delay, bench (ps) |
|---|---|---|---|---|---|---|---|
| ss_n40c | schematic | 100 | -299 | 297 | 708 | 707 | 700 |
| ss_n40c | schematic | 600 | -50 | 224 | 583 | 757 | 663 |
| ss_n40c | extracted | 100 | -299 | 423 | 826 | 951 | 1050 |
| ss_n40c | extracted | 600 | -50 | 302 | 867 | 1119 | 978 |
| sf_n40c | schematic | 100 | -603 | 209 | 643 | 249 | 248 |
| sf_n40c | schematic | 1000 | -60 | 111 | 507 | 558 | 508 |
| sf_n40c | extracted | 100 | -603 | 266 | 743 | 406 | 550 |
| sf_n40c | extracted | 1000 | -60 | 134 | 613 | 686 | 760 |

The driver dominates the 20 mV delay at both cold corners, on the schematic and after extraction. Within it the first two stages take most of the time, because fb rises slowly past the first stage's switching point and the first stage then pulls d1 down slowly. At ss_n40c and 100 MHz on the schematic the trip is followed by 295 ps to d1's crossing of vdd/2 and 138 ps more to d2's, against 15 to 39 ps for each later stage and 153 ps from the pin to the load. At sf_n40c and 1 GHz the same steps take 100 and 144 ps. The charge term comes second. At 100 MHz the shift cancels much of the delay, since both corners trip 6.8 and 14.2 mV below vth. Extraction lengthens the charge term by 21 to 42 % through the wiring of the input node (18.5 fF) and fb (12.3 fF), and the driver by 16 to 49 %.

## Targets of the cold corners after extraction

The table scales one quantity at a time until the predicted 20 mV, 1 GHz delay on the extracted cell just meets 1.5 ns, all else held. Capacitances include their nets' wiring. The converter's current is scaled in its change from rest, with the comparator's static path and the trip charge held.

| Corner | Quantity | Now | Factor | Target |
|---|---|---|---|---|
| ss_n40c | input node capacitance | 68.3 fF | none | no value alone gives an edge |
| ss_n40c | parking distance | 14.1 mV | none | no value alone gives an edge |
| ss_n40c | fb capacitance | 33 fF | 0.381 | 12.6 fF |
| ss_n40c | converter current past rest | as sized | 1.49 | 1.49 times |
| sf_n40c | input node capacitance | 65.6 fF | 8.51 | up to 558 fF |
| sf_n40c | parking distance | 4.73 mV | 8.51 | up to 40.2 mV |
| sf_n40c | fb capacitance | 46.1 fF | 2.51 | up to 116 fF |
| sf_n40c | converter current past rest | as sized | 0.636 | down to 0.636 times |

ss_n40c is set by fb. Its charge (4.17 fC after extraction) is four times the input node's (0.96 fC), so no cut of the input node alone gives the edge, and fb would have to fall to 12.6 fF with its wiring, which leaves 0.3 fF beside its 12.3 fF of wiring, less than the first driver stage's gates alone. The converter's current past rest would have to rise by half at ss_n40c. The self-biased current already spreads about twelvefold from ff_85c to ss_n40c, and the supply current is 1.647 mA at ff_85c against the 2 mA bound, so raising it by half at ss_n40c needs either a bias that tracks the corners less or a larger transconductance at the same current. sf_n40c has room in every quantity. Because the model predicts no edge at ss_n40c and 1 GHz on the schematic as well, where the bench answers in 648 ps, these targets overstate what ss_n40c needs. They are the optimiser's first targets, to be confirmed on the extracted benches.

## The half_input_pair fault

With the four converter inputs at half width the equations give 3.55 to 3.94 mV over the 15 corners and the 40 samples on the schematic 3.86 and 3.96 mV. The whole sign-off of commit c5660ef measured 4.323 to 4.777 mV on the extracted cell, against 2.711 to 2.962 mV without the fault. All lie under the 5 mV bound, so the fault is not caught. Halving the inputs multiplies the sigma by 1.39 in the equations at tt_27c and by 1.61 in the sign-off's pair of figures there (2.962 and 4.777 mV), and 40 samples leave each sigma about 11 % uncertain. A catch at the 5 mV bound therefore needs the design at about 3.6 mV by the equations, or about 3.1 mV by the sign-off's ratio. With the inputs holding 85 % of the variance, that is inputs of about 0.5 to 0.9 times their present area, while their transconductance sets the converter's current, of which ss_n40c already needs half as much again. A design that meets every other row can catch the fault only if it finds the current at ss_n40c elsewhere than in the input pair's width, and the design is never made weaker to catch it.

## Dispersion at fs_85c

fs_85c sets its dispersion between the 20 mV, 100 MHz crossing and the 200 mV, 1 GHz one. The whole sign-off of commit c5660ef reads 368.8 ps there on the extracted cell, and the extracted bench of this run 369 ps (908 against 539 ps). The equations give 414 ps on the schematic (775 against 361 ps) against the bench's 239 ps. The systematic offset moves the 20 mV, 100 MHz crossing by about 48 ps per mV there. Its shift is 139 ps in the equations (+2.95 mV), 88 ps from the schematic trip search's +1.87 mV and 151 ps from the +3.20 mV that the whole sign-off of commit c5660ef reads on the extracted cell. Only 2 ps of shift fall on the 200 mV, 1 GHz case. The systematic offset therefore accounts for about 150 of the extracted 369 ps (40 %) and 88 of the schematic bench's 239 ps. The rest comes from the slow crossing itself: at 100 MHz the charge term is 238 ps against 71 ps at 200 mV and 1 GHz, and the driver 397 against 288 ps, because fb rises slowly through the first stage's switching point. The earlier figure of 451.8 ps (commit 2c9a241) belongs to the comparator before the resize and was not rerun.

## Delay under mismatch

At sf_n40c the equations give 309 ps of dispersion on the schematic, with the 20 mV, 100 MHz delay the least (249 ps) because of the shift. That delay falls by 40 ps per mV of offset below the systematic -14.2 mV, so a sample tripping about 2.3 mV lower (0.8 sigma) passes 400 ps. The mismatch study (study/mismatch.md) found 3 of 8 seeds at sf_n40c over 400 ps with the trip 16.3 to 17.6 mV below vth, in line with this. At ss_n40c the model predicts no 20 mV edge at 1 GHz even without mismatch, so it gives no dispersion there.
