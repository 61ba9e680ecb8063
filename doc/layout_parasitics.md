# Extracted delay of the threshold detector layout

The extracted netlist that the sign-off simulates adds to the schematic's delay in three ways: wiring capacitance on the fast nodes, coupling between the input and output of each inverting stage, and the resistances that Magic's extraction places between a device terminal and its wires. The reworked layout writer cuts the first two, and the third is set by how the extraction models the generated devices. The goal was an extracted delay within 1.25 times the schematic's at tt_27c, ss_n40c and sf_n40c, with ss_n40c answering. It is not met, and the figures below stand in signoff/pending as neetrip:layout:parasitic_delay.

## Delay before and after the rework

The delay is that of the detector testbench's 20 mV transients (a 40 mV sine about 0.9 V with vth at 0.92 V, the 1 nH and 2.5 pF load ladder, 5 ps print step and 15 ps internal step), from the input's rising crossing of vth to the load's rising crossing of vdd/2. At 100 MHz the first crossing is judged, and at 1 GHz the first and the third. A transient whose output misses an edge reads 3 ns and is flagged. CPU seconds are those of the one ngspice run of each case, model load included, with six runs side by side on the 8-core machine and nothing else running.

| Corner | Case | Schematic (ps) | First cut (ps) | Reworked (ps) | First cut / schematic | Reworked / schematic | CPU s schematic / first cut / reworked |
|---|---|---|---|---|---|---|---|
| tt_27c | 100 MHz | 362 | 669 | 595 | 1.85 | 1.65 | 3.0 / 8.7 / 8.4 |
| tt_27c | 1 GHz | 455 / 451 | 720 / 735 | 680 / 689 | 1.61 | 1.51 | 2.9 / 6.1 / 6.5 |
| ss_n40c | 100 MHz | 866 | 1403 | 1284 | 1.62 | 1.48 | 3.0 / 8.3 / 8.2 |
| ss_n40c | 1 GHz | 760 / 761 | no edge | no edge | | | 2.9 / 5.4 / 5.3 |
| sf_n40c | 100 MHz | 574 | 999 | 907 | 1.74 | 1.58 | 3.0 / 8.1 / 10.0 |
| sf_n40c | 1 GHz | 631 / 687 | no edge | no edge | | | 3.0 / 5.2 / 9.7 |

The first cut is the layout of commit 6e7145d (the layout writer unchanged since the first landing) and the reworked one that of commit 2c9a241. Both netlists were written by `signoff extract signoff/threshold_detector.toml threshold_detector` after `make views`, and the table was made by

```
neetrip delays specs/threshold_detector.yaml --netlist schematic=build/first_cut/schematic.spice \
    --netlist first_cut=build/first_cut/extracted.spice --netlist reworked=build/final/extracted.spice \
    --jobs 6 --work build/delays/compare --report build/delays/compare.md
```

with each netlist copied to the named file after its extraction. The schematic is the same netlist at both commits.

