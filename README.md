# neetrip

neetrip sizes, lays out and signs off `threshold_detector`, a fast continuous-time threshold comparator on SKY130. The cell is the threshold detector of an IR-UWB receiver that times the first path of a pulse for ranging. It follows "A Low-Complexity CMOS Receiver for UWB signals" (Gonzales Huamán, Delft University of Technology, 2017), sections 4.1.1 and 5.1.

## Design

The cell is drawn flat and contains three stages.

1. A self-biased inverter-based V-I converter of the Bazes type. Two CMOS inverters share a PMOS tail and an NMOS tail, and the output of the threshold inverter (vbias) drives both tail gates. The output current of the signal inverter drives the comparator.
2. A current comparator of the Traff type with resistive feedback. An NMOS and a PMOS source follower in push-pull hold the input node and are driven from it through the feedback inverter. An always-on MOS device from the feedback inverter's output back to the input node holds that node at the inverter's switching point at rest.
3. A tapered inverter driver into the load of the thesis testbench (table 5.1), which is a 1 nH bond wire, a 4 mm trace and a 2.5 pF switch input. The driver sees about 3.75 pF behind 1.5 nH. The load is placed in the testbenches and never in the cell.

Only `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` are used, at vdd = 1.8 V. The schematic is a flat SPICE netlist with one line per device giving the total width and the finger count.

The threshold drives the inverter that sets vbias, and the signal drives the inverter whose current goes to the comparator. With the signal on the bias inverter the tails would have to move before the output current could, which the starting designs found slower and more dispersive. The always-on feedback pair (an nfet of 0.42/0.3 um with its gate at vdd beside a pfet of 1/0.15 um with its gate at vss) holds the comparator input at the feedback inverter's switching point at rest, so a small overdrive does not have to slew that node off a follower's conduction edge. The pfet carries the current where the nfet alone is nearly off (fs corners).

The trial sizes in designs/threshold_detector/sizes.yaml were chosen without the optimiser. The V-I converter and the comparator follow the fourth trial sizing that the design started from (tails of 128 um, PMOS inputs of 48 and 52 um in 4 um fingers, NMOS inputs of 16 um, a feedback inverter of 8/4 um and followers of 4/2 um, PMOS/NMOS). The driver has six stages from 4/2 um to 160/72 um. With a last stage of 360/160 um, a `neetrip study` run at ff_n40c (made on those sizes, whose report was replaced when the sizes changed) saw the load swing from -1.3 V to 2.4 V and cross vdd/2 twice on each rising edge, so the weaker stage, whose output resistance damps the 1.5 nH and 3.75 pF load, was kept.

| Port | Direction | Function |
|---|---|---|
| vin | input | signal, common mode 0.6 V to 1.0 V (0.9 V in every testbench) |
| vth | input | threshold, a DC voltage |
| out | output | high while vin is above vth |
| vdd | supply | 1.8 V |
| vss | supply | ground and substrate tie |

## Build and test

On a fresh machine:

```
make
make test
```

| Target | Action |
|---|---|
| `make`, `make views` | Creates .venv with `python3 -m venv`, installs the package with its test extra and writes the views of designs/threshold_detector/sizes.yaml and the testbenches of specs/threshold_detector.yaml. The netlist, the Magic script and the LEF go to build/views, Magic writes the GDS to build/gds, and the testbenches go to build/benches. |
| `make test` | Runs pytest in the virtual environment. |
| `make update-views` | Builds the views and copies the netlist, the Magic script and the LEF into designs/threshold_detector/ and the testbenches into benches/, where the sign-off compares them with the built ones. |
| `make signoff` | Builds the views and runs the whole sign-off. |
| `make clean` | Removes build/. |

SIZES selects another sizes file, SPEC another specification, and PYTHON selects the interpreter that the virtual environment is made from.

`neetrip study SPEC` runs the detector on the schematic at chosen corners (`--corners`), common modes (`--vcm 0.6,0.9,1.0`) and mismatch seeds (`--seeds 1-8`), one ngspice run with one thread per point, and writes a Markdown table (`--report`). With `--trip-at MV` each point is run a second time with the threshold source moved so that the trip point lies MV from vth, which shows the delay of a part whose offset sits there. The reports in study/ and study/attempts/ were made this way and name their command. Delays are taken at the load capacitor with the 3 ns window and the edge attribution of neetrip/edges.py, and a transient whose output misses or adds an edge reads 3 ns with a flag.

## Layout

