# V-I converter over the corners and the common mode

The V-I converter is the self-biased inverter pair of the threshold detector (README, Design). The threshold inverter (mp_ref, mn_ref) drives vbias, vbias drives both tails, and the signal inverter (mp_sig, mn_sig) sources its output current into the comparator input. As in "A Low-Complexity CMOS Receiver for UWB signals" (Gonzales Huamán, Delft University of Technology, 2017), section 4.1.1, the loop settles vbias so that the tails work in the linear region. This report uses the equations and the bench of `neetrip equations vi` (README, V-I converter equations) to answer two questions that the first cut left open. Why does the current spread so far over the corners? What stops the converter at 0.6 V of common mode at ss_n40c?

Every equation figure below comes from the run of `neetrip equations vi specs/threshold_detector.yaml --jobs 3` at commit 6b1ea90, on tables made by `neetrip characterise specs/threshold_detector.yaml --finger-width 4,8,9.5` from the same code. That run put 914 of its 918 figures within 1.5 times the V-I bench at tt_27c, ss_n40c and ff_85c. The detector figures (delay, dispersion, trip point and supply current) are schematic runs of `neetrip study`, in study/common_mode.md for the committed sizes and in study/input_stage/ for the changed input stage. None of the figures here comes from the extracted cell.

## What sets the current spread

The signal and threshold inputs share one gate voltage per inverter. The gate drive of the PMOS input plus that of the NMOS input is therefore fixed by the tail nodes alone, at vh - vl. Less the two thresholds, this leaves the sum of the two input overdrives, vh - vl - vtn - |vtp|. The tails are in the linear region and take only 0.13 to 0.22 V of the supply (vdd - vh + vl). The inputs get the rest, so the converter draws the current that an inverter draws at its own switching point. That current is set by the supply less the two thresholds, not by any bias current.

| Corner | Tail drop (V) | mp_sig overdrive (V) | mn_sig overdrive (V) | Sum (V) | gm/ID mp_sig, mn_sig (1/V) | PMOS tail (uA) | Comparator at rest (uA) | Detector supply at idle, schematic (mA) |
|---|---|---|---|---|---|---|---|---|
| ss_n40c | 0.165 | -0.013 | -0.079 | -0.092 | 19.1, 23.9 | 51.4 | 26.0 | 0.075 |
| sf_n40c | 0.220 | -0.018 | -0.078 | -0.096 | 19.1, 23.7 | 53.1 | 44.7 | 0.114 |
| tt_n40c | 0.165 | +0.045 | -0.041 | +0.004 | 16.4, 20.3 | 148.8 | 55.4 | 0.194 |
| fs_n40c | 0.125 | +0.096 | -0.011 | +0.085 | 13.4, 17.8 | 293.2 | 66.8 | 0.327 |
| ff_n40c | 0.188 | +0.112 | -0.013 | +0.099 | 12.4, 17.0 | 383.7 | 120.0 | 0.478 |
| ss_27c | 0.140 | +0.097 | +0.033 | +0.130 | 11.5, 15.2 | 302.5 | 68.0 | 0.356 |
| sf_27c | 0.191 | +0.100 | +0.036 | +0.136 | 11.3, 14.5 | 339.8 | 99.5 | 0.442 |
| tt_27c | 0.150 | +0.154 | +0.065 | +0.219 | 9.4, 12.7 | 548.3 | 112.5 | 0.635 |
| fs_27c | 0.125 | +0.199 | +0.084 | +0.283 | 8.2, 11.6 | 744.2 | 125.0 | 0.821 |
| ss_85c | 0.132 | +0.183 | +0.122 | +0.305 | 8.0, 10.9 | 647.8 | 110.7 | 0.730 |
| ff_27c | 0.175 | +0.225 | +0.089 | +0.314 | 7.4, 10.4 | 940.0 | 186.4 | 1.084 |
| sf_85c | 0.178 | +0.194 | +0.127 | +0.321 | 7.7, 10.2 | 747.4 | 150.5 | 0.895 |
| tt_85c | 0.146 | +0.244 | +0.149 | +0.393 | 6.7, 9.3 | 984.6 | 163.4 | 1.109 |
| fs_85c | 0.144 | +0.276 | +0.150 | +0.426 | 6.2, 9.1 | 1098.8 | 175.1 | 1.215 |
| ff_85c | 0.174 | +0.319 | +0.168 | +0.487 | 5.5, 7.8 | 1431.4 | 239.9 | 1.614 |