An extracted transient takes about 8 CPU seconds against 3 s on the schematic. The deck runs with KLU and a 15 ps internal step, and shorting every resistor of the extracted netlist did not shorten it (below), so the resistor network does not set the run time here. The sf_n40c runs of the reworked cell took about 10 s, and the cause was not looked into. The whole detector testbench, as the sign-off runs it, costs about the same on both layouts: its tt_27c and sf_n40c decks (the sign-off's run.sp of each corner with the cells.spice that it includes replaced by the first-cut or the reworked netlist, each run alone on one core under `taskset`) took 55.6 and 61.0 CPU seconds on the first cut and 58.2 and 88.5 s on the reworked cell, so the rework does not shorten CI.

## Net report

`neetrip parasitics specs/threshold_detector.yaml --extracted PATH --schematic PATH` made both tables. The device capacitance comes from an operating point of the schematic at tt_27c with vin at rest (0.9 V) and vth at 0.92 V.

| Net | Wiring, first cut (fF) | Wiring, reworked (fF) | Devices (fF) | Largest coupling, reworked | Largest R between terminals, reworked (ohm) |
|---|---|---|---|---|---|
| cin | 31.0 | 18.3 | 42.0 | vh 5.3 fF, fb 2.9 fF | 1773 |
| fb | 15.6 | 11.1 | 18.0 | cin 2.9 fF | 1782 |
| d1 | 6.6 | 5.1 | 18.9 | d2 0.9 fF | 1934 |
| d2 | 10.0 | 7.8 | 43.7 | d3 1.3 fF | 2095 |
| d3 | 15.6 | 12.2 | 82.2 | d4 1.9 fF | 3060 |
| d4 | 26.5 | 20.9 | 177.0 | d5 2.7 fF | 3062 |
| d5 | 46.1 | 39.2 | 327.3 | out 5.9 fF | 3067 |
| out | 55.3 | 54.0 | 140.7 | d5 5.9 fF | 63 |
| vh | 57.9 | 45.4 | 226.8 | vbias 8.3 fF, cin 5.3 fF | 259 |
| vl | 41.1 | 36.4 | 136.5 | vbias 5.1 fF | 113 |
| vbias | 42.1 | 30.4 | 342.5 | vh 8.3 fF | 3065 |
| vin | 12.9 | 10.0 | 74.3 | cin 1.7 fF | 1775 |
| vth | 12.3 | 8.0 | 70.2 | vbias 1.6 fF | 1775 |

The cin to fb coupling fell from 5.5 fF to 2.9 fF. vdd holds 5,627 resistors over 297 fragment nodes and vss 1,812 over 153 (5,419 and 1,818 before). Of the vdd resistors, 3,579 exceed 10 kohm (`awk '$1 ~ /^Rw/ && $2 ~ /^vdd/ && $4 > 1e4' build/final/extracted.spice | wc -l`), a mesh between the fragments that no strap of the writer removes.

## Attempts

Each step was a working-tree change between commits 6e7145d and 2c9a241, built with `make views`, extracted with `signoff extract` and measured with `neetrip delays specs/threshold_detector.yaml --corners tt_27c` against the schematic. The figures are the 100 MHz delay and the later of the two 1 GHz delays at tt_27c.

| Step | Change | 100 MHz (ps) | 1 GHz (ps) | Kept |
|---|---|---|---|---|
| | first cut | 669 | 735 | |
| 1 | metal1 of the V-I and comparator devices over 40 % of each finger | 655 | 722 | yes |
| | driver stages 4 to 6 in fingers of 4 um instead of 8 um (a sizes change, 35 % more CPU per transient) | 639 | 705 | no |
| 2 | gate and drain wires of each inverting stage 1.2 um apart within a column, and their tracks never side by side | 646 | 716 | yes |
| | gate contact of the multi-finger stage devices taken on the side away from the drain strap | | | no, LVS failed (a source strap was left unjoined) |
| 3 | tails between the branches, vh and vl on 1 um wires | 645 | 714 | order kept, width dropped in step 7 |
| | one continuous via2 along each supply rail instead of separate blocks (868 fewer resistors) | 655 | 738 | no |
| 4 | the pair rule also across the boundary of two columns | 633 | 704 | yes |
| 5 | contacts of the V-I and comparator devices over half of each finger | 620 | 702 | yes |
| 6 | tracks packed by span, so that the channel is as tall as its busiest stretch | 611 | 695 | yes |
| 7 | vh and vl back on 0.38 um wires, which lowers the channel | 599 | 691 | yes |
| 8 | metal1 of driver stages 1 to 5 over half of each finger | 593 | 687 | yes |
| | contacts of driver stages 1 to 5 over 60 % of each finger | 590 | 688 | no, the gain is within the noise of the solver and the real device loses contacts |
| 9 | short contacts only on fingers of 4 um and more (the half-width input pair of the half_input_pair fault has 2 um fingers, where two straps no longer fit) | 595 | 689 | yes, the committed layout |

## What limits the delay

`neetrip whatif OUT --short NETS` copies the extracted netlist with the resistors of the named nets replaced by 1 mohm (`--below OHM` keeps those above a value), and `--drop NETS` or `--drop-pair A-B` removes capacitors. Each copy of the reworked netlist below was made so and run by `neetrip delays specs/threshold_detector.yaml --netlist extracted=build/final/extracted.spice --netlist NAME=build/whatif/NAME.spice ... --jobs 8 --work build/whatif/runs --report build/whatif/delays.md`.

| Copy | Edit | tt_27c 100 MHz (ps) | tt_27c 1 GHz (ps) | ss_n40c 100 MHz (ps) | ss_n40c 1 GHz | sf_n40c 100 MHz (ps) | sf_n40c 1 GHz |
|---|---|---|---|---|---|---|---|
| extracted | none | 595 | 689 | 1284 | no edge | 907 | no edge |
| no_resistance | every resistor shorted | 491 | 556 | 1134 | no edge | 772 | no edge |
| no_capacitance | every capacitor removed | 452 | 569 | 1022 | 927 ps | 702 | 838 ps |
| no_core_capacitance | capacitors of cin and fb removed | 518 | 619 | 1124 | no edge | 828 | no edge |
| no_driver_capacitance | capacitors of d1 to d5 removed | 524 | 635 | 1163 | no edge | 770 | 934 ps |
| no_converter_capacitance | capacitors of vh, vl, vbias, vin and vth removed | 583 | 675 | 1251 | no edge | 888 | no edge |
| no_stage_coupling | capacitors between the gate and drain nets of each inverting stage removed | 536 | 644 | 1169 | no edge | 823 | 944 ps |
| no_supply_resistance | every vdd and vss resistor shorted | 557 | 638 | 1219 | no edge | 848 | no edge |
| no_supply_under_10_ohm | vdd and vss resistors under 10 ohm shorted | 594 | 687 | 1283 | no edge | 906 | no edge |
| no_driver_resistance | resistors of d1 to d5 and out shorted | 539 | 629 | 1221 | no edge | 845 | no edge |
| no_signal_under_10_ohm | resistors under 10 ohm on every signal net shorted | 529 | 675 | 1274 | no edge | 896 | no edge |

The schematic gives 362 ps at tt_27c and 100 MHz, and the goal of 1.25 times is 452 ps. Only the copy without any capacitor reaches it, and that copy keeps every resistor. Without any resistor the delay is still 1.36 times the schematic's. So neither part alone can be routed away, and at ss_n40c no single group of nets restores the 1 GHz edge; only the copy without any capacitor answers there.

Most of what remains lies inside the generated devices, where the writer has no wire to move.

- Gate terminals. The extraction joins each finger's gate terminal to its contacts through one resistor, 1.77 kohm for a 4 um finger and 3.06 kohm for an 8 um finger (the largest terminal-to-terminal resistance of vin, cin and of d3 to d5 in the net report). The difference, 1.29 kohm for 4 um, is the whole finger's length of poly at about 48 ohm per square and 0.15 um, so the gate is modelled as driven from one end rather than distributed. Shorting the resistors of d1 to d5 and out, these links among them, saves 56 ps at tt_27c. Narrower driver fingers shorten them but add devices and CPU time (step 2 of the attempts table), and the finger count is a sizing choice.
- Supply resistance. Shorting the supply resistors under 10 ohm, most of them metal straps and rail segments, changes nothing (594 ps), while shorting all of them saves 38 ps. What costs delay is the resistance that the extraction places between the device terminals and the metal, so wider rails would not help.
- Finger-to-finger coupling. In a Magic extraction of a single 2-finger nfet of 4 um fingers drawn by the kit's generator with full contacts, adjacent source and drain columns couple by 0.61 fF, about 0.15 fF per um of finger. On a stage's output that capacitance is charged on every edge. The rework shortened the contacts and metal of the devices whose drains drive a fast node (cin's coupling to vh fell from 10.8 to 5.3 fF). The rest follows the device widths.

The single-device figure came from this Magic script, run in a scratch folder with `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`:

```
drc off
snap internal
set c [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 2 guard 1]
load $c
select top cell
extract all
ext2spice cthresh 0
ext2spice -o tdev.spice
quit -noprompt
```

It printed 0.61478 fF between each drain column and each neighbouring source column, and 0.059 fF between the gate and each column.

## Consequences

At ss_n40c and sf_n40c the trial sizes answer 20 mV at 1 GHz on the schematic only after the input has fallen back below vth (760 ps and 687 ps, more than half a period), and the extracted capacitance alone removes the edge. A layout cannot recover that margin, so it has to come from the sizes. The optimiser's margin for extraction (20 % in the architecture) is too small for this layout, because the extracted delay is 1.48 to 1.65 times the schematic's at 100 MHz. A margin of this size, or a sizing that is simulated on an extracted netlist, is needed before the binding delay and dispersion rows can pass at the cold corners.