The layout writer (neetrip/layout.py) emits designs/threshold_detector/threshold_detector.tcl, which Magic runs to write the GDS and the LEF. A first Magic pass draws each distinct device with the PDK's generator and the writer reads the drawn rectangles, so every wire is computed from generated geometry, and the script stops if a generator later draws a different outline. The PMOS row sits in one n-well above the NMOS row, the columns run from the V-I tails to the last driver stage, and the driver is nearest the out pin. Source and drain fingers are joined on metal2, gates on metal1, and each net has one metal3 vertical per column. A p-tap ring around the cell and an n-tap ring around the n-well are strapped on li1 and metal1 and tied to vss and vdd. The ports are labelled on metal3 at the cell edge.

The common-centroid input pair with dummies and the guard-ring check are not built yet and stand in signoff/pending.

The Python packages (numpy, scipy, jinja2, pyyaml and pytest) come from PyPI. Everything else is the machine's: ngspice, Magic, Netgen, KLayout, OpenVAF, the sky130A PDK under PDK_ROOT and `signoff`.

## Testbenches

The sign-off runs two short testbenches on the extracted cell. `neetrip benches specs/threshold_detector.yaml` renders them from the conditions of the specification into build/benches, and `make update-views` copies them to benches/, where the rebuilt check holds the committed decks equal to the built ones. Neither deck holds models, a temperature or the cell, because the sign-off supplies them.

| Testbench | One run contains | Figures printed |
|---|---|---|
| detector | the supply current at four DC inputs (100 mV and 20 mV either side of vth), a rising and a falling trip search, 12 delay transients (overdrives of 20, 50, 100 and 200 mV at 100 MHz, 600 MHz and 1 GHz) and the 500 MHz and 1 GHz toggle transients, all with the load ladder | static_current_ma at each input point, systematic_offset_mv, and through the post script delay_20mv_ns (five values), dispersion_ps, range_error_cm, energy_pj, toggle_500mhz and toggle_1ghz |
| offset | a rising and a falling trip search with the sample's mismatch | offset_mv |

### Trip search

The trip point is the input at which out crosses vdd/2, the mean of a rising and a falling search. Each search steps vin in 1 mV levels from 30 mV on the far side of vth, then in 0.05 mV levels over the 1 mV either side of the first coarse crossing. The levels are a staircase in a transient (a unit staircase from a B source, scaled by a controlled source), each level reached in 0.5 ns and held for 5 ns with time steps of at most 2.5 ns, and out is read at the end of each hold. The staircase is a smooth function of time instead of a PWL source, because every PWL corner is a breakpoint that cuts the time step, and a sample at tt_27c took 21.6 s with PWL steps and 7.6 s with the smooth ones, to the same offset. The crossing is interpolated between the two settled levels around it, as a DC sweep's measure would be.

A DC sweep was the first form. At the -40 C corners of the tt, ff, sf and fs models (and at ff up to about 10 C) Newton failed at nearly every sweep point, on the schematic and on the extracted cell. In a probe a lone L = 0.15 um nfet with its gate above 1.5 V and a 1 Mohm load failed the same way at ff_n40c, and converged at 27 C, at L = 0.5 um or with a 1 kohm load, so the saturated driver stages are the likely cause. On the schematic gmin stepping recovers each point in milliseconds, but on the extracted cell gmin stepping failed and source stepping took about 2 s a point, so one offset sample at sf_n40c took minutes. The transient's own time steps converge there. tests/test_staircase.py compares the staircase with the DC sweep on the schematic at tt_27c and sf_n40c, where both must agree within one fine step (0.05 mV). On the extracted cell at tt_27c with mismatch seed 1 the staircase gave -3.9745 mV and the DC sweep -3.975 mV. At sf_n40c with the same seed a PWL staircase with 0.1 ns edges and 1 ns steps gave -7.877 mV and the smooth one -7.851 mV. These were single ngspice runs of decks assembled by hand from the sign-off's run folder, which are not committed.

A trip point more than 30 mV from vth leaves the coarse staircase without a crossing, so its measure fails and the run is void, and the row fails instead of reading a figure.

### Transients