These are figures at 0.9 V of common mode and at rest. The rows are sorted by the overdrive sum, and the current follows it. Over the 15 corners the sum runs from -0.09 V to +0.49 V, so the inputs move from weak inversion (gm/ID near 20 to 24 /V) to strong inversion (5 to 8 /V). The PMOS tail current goes from 51 uA to 1431 uA, a factor of 28. Temperature alone moves the sum by 0.39 V at tt, from +0.004 V at -40 C to +0.393 V at 85 C, because both thresholds fall as the die warms. The process corner moves it by about 0.18 V at each temperature (ss to ff). At the cold slow corners the inputs sit below threshold, and there the current grows exponentially with the sum.

The rest of the block's supply adds to this. The feedback inverter of the comparator also rests at its own switching point. It draws 26 uA at ss_n40c and 240 uA at ff_85c (the table above, checked against the bench within 0.6 %). The idle supply of the detector on the schematic spreads from 0.075 mA to 1.614 mA, a factor of 21. The spread is therefore not a property of the tails' sizes. Wider tails would only narrow the 0.13 to 0.22 V that they take. With the PMOS tail twice as wide (256 um), the equations' tail current rose 22 % at ff_85c and 7 % at ss_n40c (a screen of the tool's functions on a scratch sizes file, not kept), so the spread grew. Any remedy has to give the inputs a gate drive that does not depend on the two thresholds. That means a bias reference, which the self-biased structure gives up on purpose.

## What stops the converter at 0.6 V at ss_n40c