The sine of each transient starts from rest at its zero phase 0.2 ns after the DC operating point. The print step is 5 ps and the internal step at most 15 ps. On the extracted cell at tt_27c an internal step of at most 15 ps moved the 20 delays by 0.6 to 1.8 ps (all earlier) and the dispersion from 115.42 ps to 115.17 ps against a 5 ps step, and cut the deck from 323 s to 259 s (one run each, side by side with the sign-off's fault runs, so the times are loaded ones). A delay case stops half an input period after its last judged cycle plus the 3 ns search window, so that the fall of the last cycle is seen. A toggle case stops half a period after the rising crossing that closes its fifth judged period. The deck writes v(vin) and v(load) of each transient with `wrdata`, and the post script (`python -m neetrip.post`) finds the crossings with the window and the edge attribution of neetrip/edges.py. A transient whose output misses or adds an edge, is not low at rest or switches before the input prints the 3 ns window for each of its delays and counts in flagged_transients. The post script computes every figure before it prints the first, so a missing or garbled waveform or log prints nothing and exits non-zero, and the run fails.

Both decks set `.option klu`. On the first-cut extracted cell an 8.2 ns transient at tt_27c took 44 s with the default sparse solver and 20 s with KLU and gave the same delay to 0.1 ps (one ngspice run each, a hand-written deck, not committed).

## Sign-off

`signoff` is a tool that the project needs. It is on this machine's PATH and is not installed by the project. The sign-off is

```
signoff run signoff/threshold_detector.toml
```

and its report is written to build/signoff/threshold_detector/report.json. The sign-off judges the views that `make views` has just built in build/, so a planted fault that edits the sizes or a writer reaches the judged layout and netlist, and its rebuilt check holds the committed copies in designs/threshold_detector/ equal to them. The last line printed is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN exits 0 and means that every failing item is listed in signoff/pending, the one list of what is not met or not built. SIGNOFF FAIL exits 1 and SIGNOFF ERROR exits 2. No release is cut while signoff/pending holds a row.

## Sign-off figures

The rows, bounds and corners are locked in signoff/threshold_detector.limits.toml. Every binding row must hold on the extracted netlist at all 15 corners (tt, ss, ff, sf and fs at -40, 27 and 85 C). The offset row is judged on 40 fixed-seed mismatch samples at tt_27c, ss_n40c, sf_n40c and ff_85c. The stretch rows are printed and gate nothing. Each figure entered below names the CI run whose report.json it comes from.

| Row | Bound | Worst figure | Corner | Run |
|---|---|---|---|---|
| delay_20mv | at most 1.5 ns | not measured, the detector bench is not built yet | | |
| dispersion | at most 400 ps | not measured, the detector bench is not built yet | | |
| offset_sigma | at most 5 mV | not measured, the offset bench is not built yet | | |
| supply_current | at most 2 mA | not measured, the detector bench is not built yet | | |
| toggle_500mhz | 1 | not measured, the detector bench is not built yet | | |
| area | at most 5000 um2 | 1768.9 um2 | | CI run of commit 44b26db on a clean clone |

The extracted cell holds 190 transistors, one per finger, as `signoff extract` writes it.

The same rows were simulated on the schematic (not the extracted cell) with `neetrip study` at 0.9 V of common mode, in study/common_mode.md. There the worst delay at 20 mV is 0.867 ns (ss_n40c), the worst dispersion 324 ps (fs_85c), the largest static current 1.710 mA (ff_85c, 100 mV above vth), and both toggle figures are 1 at every corner. These are no sign-off figures, and the same report shows the failures at 0.6 V and 1.0 V that signoff/pending lists.

## CI budget

CI runs `bash .ci/run` in a fresh clone and must end within 60 minutes on two cores. The script checks the tools and PDK_ROOT, installs make, python3-venv and time from Debian, builds the virtual environment, runs `make test` and `make views`, and then runs the whole sign-off. It prints the wall seconds of each check from report.json, the CPU seconds of the whole sign-off, signoff/pending and the wall time of each stage. CI fails when a test fails or none is collected, when a build fails, and when the sign-off exits non-zero. A guard stops the sign-off if it would run past the 60 minutes.

The checks run side by side, so report.json records wall seconds for each check and CI measures CPU seconds for the whole sign-off only.

The table comes from the CI run of commit 44b26db on a clean clone with 8 cores. No bench runs yet, so these times do not yet include the detector and offset benches that dominate the budget.

| Check | Wall seconds | CPU seconds |
|---|---|---|
| lock | 0.1 | not recorded per check |
| drc | 7.4 | not recorded per check |
| lvs | 2.5 | not recorded per check |
| pex | 7.2 | not recorded per check |
| lef | 0.3 | not recorded per check |
| spec | 0.0 (no bench yet) | not recorded per check |
| rebuilt | 0.3 | not recorded per check |
| goals | 0.0 (no goal) | not recorded per check |
| faults | 11.7 | not recorded per check |
| whole sign-off | 20 | 40 |

The whole CI run took 77 s: 32 s to install, 22 s of tests, 3 s to build the views and 20 s of sign-off.