| Corner, common mode | vbias (V) | vh (V) | vl (V) | mp_sig, mn_sig overdrive (V) | PMOS tail (uA) | gm (uS) | rout (kohm) | Zero-current input less vth (mV) | Detector trip less vth (mV) | Detector delay at 20 mV (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_n40c, 0.6 V | 0.985 | 1.466 | 0.000 | -0.121, -0.192 | 4.7 | -79 | 166 | +13.41 | +15.58 | no edge |
| ss_n40c, 0.9 V | 0.681 | 1.793 | 0.157 | -0.013, -0.079 | 51.4 | -901 | 16.6 | -5.39 | -5.08 | 0.867 |
| ss_n40c, 1.0 V | 0.613 | 1.799 | 0.287 | -0.105, -0.133 | 9.0 | -178 | 84.9 | -10.64 | -9.07 | no edge |
| tt_27c, 0.6 V | 1.085 | 1.397 | 0.000 | -0.007, -0.117 | 59.3 | -773 | 12.4 | +22.80 | +23.82 | no edge |
| tt_27c, 0.9 V | 0.730 | 1.751 | 0.101 | +0.154, +0.065 | 548.3 | -5240 | 2.18 | -5.62 | -5.43 | 0.455 |
| ff_85c, 0.6 V | 1.194 | 1.340 | 0.002 | +0.130, -0.052 | 298.6 | -2420 | 2.83 | +48.20 | +47.02 | no edge |

At 0.6 V the NMOS inputs see their gate at 0.6 V and their source at vl, and vl cannot fall below vss. With vtn near 0.79 V at ss_n40c, mn_ref and mn_sig are off (overdrive -0.19 V, gm/ID 30 /V). The threshold inverter can balance only where its PMOS is starved as well, so the loop raises vbias to 0.985 V. The PMOS tail then has 0.815 V of gate drive, below its own threshold, and drops out of the linear region. It takes 0.33 V of the supply, and the PMOS inputs fall to -0.12 V of overdrive. The whole converter runs on 4.7 uA, a tenth of its current at 0.9 V. The headroom table flags every one of its six devices below a tenth of its nominal current. Its transconductance falls from 901 uS to 79 uS.

Two effects then stop the detector. First, the output is held by the comparator near 0.80 V while vbias sits at 0.985 V. The signal inverter gives no current only when its output is at vbias, so at vin = vth the converter still sources current into the comparator. The equations put the zero-current input 13.4 mV above vth, against a detector trip 15.6 mV above vth. A 20 mV overdrive is left with about 5 mV to act on. Second, the 79 uS turns those 5 mV into about 0.4 uA, too little to move the comparator input within the 3 ns window. The same holds at every corner at 0.6 V. The zero-current input lies 9.6 to 80.2 mV above vth there, because vbias rises above the comparator's rest voltage as the NMOS inputs turn off. The 1.0 V case is the mirror image, with the PMOS inputs off, vbias low and the zero-current input 7.5 to 18.5 mV below vth.

The zero-current input of the converter alone tracks the detector's own trip point closely. At 0.9 V the two differ by -0.95 to +1.11 mV over the 15 corners, and at 1.0 V by -0.13 to +1.57 mV. At 0.6 V they differ by -11.3 mV (fs_85c) to +2.9 mV. The systematic offset of the detector is therefore the converter's offset, vbias against the comparator's rest voltage, divided by the signal inverter's gain. This is the mechanism that the thesis traces to the unequal loading of the two inverters (section 5.1.2).

## Changes to the input stage

A change must let one input type carry the converter when the other is off, without a bias reference. Sizes alone were tried first, at ss_n40c only. Each was a `neetrip study` run at 0.6, 0.9 and 1.0 V, and each report in study/input_stage/ names its command.

| Sizes file | Change | ss_n40c at 0.6 V | ss_n40c at 0.9 V | ss_n40c at 1.0 V |
|---|---|---|---|---|
| nmos_inputs_56um | mn_ref and mn_sig at 56/0.15 um | no edge, trip +8.28 mV | 0.910 ns, 324 ps | no edge |
| nmos_inputs_112um | mn_ref and mn_sig at 112/0.15 um | no edge, trip +6.08 mV | no 1 GHz edge | no edge |
| nmos_inputs_112um_long | mn_ref and mn_sig at 112/1 um | 1.841 ns, 1190 ps | 1.442 ns, 731 ps | no edge |

Wider or longer NMOS inputs add current at 0.6 V. Their capacitance on cin and vl slows 0.9 V more than they help 0.6 V. They leave the PMOS tail starved, because vbias still rises once the NMOS inputs are weak.

The smallest change that worked keeps both inverters and the self-biased tails and adds one NMOS load on each output, gate on vbias and source at vss. mn_ref_load is 16/1 um (2 fingers) on vbias and mn_sig_load is 19/1 um (2 fingers) on cin (study/input_stage/nmos_loads.yaml; the sizes reader accepts such a pair as LOADS in neetrip/circuit.py). At 0.6 V the load on vbias lets the threshold inverter balance with its NMOS off, so vbias settles at 0.79 V instead of 0.985 V. The PMOS tail stays in the linear region, and the PMOS inputs carry the converter. The load on cin matches it on the signal side. It is 19/16 times wider, which pulls the zero-current input below vth. That ratio was chosen among 2/2, 7/7, 6/7, 12/13, 12/14, 16/18, 16/19 and 24/26 um, each run at ss_n40c on a scratch netlist that named the two loads outside the tool, before the sizes reader took them. Those runs were not kept. Only 16/19 um answered 20 mV at 1 GHz at 0.6 V. That case needs both the current and a trip about 5 mV or more below vth, as the committed design does at 0.9 V.

The equations, run as `neetrip equations vi specs/threshold_detector.yaml --sizes study/input_stage/nmos_loads.yaml --jobs 3 --work build/equations/nmos_loads --out build/equations/nmos_loads.md` at commit 6b1ea90, put 1129 of 1134 figures within 1.5 times the bench. The five others are a near-zero output current (1.26 against 0.53 uA) and zero-current input (0.42 against 0.18 mV) at tt_27c, 0.6 V, two NMOS tail overdrives within 0.3 mV of zero, and cout at 100 MHz at ff_85c, 0.6 V (0.26 against 0.07 fF).

| Corner, common mode | vbias (V) | vh (V) | PMOS tail (uA) | gm (uS) | Zero-current input less vth (mV) | Detector trip less vth (mV) | Detector delay at 20 mV (ns) |
|---|---|---|---|---|---|---|---|
| ss_n40c, 0.6 V | 0.791 | 1.605 | 156.3 | -1440 | -5.92 | -5.82 | 0.862 |
| ss_n40c, 0.9 V | 0.668 | 1.793 | 52.5 | -842 | -8.33 | -8.08 | 0.795 |
| ss_n40c, 1.0 V | 0.602 | 1.799 | 9.1 | -161 | -13.47 | -11.92 | no edge |
| ff_85c, 0.6 V | 1.018 | 1.452 | 1116.6 | -4390 | +17.19 | +17.53 | no edge |
| ff_85c, 0.9 V | 0.767 | 1.699 | 1479.9 | -8350 | -9.40 | -8.53 | 0.382 |

The change was run at the 15 corners and three common modes on the schematic with `neetrip study specs/threshold_detector.yaml --sizes study/input_stage/nmos_loads.yaml --vcm 0.6,0.9,1.0 --jobs 5 --work build/study/nmos_loads --report study/input_stage/nmos_loads.md`. The table counts the corners that meet the four binding rows that the study simulates (delay at 20 mV, dispersion, supply current, toggling at 500 MHz), against study/common_mode.md for the committed sizes.

| Common mode | Committed sizes | With the NMOS loads | Corners that fail with the loads |
|---|---|---|---|
| 0.6 V | 0 of 15 | 10 of 15 | tt_85c (531 ps), ff_27c (676 ps), sf_85c (474 ps), ff_85c and fs_85c (no edge, trip +17.53 and +7.72 mV) |
| 0.9 V | 15 of 15 (worst 0.867 ns, 324 ps, 1.710 mA) | 15 of 15 (worst 0.795 ns, 274 ps, 1.797 mA) | none |
| 1.0 V | 11 of 15 | 8 of 15 | ss_n40c, ff_n40c, ff_27c, ff_85c and sf_85c (no edge), sf_n40c (536 ps), sf_27c (487 ps) |

At 0.9 V every corner still passes on the schematic, and the delay at 20 mV at ss_n40c falls from 0.867 to 0.795 ns. The trip moves 2 to 7 mV further below vth at every corner, to -11.98 to -3.98 mV. sf_n40c loses its 1 GHz toggle, which is a stretch row. At the hot corners at 0.6 V, vbias stays 0.09 to 0.14 V above the comparator's rest voltage (1.025 against 0.878 V at ff_85c), so the zero-current input stays 5.1 to 17.2 mV above vth at tt_85c, ff_27c, ff_85c, sf_85c and fs_85c. At 1.0 V vbias is low and the loads carry little (1.3 and 1.6 uA at ss_n40c), so they do not help the starved PMOS inputs, and the extra 19/16 sink on cin only moves the trip further below vth. The candidate's offset sigma, its phase margin and its extracted layout were not run.

The changed plan was reviewed by a reader who had no part in it, with the runs and the omissions that doc/design_review.rst lists under Input-stage review. Under mismatch the pair fails the 20 mV case at 1 GHz in 5 of 8 fixed-seed samples at ss_n40c and at sf_n40c at 0.6 V. Half of its 0.9 V offset shift comes from the loads themselves and half from the 19/16 skew. No fixed skew closes the 23 mV spread of its 0.6 V offsets over the corners. The same loads with their source on vl restore the 0.9 and 1.0 V offsets but fail mismatch as badly at 0.6 V.

The change is not taken into the central cell. It turns 0.6 V from no passing corner into ten, and 0.9 V still passes at all 15 corners on the schematic, which is the condition for changing the cell. It also turns three more corners at 1.0 V into failures, moves the 0.9 V offset away from the stretch row and fails most mismatch samples at the cold slow corners at 0.6 V. Its extracted behaviour is unknown. signoff/pending keeps neetrip:design:common_mode_range with these figures.
