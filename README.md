# neetrip

neetrip sizes, lays out and signs off `threshold_detector`, a fast continuous-time threshold comparator on SKY130. The cell is the threshold detector of an IR-UWB receiver that times the first path of a pulse for ranging. It follows "A Low-Complexity CMOS Receiver for UWB signals" (Gonzales Huamán, Delft University of Technology, 2017), sections 4.1.1 and 5.1.

## Design

The cell is drawn flat and contains three stages.

1. A self-biased inverter-based V-I converter of the Bazes type. Two CMOS inverters share a PMOS tail and an NMOS tail, and the output of the threshold inverter (vbias) drives both tail gates. The output current of the signal inverter drives the comparator.
2. A current comparator of the Traff type with resistive feedback. An NMOS and a PMOS source follower in push-pull hold the input node and are driven from it through the feedback inverter. An always-on MOS device from the feedback inverter's output back to the input node holds that node at the inverter's switching point at rest.
3. A tapered inverter driver into the load of the thesis testbench (table 5.1), which is a 1 nH bond wire, a 4 mm trace and a 2.5 pF switch input. The driver sees about 3.75 pF behind 1.5 nH. The load is placed in the testbenches and never in the cell.

Every figure is for vdd and vss held ideal at the cell's pins, with vin and vth referenced to vss. The driver's load current returns through the same pins as the input stage. With 1 nH bond wires on vdd and vss and 100 pF of on-chip decoupling, the cell fails to toggle at 500 MHz when vin and vth are referenced to the board, and misses 20 mV edges at fs_85c when they are referenced to vss.

Only `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` are used, at vdd = 1.8 V. The schematic is a flat SPICE netlist with one line per device giving the total width and the finger count.

The threshold drives the inverter that sets vbias, and the signal drives the inverter whose current goes to the comparator. With the signal on the bias inverter the tails would have to move before the output current could, which the starting designs found slower and more dispersive. The always-on feedback pair (an nfet of 0.42/0.3 um with its gate at vdd beside a pfet of 1/0.15 um with its gate at vss) holds the comparator input at the feedback inverter's switching point at rest, so a small overdrive does not have to slew that node off a follower's conduction edge. The pfet carries the current where the nfet alone is nearly off (fs corners).

The sizes in designs/threshold_detector/sizes.yaml were chosen without the optimiser, and `neetrip size` confirmed them as the first candidate of its runs. No searched candidate missed fewer binding rows (doc/optimiser.md), so the file carries the record of that confirmation. The V-I converter follows the fourth trial sizing that the design started from (tails of 128 um, PMOS inputs of 48 and 52 um in 4 um fingers, NMOS inputs of 16 um). The comparator did too (a feedback inverter of 8/4 um and followers of 4/2 um, PMOS/NMOS) until the trial of doc/current_comparator.md resized it at commit c5660ef to a feedback inverter of 16/8 um, followers of 1/0.42 um and a first driver stage of 4/4 um. The driver has six stages from 4/4 um to 160/72 um. With a last stage of 360/160 um, a `neetrip study` run at ff_n40c (made on those sizes, whose report was replaced when the sizes changed) saw the load swing from -1.3 V to 2.4 V and cross vdd/2 twice on each rising edge, so the weaker stage, whose output resistance damps the 1.5 nH and 3.75 pF load, was kept.

| Port | Direction | Function |
|---|---|---|
| vin | input | signal, common mode 0.9 V; at 0.6 V and 1.0 V the rows are not met (signoff/pending, neetrip:design:common_mode_range) |
| vth | input | threshold, a DC voltage |
| out | output | high while vin is above vth |
| vdd | supply | 1.8 V |
| vss | supply | ground and substrate tie |

The sign-off judges the rows at vdd = 1.8 V only, and no supply tolerance is claimed: at 1.71 V the output of sf_n40c sits high at rest, and at 1.89 V fs_85c gives no edge for 20 mV at 1 GHz and ff_85c draws more than 2 mA.

## Build and test

On a fresh machine:

```
make
make test
```

| Target | Action |
|---|---|
| `make`, `make views` | Creates .venv with `python3 -m venv`, installs the package with its test extra and writes the views of designs/threshold_detector/sizes.yaml and the testbenches of specs/threshold_detector.yaml. The netlist, the Magic script and the LEF go to build/views, Magic writes the GDS to build/gds, and the testbenches go to build/benches. |
| `make tables` | Runs `neetrip characterise` on the specification's 15 corners at every finger width of the cell and of the half-width input pair (4, 8, 2, 0.42, 1, 4.5, 5, 6 and 7.2 um) and writes the gm/ID tables to build/tables (4 um) and build/tables/wWIDTHum, and the tt_27c plots of the 4 um tables to build/plots. |
| `make equations` | Makes the tables and runs `neetrip equations vi`, `neetrip equations comparator` and `neetrip equations delay` on the committed sizes (see the sections of equations below). |
| `make size` | Makes the tables and the views, extracts the views with `signoff extract` and runs `neetrip size` from the committed sizes (see Sizing). |
| `make check` | Runs `neetrip check comparator`, the comparator's impedance ratio and phase margin on the split-net benches at the 15 corners, judged against signoff/pending. |
| `make test` | Runs pytest in the virtual environment. |
| `make update-views` | Builds the views and copies the netlist, the Magic script and the LEF into designs/threshold_detector/ and the testbenches into benches/, where the sign-off compares them with the built ones. |
| `make signoff` | Builds the views and runs the whole sign-off. |
| `make clean` | Removes build/. |

SIZES selects another sizes file, SPEC another specification, and PYTHON selects the interpreter that the virtual environment is made from.

`neetrip study SPEC` runs the detector on the schematic at chosen corners (`--corners`), common modes (`--vcm 0.6,0.9,1.0`) and mismatch seeds (`--seeds 1-8`), one ngspice run with one thread per point, and writes a Markdown table (`--report`). With `--trip-at MV` each point is run a second time with the threshold source moved so that the trip point lies MV from vth, which shows the delay of a part whose offset sits there. The reports in study/, study/attempts/ and study/input_stage/ were made this way and name their command. Delays are taken at the load capacitor with the 3 ns window and the edge attribution of neetrip/edges.py, and a transient whose output misses or adds an edge reads 3 ns with a flag.

## Characterisation

The sizing equations read the unit devices from tables rather than from square-law formulas. `neetrip characterise specs/threshold_detector.yaml` renders one deck per corner from neetrip/templates/characterise.sp.j2 and runs the 15 decks side by side, one ngspice process and one thread each, so the kit's combined models are loaded once per corner. Each deck holds one nfet_01v8 and one pfet_01v8 of a single 4 um finger for each length, each behind its own drain ammeter, because the models are binned in length and `alter` does not re-bin. Beside each stands a two-finger companion on the same drain, whose drain junction alone is kept. ngspice picks the bin from the finger width (in a probe, w = 16 um with nf = 4 took the same bin as the 4 um device and w = 16 um with nf = 1 the bin for 7 um and wider), so a wider device built from whole 4 um fingers stays in the 3 to 5 um bin of the table devices. `--finger-width 4,8` writes tables at each width named, those of another width than 4 um to a folder of their own (build/tables/w8um for the 8 um fingers of the V-I tails). The comparator's devices add 2 um (mn_follow, mn_drv1), 0.42 um (mn_feedback), 1 um (mp_feedback) and 4.5 um (mp_drv2).

| Axis | Points |
|---|---|
| length | 0.15, 0.18, 0.25, 0.3, 0.35, 0.5 and 1.0 um |
| vgs | 0 to 1.8 V in 10 mV steps |
| vds | 0.1, 0.45, 0.9, 1.35 and 1.8 V |
| vsb | 0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5 and 1.8 V |

The 0.3 um length is that of the feedback nfet, and the body bias runs to the full supply because a follower whose source sits low is read with up to 1.32 V between source and bulk (the PMOS follower with the input node at 0.48 V).

The pfet's voltages are magnitudes (source to gate, drain and bulk). A run that fails, prints an error, leaves a sweep file unwritten or a line it cannot read fails the whole pass with a message that names the corner, and no table is written for it.

Each corner's table is build/tables/CORNER.npz, with the grid, the finger width and its provenance (corner, kit section, temperature, model file, ngspice version and units) stored beside the arrays.

| Quantity | Meaning |
|---|---|
| id, gm, gds, gmb | drain current and conductances of one finger |
| vth, vdsat | threshold and saturation voltage from the model |
| cgg, cgs, cgd, cdd, cdb, csb | capacitances seen at the terminals |
| cdg | the drain charge's response to the gate, which in saturation is about twice cgd |
| cjd, cjs | the drain and source junction parts alone |
| cjd2 | the drain junction of a two-finger companion (one drain diffusion with two gate edges), so that a junction can be split into its diffusion and gate-edge parts |
| cgso, cgdo, cgbo | the overlap capacitances |
| qgg, qgd, qgs, qdg, qdd, qds, qsg, qsd, qss | the model's intrinsic charge derivatives, qij being the change of terminal i's charge with terminal j's voltage |
| gm_id, id_w, gain, ft | gm/ID, current density (A/um), gm/gds and gm/(2 pi cgg) |

The kit's BSIM4 instance reports its intrinsic capacitances as charge derivatives without the overlap and junction parts. The tables therefore add them, so that cgg = cgg + cgso + cgdo + cgbo, cgd = cgdo - cgd, cdg = cgdo - cdg, cgs = cgso - cgs, cdd = cdd + cgdo + capbd, cdb = capbd - cdb and csb = capbs - csb, with the model's own names on the right.

`Table.load(path).lookup(kind, quantity, length, vds, vsb, vgs=...)` interpolates linearly in length, vds, vsb and vgs, and `gm_id=...` in place of vgs reads each curve at that gm/ID (`quantity="vgs"` gives the gate voltage). A point outside the grid, an unknown device type or quantity, and a gm/ID off the curve are refused with the valid range. A gm/ID is read only on the strong-inversion side, between the top of the vgs sweep and the first gm/ID maximum below it, because the kit's pfet has a second hump in gm/ID below its weak-inversion peak, so a gm/ID there names two gate voltages. In a run of `neetrip characterise specs/threshold_detector.yaml --corners tt_27c` at commit 19cd06c, at vds 0.9 V and no body bias, that side reaches 15.2 /V at L = 0.15 um and 28.7 /V at L = 1.0 um for the pfet, and 24.5 to 27.4 /V for the nfet. Beyond it a lookup is made by vgs.

The plots of gm/ID against current density, and of transit frequency and intrinsic gain against gm/ID, for each length at tt_27c (vds 0.9 V, no body bias) go to build/plots.

tests/test_characterise.py characterises tt_27c on a reduced grid (lengths 0.15 and 0.5 um, vds 0.45 and 0.9 V, vsb 0, 0.75 and 1.0 V) and compares it with separate simulations of devices drawn apart from the table devices.

| Check | Second simulation | Tolerance |
|---|---|---|
| id, gm, gds and gmb of a 12/0.15 um nfet in 3 fingers and a 20/0.5 um pfet in 5 fingers | operating point | 3 % |
| id, gm and vth at 0.85 V of body bias, read between the 0.75 and 1.0 V points | operating point of a 4/0.15 um device | 3 %, vth 1 % |
| cgg, cgd, cdg, cdd, cgs, cdb and csb, in saturation (L = 0.15 um, vgs and vds 0.9 V) and in triode (L = 0.5 um, vgs 1.8 V, vds 0.45 V) | imaginary part of the terminal currents of a 10 MHz AC analysis, one terminal driven at a time | 6 % |

The figures below come from the tt_27c table of that run read against the tests' reference deck, run once beside it. Of the 24 capacitance comparisons, 23 lie within 4.9 % (the largest is the saturated nfet's cdb, 4.8 %). The four cdg comparisons, added later, were run the same way on the working tree of the V-I equations (the tests' reduced grid at tt_27c and their reference deck) and lie within 4.5 % (the saturated nfet, 1.948 fF against 2.041 fF). The saturated pfet's cgd reads 0.0551 fF against 0.0607 fF, 9.3 % low, because it is the small difference of the overlap part (0.291 fF) and the intrinsic part (0.236 fF). That case stays in the tests as an expected failure and in signoff/pending as neetrip:characterise:saturated_pfet_cgd. The other tests cover the derived quantities against a hand calculation, linear interpolation on a synthetic table, the strong-inversion side with its two humps in either order, and the failures: a missing ngspice, a deck naming the kit section nokit, a garbled or short sweep line, a missing sweep file or vector, a missing or garbled table and every out-of-grid lookup.

The whole pass over 15 corners meets its goal of two minutes on eight cores. Two runs of `neetrip characterise specs/threshold_detector.yaml` at commit ec9246b on this machine's 8 cores, with nothing else running, took 37.9 s and 41.0 s of wall time, of which the ngspice runs took 34.0 s and 36.5 s, and 176 s and 179 s of CPU time in the worker processes and their ngspice runs (about 12 s a corner, most of it the model load and the 25 sweeps). The grid has since grown to 7 lengths and 8 body biases. A run of `neetrip characterise specs/threshold_detector.yaml --finger-width 4,8,2,0.42,1,4.5` on the working tree of commit 055f579 (the grid as committed there) took 31.6 to 35.4 s of wall time and 123 to 142 s of CPU time for each width's 15 corners, so a width still fits the goal.

## V-I converter equations

`neetrip equations vi SPEC --sizes SIZES` solves the self-biased V-I converter on the characterisation tables at every corner (`--corners`) and common mode (`--vcm`, default 0.6, 0.9 and 1.0 V), simulates the V-I bench at tt_27c, ss_n40c and ff_85c (`--bench-corners`) beside it, prints the tables and writes them to build/equations/vi.md. Every figure names its corner, common mode, state and origin. The states are rest (vin 20 mV below vth) and trip (vin at vth), with vth 20 mV above the common mode. A missing table, a bias point outside the tables and a bench whose output cannot be read stop the command with a message. A figure beyond 1.5 times its simulation is listed on stderr and marked in the report, and the command still exits 0, because tests/test_vi_converter.py holds every such miss by name.

The converter's output is held at the comparator's rest voltage, which the equations take as the feedback inverter's switching point (with no input current the feedback pair carries none and the followers see no gate drive). vh then balances the PMOS tail against the two PMOS inputs at a given vbias, vl the NMOS side, and vbias balances the threshold inverter, so three nested root searches inside the supply find the bias point. Each device's current is read from the table of its own finger width (the tails' 8 um fingers lie in another bin of the kit than the 4 um fingers of the inputs). Between the vds points of the grid the current is a cubic Hermite curve through the table's current and gds, because a straight line from 0.1 to 0.45 V misreads a tail in triode, and below 0.1 V it is the parabola through the origin with the same value and slope. A device whose drain falls below its source is read with the two swapped.

The small signal comes from the same bias point. Each device is its four terminal slopes of the table current and its whole capacitance matrix, the change of each terminal's charge with each terminal's voltage. The intrinsic part is the model's own charge derivatives, kept whole because they are not reciprocal: in saturation the drain charge follows the gate about twice as much as the gate charge follows the drain, and hardly follows the drain at all. With two-terminal capacitors in its place, gm at 1 GHz read 0.63 of the bench at ss_n40c and 0.6 V, and the 1 um long loads of study/input_stage read about 10 fF too much at the output. The overlaps and junctions are plain capacitors. A junction's gate-edge part grows with the finger count and the rest with the count of diffusions, since a multi-finger device shares its inner ones, and the split comes from a two-finger companion of each table device. Against an AC simulation of single devices at tt_27c (a 16/0.15 um nfet in 4 fingers and a 52/0.15 um pfet in 13, saturated), the drain's own capacitance came within 0.3 % this way and 10 to 12 % low with the junction scaled by diffusions alone (a scratch probe, not kept). The nodal equations are solved from 1 MHz to 10 GHz at 20 points a decade.

| Figure | Definition |
|---|---|
| rest_v | comparator input at rest, where the output is held |
| comparator_rest_ua | the feedback inverter's current at that point, which the comparator draws at rest (rest state only) |
| vbias_v, vh_v, vl_v | the converter's internal nodes |
| output_ua | current from the converter into the held output |
| DEVICE.id_ua, DEVICE.gm_id | drain current and gm/ID of each of the six devices |
| DEVICE.vds_v, DEVICE.vdsat_v, DEVICE.headroom_v, DEVICE.overdrive_v | VDS, VDSAT, VDS less VDSAT and VGS less VTH, as magnitudes |
| gm_us | real part of the output current per volt of vin at 1 MHz (negative, the converter inverts) |
| gm_1ghz_us, gm_bandwidth_ghz, gm_least_share | its magnitude at 1 GHz, the frequency where it first falls 3 dB below its 1 MHz value (beyond sweep when it never does up to 10 GHz), and its least magnitude over the sweep as a share of the 1 MHz value |
| rout_kohm, zout_1ghz_kohm | output resistance at 1 MHz and output impedance magnitude at 1 GHz |
| cout_100mhz_ff, cout_1ghz_ff, cin_100mhz_ff | imaginary part of the output and input admittance divided by the angular frequency |
| zero_current_mv | the input at which the held output carries no current, less vth, on the line through the rest and trip output currents (trip state only) |

The headroom table gives, for each corner, common mode and state, the least VDS less VDSAT of the four inputs and that of each device, and for the signal inputs gm/ID, VGS less VTH and current. It flags each device in triode and each device carrying less than a tenth of its own current at tt_27c and 0.9 V.

The V-I bench is rendered from neetrip/templates/vi.sp.j2. It holds the converter alone as a subcircuit of its own and the comparator's devices (without the driver) as a second one whose input floats. The operating point of the second gives the rest voltage, to which the DC source on the converter's output is then moved. Each state has an operating point, with the node voltages and each device's id, gm, vdsat and vth printed, and two AC analyses from 1 MHz to 10 GHz, one with vin driven and one with the output source driven.

In a run of `neetrip equations vi specs/threshold_detector.yaml --jobs 3` at commit 6b1ea90, on tables made by `neetrip characterise specs/threshold_detector.yaml --finger-width 4,8,9.5` from the same code, 914 of 918 figures at the three bench corners and three common modes lie within 1.5 times their simulation with the same sign (about 23 s of wall time with three ngspice runs at once). The four others are listed misses, in tests/test_vi_converter.py as expected failures and in signoff/pending as neetrip:equations:vi_figures. The bandwidth figure misses twice because the transconductance dips to within a few thousandths of the 3 dB line, where a small difference decides whether it crosses at all, and gm_least_share, which reads the dip itself, agrees at every point.

| Corner, common mode, state | Figure | Equation | Bench | Reason |
|---|---|---|---|---|
| tt_27c, 0.6 V, rest | mp_sig.overdrive_v | -7.2 mV | -4.1 mV | the signal PMOS sits at its threshold, so a 3 mV difference in vth is a factor of 1.8 |
| tt_27c, 0.6 V, trip | cout_100mhz_ff | 0.62 fF | -0.0098 fF | the imaginary part of the output admittance crosses zero near 100 MHz, where the lag of the tail node cancels the drain capacitance |
| tt_27c, 1.0 V, trip | gm_bandwidth_ghz | 3.47 GHz | beyond 10 GHz | the transconductance dips to 0.707 of its 1 MHz value near 3.5 GHz in the equations and to 0.710 in the bench |
| ff_85c, 0.6 V, trip | gm_bandwidth_ghz | beyond 10 GHz | 1.25 GHz | the transconductance dips to 0.713 of its 1 MHz value near 2 GHz in the equations and to 0.690 in the bench |

doc/vi_converter.md reads these figures over the corners and the common mode, and study/input_stage/ holds the input-stage changes it tried. Sizes may add a pair of NMOS loads (mn_ref_load, mn_sig_load) or PMOS loads (mp_ref_load, mp_sig_load) on the two converter outputs, gates on vbias, and the sizes reader refuses one of a pair alone.

tests/test_vi_converter.py runs the same comparison in CI on tables of a grid reduced in length only (0.15 and 0.18 um, every converter and inverter device being 0.15 um long) and fails when any figure other than the four listed leaves the factor. It also checks a symmetric converter of square-law devices against a hand calculation (vbias at half the supply, vh = 1.55 V and vl = 0.25 V from the tail current split over two inputs, gm/ID of 2/vov and a transconductance of minus twice the input gm), the output current with a load on the output, the junction split and the charge conservation of the capacitance matrix against hand values, the Hermite current against a quadratic, the headroom flags just either side of their limits, the least headroom picked in either order, the comparison's factor and sign either side of 1.5, and the failures: a missing table, a table of the wrong corner or width, a garbled, short or missing AC file, and a bench output without a figure.

## Current comparator equations

`neetrip equations comparator SPEC --sizes SIZES` solves the comparator with the converter as its source on the characterisation tables at every corner (`--corners`), simulates its benches at tt_27c, ss_n40c, sf_n40c and ff_85c (`--bench-corners`), prints every figure with its corner, state and origin and writes the tables to build/equations/comparator.md. The common mode is 0.9 V and vth lies 20 mV above it. The states are rest (vin 20 mV below vth), trip (vin at vth), and low and high (vin 100 mV below and above vth, where the comparator is saturated). `--extracted NETLIST` adds the extracted cell's wiring capacitance of each net (from the net report of `neetrip parasitics`) to the charge budget.

The DC point is found by nested root searches. For a trial input node voltage, fb balances the feedback inverter against the feedback pair, and the converter is solved with its output held there. The input node is where the converter's current meets the current of the followers and the feedback pair. The first two driver stages are solved on fb without a DC load. The small signal stamps the same four terminal slopes and capacitance matrices as the converter's equations into one nodal matrix over vh, vl, vbias, the input node, fb and d1, with d2 and the ports at AC ground. The converter's output admittance and the comparator's input admittance are each reduced to the input node by eliminating their own nodes. The loop gain is the return ratio of the feedback inverter's transconductance on the two-node network of the input node and fb, the comparator reduced to those two nodes and the converter's output admittance added at the input node, so the capacitances that join the two nodes act in both directions.

| Figure | Definition |
|---|---|
| cin_v, fb_v | the comparator input node and the feedback inverter's output |
| output_ua | current from the converter into the input node |
| static_ua | current the comparator draws from vdd (feedback inverter and NMOS follower) |
| rin_kohm, cin_ff, zin_1ghz_kohm | the comparator's input resistance at 1 MHz, its input admittance's imaginary part over the angular frequency at 100 MHz (negative where the loop makes the input inductive), and its input impedance magnitude at 1 GHz |
| rvi_kohm, zvi_1ghz_kohm | the converter's output resistance at 1 MHz and output impedance magnitude at 1 GHz, at the closed-loop point |
| ratio_least, ratio_least_mhz | the least ratio of converter output impedance to comparator input impedance from 1 MHz to 1 GHz, and where it falls (printed, not compared) |
| transimpedance_kohm | fb per current driven into the input node at 1 MHz, with the converter's output impedance in parallel (negative, the comparator inverts) |
| loop_gain, unity_ghz, pm_deg | the loop gain at 1 MHz, the frequency where it last falls through 1, and 180 degrees plus its phase there; a loop whose gain stays below 1 reads none for both, and is never given a margin |
| switch_v, switch_ua | the first driver stage's switching point, and the input current at which the comparator alone puts fb there |
| parking_mv | the input node's fall from rest to the point where fb reaches the first driver stage's switching point |
| deadband_ua, deadband_mv | the span of input current over which the feedback pair carries more than either follower, and the input node's span over it, with the input node inside the supply |

The model table beside the figures gives each state's inverter transconductance, the conductance returned from fb to the input node, the feedback pair's conductance, the two nodes' conductance and capacitance to ground, and the two poles that these alone give. The charge budget of the 20 mV, 1 GHz case takes the converter's transconductance at 1 GHz with its output held at the rest point, the trip input where the converter's current reaches the switching current, and the charge that the 40 mV sine then delivers while it lies above the trip input, against the input node's capacitance times the parking distance and fb's capacitance times its swing from rest to the first driver stage's switching point.

The benches are rendered from neetrip/templates/comparator_*.sp.j2 on a split-net netlist (`circuit.split_netlist`), in which the converter, the comparator and the driver are subcircuits of their own and the feedback inverter's gates sit on a net of their own (cin_g), joined to the input node by a zero-volt probe source. The sign-off keeps the flat cell.

| Bench | One run holds |
|---|---|
| input impedance, closed loop | the converter, the comparator and the driver with the load ladder, a 1 A AC current driven into the input node in each state, and the current through a zero-volt source between the converter and the input node, which splits the admittance at the node into the converter's and the comparator's |
| input impedance, comparator alone | the comparator on a current source swept from -500 to +500 uA in 1 uA steps, with the followers' and the feedback pair's currents, and the first driver stage with its input tied to its output; the driver stays out of this deck because its saturated stages forced gmin stepping at every point of the sweep at sf_n40c (1,010 gmin-stepping passes in one run of an earlier 2 uA sweep) |
| stability | Tian's probe at the feedback inverter's gates, which breaks the follower loop and the resistive loop together: one AC analysis with the probe's series source driven and one with its shunt current source, combined as T = (Tv Ti - 1)/(Tv + Ti + 2) |

In a run of `neetrip equations comparator specs/threshold_detector.yaml --jobs 2 --extracted build/extracted/threshold_detector.spice` at commit c5660ef, 236 of the 244 figures compared at the four bench corners (61 a corner) lie within 1.5 times their simulation with the same sign, and the phase margin within 10 degrees. The eight others are listed misses, in tests/test_current_comparator.py as expected failures and in signoff/pending as neetrip:equations:comparator_figures. The README of commit 9f9724c counted 260 figures for the run of commit 63bfb8b; the comparison holds 244, so its ten misses were 10 of 244.

| Corner, state | Figure | Equation | Bench | Reason |
|---|---|---|---|---|
| ss_n40c, trip | loop_gain, unity_ghz, pm_deg | 1.82, 0.51 GHz, 117.0 degrees | 1.20, 0.13 GHz, 140.5 degrees | fb lies 20 mV lower in the equations (0.945 against 0.965 V), on the steep part of the feedback inverter's curve |
| tt_27c rest, ss_n40c trip, ss_n40c low, sf_n40c low | cin_ff | -18.1, 21.7, -3.0, -28.2 fF | -3.7, 35.6, -10.0, -12.2 fF | the node capacitance and the loop's inductive part nearly cancel at 100 MHz |
| tt_27c, high | transimpedance_kohm | -0.0093 kohm | -0.0157 kohm | a figure near zero with fb at 1.73 V; not analysed further |

One phase margin is checked by hand in the tests. At tt_27c at the trip point, the low-frequency loop gain and the two node poles of the model table give a two-pole margin, which the equation's margin (105.0 degrees) and the bench's (103.2 degrees) must meet within 5 degrees. The input resistance at tt_27c at rest is checked by hand as well: the equations meet the hand calculation (0.675 kohm) within 2 %, and the bench (0.800 kohm) lies 18 % from it where the test allows 10 %, a listed miss.

### Impedance ratio and phase margin

`neetrip check comparator SPEC` runs the three decks at all 15 corners (`--corners`) and judges two project checks on the simulated figures. The least impedance ratio up to 1 GHz at rest and at the trip point must be 10 or more, and the least phase margin over the four states 60 degrees or more, where a state whose loop gain stays below 1 has no margin to judge and a loop gain above 1 without a crossing in the sweep fails the check as undecided. A check that fails must stand in signoff/pending (neetrip:design:impedance_ratio, neetrip:design:phase_margin) and one that holds must not, so CI fails when a met figure is missed again or a met row stays listed. The report goes to build/check/comparator.md. CI runs it as its own stage (`make check`).

In the run of `neetrip check comparator specs/threshold_detector.yaml --jobs 2` at commit c5660ef (186 CPU seconds of ngspice, 96 s of wall time beside other runs), the phase margin holds at every corner, the least being 61.4 degrees at ss_n40c at rest, and the impedance ratio fails at every corner, from 0.907 at ff_85c at the trip point to 5.58 at sf_n40c at rest. At ff_85c the loop gain stays below 1 in every state (0.74 and 0.85 at the trip point and at rest), so there the feedback pair alone sets the input impedance. doc/current_comparator.md reads these figures.

### Step of the input node

`neetrip step SPEC --netlist NAME=PATH ...` steps vin by 2 mV (`--step-mv`) from rest in the flat cell with the testbench's load, on any netlist, and reads the comparator input node: the final value, the overshoot, the ringing and the 2 % settling time, and the damping and phase margin of a second-order loop with the same overshoot. On the extracted netlist the node is the fragment of cin on the feedback inverter's nfet gate, found from the netlist. The loop cannot be broken in the extracted cell, so this is its stability figure after extraction.

| Corner | Netlist | Overshoot | Settling (ns) | Second-order margin (degrees) |
|---|---|---|---|---|
| tt_27c | schematic, extracted | 1.5 %, 2.8 % | 0.099, 0.299 | 69.9, 67.6 |
| ss_n40c | schematic, extracted | 16.5 %, 16.2 % | 1.126, 1.228 | 51.6, 52.0 |
| sf_n40c | schematic, extracted | 4.2 %, 5.7 % | 0.818, 0.859 | 65.7, 63.7 |
| ff_85c | schematic, extracted | 0.0 %, 0.0 % | 0.099, 0.196 | at least 76.3, at least 76.3 |

The table comes from `neetrip step specs/threshold_detector.yaml --netlist schematic=build/views/threshold_detector.spice --netlist extracted=build/extracted/threshold_detector.spice --corners tt_27c,ss_n40c,sf_n40c,ff_85c --step-mv 2 --jobs 2` at commit c5660ef (70.0 CPU seconds, about 5 s a schematic run and 12 s an extracted one). Extraction leaves the overshoot nearly as it was and slows the settling. The margin implied at ss_n40c on the schematic (51.6 degrees) lies 9.8 degrees under Tian's margin at rest (61.4 degrees), inside the 10 degrees that tests/test_current_comparator.py allows, so the comparison that was a listed miss with the comparator before the trial (17.7 % overshoot, 50.4 against 61.6 degrees, at commit 63bfb8b) now passes, by 0.2 degrees. With that comparator ff_85c overshot 3.1 % with a loop gain below 1; with the resized one it does not overshoot.

tests/test_current_comparator.py holds the comparison at the four corners on tables of a grid reduced in length (0.15, 0.18 and 0.3 um, shared with the converter's test through tests/conftest.py), the eight listed misses, the hand calculations of the margin and of the input resistance, Tian's formula against the return ratio of a loaded loop worked by hand, the margin of a synthetic two-pole loop against its closed form, a loop that never reaches 1, one above 1 at the top of the sweep and one with positive feedback, the ratio at 9.9 and 10.1 and the margin at 59.9 and 60.1 degrees, the least ratio and the least margin picked in either order, the gate against the pending list in its four cases, the dead band and parking distance on synthetic curves, the sine charge of the budget against a hand calculation (1 mS, 40 mV and 1 GHz give 4.36 fC above +20 mV), and the failures: a missing table, missing, short and garbled AC files, a bench output without a figure, a sweep of the wrong length or direction, a missing pending list and a corner without figures. tests/test_step.py checks the step's figures on synthetic waveforms and one schematic run at tt_27c.

## Delay equations

`neetrip equations delay SPEC --sizes SIZES [--extracted NETLIST]` predicts, at every corner, the delay of each overdrive and frequency of the specification, the dispersion, the systematic offset and the offset sigma, and runs the benches beside them. It writes build/equations/delay.md and a plot of delay against overdrive, build/equations/delay.png. The model and its study are in doc/delay.md.

| Term | Model |
|---|---|
| shift | the trip crossing's shift from vth's by the systematic offset, [asin((vth - vcm + vos)/A) - asin((vth - vcm)/A)] / (2 pi f) |
| charge | from the sine's start at rest the converter's current, late by the phase of its transconductance, drives the input node and fb as two nodes through the comparator's own currents, and the trip comes when fb reaches the first driver stage's switching point |
| driver | fb drives the six stages, each charging its node with its table current, into the load ladder, to the load's crossing of vdd/2 |
| systematic offset | the input at which the converter, its output held where fb reaches the first driver stage's switching point, delivers the current that puts fb there, less vth |
| offset sigma | each device's threshold sigma (the kit's Pelgrom terms, 3.356 mV um for nfet and 5.856 mV um for pfet, with the nfet model's length and width factors) times its trip sensitivity, summed in squares over the converter, the comparator and the first driver stage, for the design and for the four inputs at half width |

A missing edge is predicted where fb never reaches the switching point, where the load does not reach vdd/2 within the 3 ns window, or where the output would rise before the input crosses vth. `--extracted` adds each net's wiring capacitance from the net report of `neetrip parasitics` and runs the delay transients on that netlist too. At ss_n40c and sf_n40c with `--extracted` the report gives the factor on the input node's capacitance, the parking distance, fb's capacitance and the converter's current past rest at which the 20 mV, 1 GHz case just meets the delay_20mv bound, the optimiser's targets.

| Bench | Runs |
|---|---|
| delay transients | the detector testbench's 12 delay cases at tt_27c, ss_n40c, sf_n40c and fs_85c (`--bench-corners`), on the schematic and on the extracted netlist, one deck for each netlist and corner with a transient of its own for each case |
| trip search | the rising and falling DC searches of the schematic detector deck without mismatch, at every corner: the span swept on a 20 mV grid, then on 5, 1, 0.25 and 0.05 mV grids over the bracket of the crossing found on the grid before, each point solved afresh as in the full sweep, so the crossing is the full sweep's own |
| mismatch samples | the same searches with the kit's mismatch models, seeds 1 to 40 (`--samples`), at tt_27c and sf_n40c (`--sigma-corners`), for the design and for the four inputs at half width |

In the run of `neetrip equations delay specs/threshold_detector.yaml --extracted build/extracted/threshold_detector.spice --jobs 4` at commit 1f0a6bb, on the sizes committed before attempt 4 of doc/optimiser.md (study/delay.md, 1,220 CPU seconds of benches), 180 of 187 figures lie within 1.5 times their bench, every systematic offset within 1.5 mV of the trip search, and the sigma within 4 % of the 40 samples. Every schematic figure lies within, the 20 mV, 1 GHz case at ss_n40c among them (587 ps predicted, the schematic answering in 650 and 639 ps on the first and third crossings). The 7 misses are all on the extracted cell and are listed in signoff/pending as neetrip:equations:delay_figures: the 20 mV, 100 MHz case at tt_27c and sf_n40c, the third cycle at 200 mV and 1 GHz at tt_27c and ss_n40c, which the model runs short by the part of extraction that it leaves out, and the 20 mV, 1 GHz case at ss_n40c with its dispersion, predicted with an edge where the extracted cell gives none. No test holds them, because CI runs no extracted transient outside the sign-off.

tests/test_threshold_detector_benches.py runs the schematic comparison at the four corners on tables reduced in length, the offsets at all 15 corners, the 40 samples at tt_27c and sf_n40c, and the driver's delay at tt_27c and 200 mV, 1 GHz against a hand sum of stage delays from the table currents. tests/test_threshold_detector.py holds the short tests: each judged row a step either side of its bound, the largest delay and dispersion picked in either order, a missing edge in both senses, the kit's threshold sigma and the crossing shift against hand figures, the input node of a resistor-like comparator against its exponential, the converter's lag and fb's coupling to the input node, a driver stage of constant current against its ramp in either sense, a bilinear read of a linear table, and the failures of a missing table, a converter curve of one point, a garbled waveform file, a bench output without a trip point and a garbled case name.

## Sizing

`neetrip size SPEC [--sizes START] [--candidates 3] [--population 3] [--generations 12] [--seed N] [--jobs N]` sizes the converter's inputs and tails (finger counts and lengths), the comparator's feedback inverter, followers and feedback pair, and the first two driver stages by SciPy's differential evolution on the equations, and confirms every candidate that the search returns in ngspice before anything else is done with it. `make size` runs it after `make tables`, `make views` and an extraction of the start. Before any work the command refuses a count of candidates, members, generations or jobs under 1, a negative seed, a margin or weight that is negative or not a finite number, and tables missing at a corner or finger width of the start, naming the option. The start is the first candidate and is confirmed as it stands. Every point of the search is scored on the extracted prediction at all 15 corners, as the summed excess of every row at every corner. The search, its constraints, the objective and the corrections are described in doc/optimiser.md, which also holds the runs and their candidates.

| Output | Content |
|---|---|
| build/size/candidateN.yaml | each candidate's sizes with its confirmation record |
| build/size/candidates.csv | every candidate's predicted and simulated figures at every corner and netlist, with their ratio |
| build/size/report.md | the sizes, the verdicts, the predictions beside the simulations, and the corrections with a note for each figure that taught none and why |
| build/size/sizes.yaml | the best confirmed candidate: fewest binding misses, then the largest least margin |

The search holds delay_20mv, dispersion and the supply current at every corner on the extracted prediction with margins of 20, 20 and 5 %, the offset sigma at tt_27c, ss_n40c, sf_n40c and ff_85c with 10 %, the trip point three offset sigmas above the common mode at every corner, the phase margin at 60 degrees and the area with 10 %. Where the objective's terms conflict, the least margin of delay, dispersion and current wins over the supply current at ff_85c, and that over the systematic offset, the area and the impedance ratio, which is carried as a term because no point of this topology meets it. The confirmation runs the detector testbench on the schematic at all 15 corners at 0.9 V and at 0.6 and 1.0 V of common mode, 40 fixed-seed mismatch samples at the four sampled corners, and the 12 delay transients on the candidate's own layout and extraction (`signoff extract`) at ss_n40c, sf_n40c and fs_85c.

The equations run as compiled kernels (numba, from PyPI): the table currents, the nested bias-point searches (Brent's method written as a state machine) and the fixed-step fourth-order Runge-Kutta integrations of the delay model. The first use on a fresh clone compiles them in about 25 CPU seconds and caches them beside the sources, and `make test` compiles them once before its process pools start. A search worker opens each corner's tables lazily and keeps only the slices of the lengths and quantities that it reads, about 0.4 GB a worker for 15 corners (the tables read whole take 3.3 GB). `neetrip benchmark SPEC` times the equations of one candidate at the 15 corners in one process, as a worker scores a point. Its run on the committed sizes at commit 1f0a6bb, on this machine, printed 4.61 CPU s for the first pass with the tables opened and read, then 1.71, 1.71 and 1.77 CPU s, in a process of 0.40 GB at its largest, against 207.7 CPU s in attempt 1 of doc/optimiser.md. With the delay model of that attempt, the compiled equations gave every figure of the 15 corners on both netlists within 3e-5 of the code they replaced (the largest difference 0.005 ps in a 354 ps delay), and the same verdict of an edge in every case.

Sizes leave the tool only as a sizes file with its record, which names the command, the corners, the netlists, the samples, the margins, the simulated figures, the rows missed and a hash of the size values. `neetrip size` is the only writer of a record. tests/test_record.py fails when the committed sizes file has no record, when the record was not written by `neetrip size`, or when its hash does not match the size values. The committed sizes carry the record of the start's confirmation in attempt 3 of doc/optimiser.md, because no searched candidate did better.

The search does not run in CI.

tests/test_size.py holds the search on a stand-in problem whose constraint is just met or just missed, each bound of the constraints and of the confirmation's verdict a step either side, the correction factor picked in both orders, a confirmation whose transient finds no edge, which must not pass, a missing table, a garbled LEF and bench figures that are not numbers, sizes files with a missing or stale record, and the predicted supply current at ff_85c against a hand sum of the table currents.

## Layout

The layout writer (neetrip/layout.py) emits designs/threshold_detector/threshold_detector.tcl, which Magic runs to write the GDS and the LEF. A first Magic pass draws each distinct device with the PDK's generator and the writer reads the drawn rectangles, so every wire is computed from generated geometry, and the script stops if a generator later draws a different outline. The PMOS row sits in one n-well above the NMOS row. The columns run from the threshold branch through the tails and the signal branch to the comparator core (feedback inverter, followers, feedback pair and first driver stage) and on to the driver, whose last stage is nearest the out pin. Source and drain fingers are joined on metal2, gates on metal1, and each net has one metal3 vertical per column. Nets that join columns run on metal2 tracks in the channel between the rows, and each track takes the lowest free level over its own span, so the channel is as tall as its busiest stretch (the converter's five nets) rather than the sum of all tracks. A p-tap ring around the cell and an n-tap ring around the n-well are strapped on li1 and metal1 and tied to vss and vdd. The ports are labelled on metal3 at the cell edge.

The wiring follows three rules that cut the delay that extraction adds.

| Rule | Reason |
|---|---|
| The contacts and metal1 of the V-I and comparator devices cover half of each finger (`diffcov 50 viasrc 40 viadrn 40`), and the metal1 of driver stages 1 to 5 covers half (`viasrc 50 viadrn 50`). The last stage keeps full contacts. | Neighbouring source and drain columns couple along their whole length, about 0.15 fF per um of finger with full contacts (doc/layout_parasitics.md, device extraction). |
| The gate wire and the drain wire of each inverting stage (cin and fb, fb and d1, and so on to d5 and out) keep 1.2 um apart on metal3, also across the boundary of two columns, and their tracks are never placed side by side. | Their coupling is multiplied by the stage's gain. |
| The tails sit between the threshold and the signal branch, and the signal branch beside the comparator core. | It halves the distance from the tails to either branch and keeps cin short. |

Before the rework the extracted delay at 20 mV and 100 MHz was 1.85 times the schematic's at tt_27c, and after it 1.65 times (1.48 at ss_n40c and 1.58 at sf_n40c), with the comparator before the trial. With the resized comparator of commit c5660ef, `neetrip delays specs/threshold_detector.yaml --netlist schematic=build/views/threshold_detector.spice --netlist extracted=build/extracted/threshold_detector.spice --corners tt_27c,ss_n40c,sf_n40c --frequencies 100,1000` gives 1.81, 1.50 and 2.21 times (488, 1050 and 550 ps against 270, 700 and 248 ps): the schematic gained more than the extracted cell, and at sf_n40c the schematic's 100 MHz delay is short because the trip point lies 14.5 mV below vth. At ss_n40c the 1 GHz case still gives no output edge on the extracted cell; sf_n40c now answers (760 and 792 ps). The figures, the commands that made them and the analysis of what limits them are in doc/layout_parasitics.md.

The common-centroid input pair with dummies and the guard-ring check are not built yet and stand in signoff/pending.

### Parasitics and delay

Three commands look at what extraction adds. They read the netlist that `signoff extract signoff/threshold_detector.toml threshold_detector` writes to build/extracted after `make views`.

| Command | Result |
|---|---|
| `neetrip parasitics SPEC` | One row per signal net of the extracted netlist (`--extracted`, build/extracted/threshold_detector.spice by default) with its capacitance to vss, to vdd and to the other signal nets, the resistor count, the largest effective resistance between two nodes that a transistor terminal or a port touches, and the device capacitance from an operating point of the schematic (`--schematic`) at `--corner` (tt_27c by default, vin at rest 20 mV below vth, out unloaded). Written to build/parasitics.md. |
| `neetrip delays SPEC --netlist NAME=PATH ...` | The detector testbench's delay transients at `--overdrive` (20 mV) and `--frequencies` (100 and 1000 MHz) at `--corners` (tt_27c, ss_n40c and sf_n40c), one ngspice run per netlist, corner and case, with the delays, the ratio to the first netlist and the CPU seconds of each run. Written to build/delays.md. |
| `neetrip whatif OUT` | A copy of the extracted netlist with the resistors of the nets in `--short` replaced by 1 mohm (only those under `--below` ohms if given) and the capacitors of the nets in `--drop`, or between the nets of each `--drop-pair A-B`, removed, to see what each part costs when run by `neetrip delays`. |

A node of an unknown net, a resistor between two nets, a fragment that no resistor joins to its net, a line that cannot be read and an edit that changes nothing fail the command. tests/test_parasitics.py checks the sums and the largest resistance against a hand-made netlist, picks the largest in both orders and compares the device capacitance of a small circuit with a 10 MHz AC analysis within 2 %. tests/test_delays.py checks that the transients are the testbench's own, the ratio against the first netlist in both orders, and the CPU seconds of one run against the parent's resource usage. The delay itself is measured by neetrip/edges.py, and tests/test_post.py compares that measure with ngspice's own.

The Python packages (numpy, scipy, jinja2, pyyaml, matplotlib and pytest) come from PyPI. Everything else is the machine's: ngspice, Magic, Netgen, KLayout, OpenVAF, the sky130A PDK under PDK_ROOT and `signoff`.

## Testbenches

The sign-off runs two short testbenches on the extracted cell. `neetrip benches specs/threshold_detector.yaml` renders them from the conditions of the specification into build/benches, and `make update-views` copies them to benches/, where the rebuilt check holds the committed decks equal to the built ones. Neither deck holds models, a temperature or the cell, because the sign-off supplies them.

| Testbench | One run contains | Figures printed |
|---|---|---|
| detector | the supply current at four DC inputs (100 mV and 20 mV either side of vth), a rising and a falling trip search, 12 delay transients (overdrives of 20, 50, 100 and 200 mV at 100 MHz, 600 MHz and 1 GHz) and the 500 MHz and 1 GHz toggle transients, all with the load ladder | static_current_ma at each input point, systematic_offset_mv, flagged_trip_searches, and through the post script delay_20mv_ns (five values), dispersion_ps, range_error_cm, energy_pj, toggle_500mhz and toggle_1ghz |
| offset | a rising and a falling trip search with the sample's mismatch | offset_mv, flagged_trip_searches |

### Trip search

The trip point is the input at which out crosses vdd/2, the mean of a rising and a falling search. Each search steps vin in 1 mV levels from 30 mV on the far side of vth, then in 0.05 mV levels over the 1 mV either side of the first coarse crossing. The levels are a staircase in a transient (a unit staircase from a B source, scaled by a controlled source), each level reached in 0.5 ns and held for 5 ns with time steps of at most 2.5 ns, and out is read at the end of each hold. The staircase is a smooth function of time instead of a PWL source, because every PWL corner is a breakpoint that cuts the time step, and a sample at tt_27c took 21.6 s with PWL steps and 7.6 s with the smooth ones, to the same offset. The crossing is interpolated between the two settled levels around it, as a DC sweep's measure would be.

Each of the four staircases (coarse and fine, rising and falling) starts from an operating point of its own. The transient pauses (`stop when`) at the first time point past vdd/2, the level of the crossing is taken from the crossing time, and the transient is resumed only to the end of that level, where out is read. Every level after the crossing level was simulated to no purpose before, which was about half of the staircase. If out has come back across vdd/2 by the end of that level, the search goes on to the next crossing, so the level read is the first that holds out across vdd/2, as a DC sweep's settled points would (Figures with the cheaper decks). Every operating point of both decks is solved with `option gminsteps=0`, so that a Newton failure goes straight to source stepping. At sf_n40c on the extracted cell the operating point at vin = 0.9 V took 2,097 iterations by way of a failed dynamic and a completed true gmin stepping and 1,086 by source stepping, with the supply current equal to nine digits (one ngspice run each on the sign-off's run folder of commit 7d7cae9, outside the project's commands).

The four searches were also tried as one transient from one operating point, each later level reached from the one before it. That form read a wrong offset for some samples (-10.35 against -10.93 mV at tt_27c, seed 3), because a 2.5 ns time step could then span the ramp into the next level and the output's edge, so the interpolated reading at the end of a hold mixed two levels. A staircase that starts at t = 0 takes its 2.5 ns steps on the level boundaries until its crossing, which is what keeps the reading exact, so that form was not kept.

A search whose span holds no crossing sets a flag, the searches after it are skipped, and the deck prints systematic_offset_mv (detector) or offset_mv (offset) as +1000 mV when the trip point lies above the span and -1000 mV when it lies below, with flagged_trip_searches = 1. The row then fails, and the figure is never a plausible wrong value. The same holds when a fine search finds out already past vdd/2 at its operating point, which a hysteresis wider than the fine search's 1 mV margin would cause. The detector deck goes on to its transients, so the delays of a deck whose trip search ran off are still read. Before, such a deck stopped on an undefined variable (fine_start) in the long_feedback_inverter fault's decks at ff_n40c and sf_n40c, and the sign-off read nothing from them. tests/test_trip_search.py runs both decks on a stand-in comparator without kit models: trip points of +3.3, -12.7 and ±29 mV are found within one fine step, a hysteresis of ±0.4 mV about +3 mV is averaged to +3 mV, a hysteresis of ±2 mV is flagged, trip points of ±31 and ±200 mV print the flag on their own side, and the detector deck still writes every waveform after a flagged search. A stand-in that pulses for 1.5 ns at one coarse level is read as flagged instead of +7 mV, because the 2.5 ns step that resolves its pulse spans the next level's ramp and the crossing is put in the level before; the case stands as an expected failure (neetrip:benches:trip_search_step_across_a_level).

A DC sweep was the first form. At the -40 C corners of the tt, ff, sf and fs models (and at ff up to about 10 C) Newton failed at nearly every sweep point, on the schematic and on the extracted cell. In a probe a lone L = 0.15 um nfet with its gate above 1.5 V and a 1 Mohm load failed the same way at ff_n40c, and converged at 27 C, at L = 0.5 um or with a 1 kohm load, so the saturated driver stages are the likely cause. On the schematic gmin stepping recovers each point in milliseconds, but on the extracted cell gmin stepping failed and source stepping took about 2 s a point, so one offset sample at sf_n40c took minutes. The transient's own time steps converge there. tests/test_staircase.py compares the staircase with the DC sweep on the schematic at tt_27c and sf_n40c, where both must agree within one fine step (0.05 mV).

### Transients

The sine of each transient starts from rest at its zero phase 0.2 ns after the DC operating point. The print step is 5 ps and the internal step at most 15 ps. Before its transients the deck sets `option xmu=0.45 trtol=40 gminsteps=0`, which damps the trapezoidal rule slightly (0.5 is the undamped rule), lets the truncation error of the load's lumped ladder set fewer steps and sends the transients' operating points straight to source stepping. On the extracted cell, in a deck with these options and an earlier form of the trip search, this took the deck from 44,216 to 25,898 Newton iterations at tt_27c and from 79,864 to 44,731 at sf_n40c, and moved no delay by more than 3.2 ps at tt_27c, ss_n40c, sf_n40c, ff_n40c and fs_85c (one ngspice run each of the deck made from the sign-off's run folders of commit 7d7cae9, outside the project's commands). The whole sign-off's figures against those of commit 7d7cae9 are under CI budget. xmu = 0.4 with trtol = 20 and steps of up to 20 ps cut the iterations further but moved a delay at sf_n40c by 6.7 ps, more than the 5 ps print step, so it was not taken.

A delay case stops half an input period after its last judged cycle plus the 3 ns search window, so that the fall of the last cycle is seen. A toggle case stops half a period after the rising crossing that closes its fifth judged period. The 50 mV delay case at 1 GHz and the 1 GHz toggle case are the same sine from rest, so the deck runs the toggle's 6.7 ns transient once and writes it to both files. The delay case judges its third cycle, whose edges lie before 4 ns, where the longer run's time steps are the same as those of a 5.7 ns one. The deck writes v(vin) and v(load) of each transient with `wrdata`, and the post script (`python -m neetrip.post`) finds the crossings with the window and the edge attribution of neetrip/edges.py. A transient whose output misses or adds an edge, is not low at rest or switches before the input prints the 3 ns window for each of its delays and counts in flagged_transients. The post script computes every figure before it prints the first, so a missing or garbled waveform or log prints nothing and exits non-zero, and the run fails.

Both decks set `.option klu`. On the first-cut extracted cell an 8.2 ns transient at tt_27c took 44 s with the default sparse solver and 20 s with KLU and gave the same delay to 0.1 ps (one ngspice run each of a probe deck, not committed).

## Sign-off

`signoff` is a tool that the project needs. It is on this machine's PATH and is not installed by the project. The sign-off is

```
signoff run signoff/threshold_detector.toml
```

and its report is written to build/signoff/threshold_detector/report.json. The sign-off judges the views that `make views` has just built in build/, so a planted fault that edits the sizes or a writer reaches the judged layout and netlist, and its rebuilt check holds the committed copies in designs/threshold_detector/ equal to them. The last line printed is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN exits 0 and means that every failing item is listed in signoff/pending, the one list of what is not met or not built. SIGNOFF FAIL exits 1 and SIGNOFF ERROR exits 2. No release is cut while signoff/pending holds a row.

## Sign-off figures

The rows, bounds and corners are locked in signoff/threshold_detector.limits.toml. Every binding row must hold on the extracted netlist at all 15 corners (tt, ss, ff, sf and fs at -40, 27 and 85 C). The offset row is judged on 40 fixed-seed mismatch samples at tt_27c, ss_n40c, sf_n40c and ff_85c. The stretch rows are printed and gate nothing.

Every figure below comes from the whole sign-off run of commit c5660ef (`make update-views`, `signoff extract signoff/threshold_detector.toml threshold_detector`, then `signoff run signoff/threshold_detector.toml` on this machine's 8 cores, with other runs of the comparator study sharing the cores), from its report.json, its values.csv and its run folders. The verdict was SIGNOFF OPEN.

| Row | Bound | Worst figure | Corner | Status |
|---|---|---|---|---|
| delay_20mv | at most 1.5 ns | 3 ns (no output edge) | ss_n40c | fails, pending |
| dispersion | at most 400 ps | 2268.3 ps | ss_n40c | fails, pending |
| offset_sigma | at most 5 mV | 2.962 mV | tt_27c | met |
| supply_current | at most 2 mA | 1.647 mA | ff_85c | met |
| toggle_500mhz | 1 | 1 at every corner | | met |
| area | at most 5000 um2 | 1812.8 um2 | | met |
| dispersion_233ps (stretch) | at most 233 ps | 2268.3 ps | ss_n40c | missed at 6 corners |
| range_error (stretch) | at most 7.0 cm | 68.0 cm | ss_n40c | missed at 6 corners |
| toggle_1ghz (stretch) | 1 | 0 | fs_85c | missed at 1 corner |
| energy_per_decision (stretch) | at most 2.8 pJ | 1.76 pJ | fs_85c | met |
| systematic_offset (stretch) | -3 mV to 3 mV | -14.6 mV | sf_n40c | missed at 14 corners |

The delay rows are for sines from rest. A single pulse 20 mV past vth that stays above it for less time than the 20 mV sine at 1 GHz can be missed, as at ss_n40c, ss_27c and fs_85c.

A delay that reads 3 ns is a missing output edge in its 3 ns window, and it also sets the dispersion of its corner. The one missing edge is the 20 mV case at 1 GHz at ss_n40c, which the schematic answers (study/comparator/inv2_stage_4_4_small_followers_study.md). Against the whole sign-off run of commit 2c9a241, with the comparator before the trial of doc/current_comparator.md (feedback inverter 8/4 um, followers 2/4 um, first driver stage 4/2 um), sf_n40c gained its 1 GHz edge, fs_85c's dispersion fell from 451.8 to 368.8 ps, ss_n40c and ss_27c now toggle at 1 GHz and fs_85c no longer does, the largest offset sigma fell from 3.582 to 2.962 mV, the largest static current rose from 1.482 to 1.647 mA (ff_85c), and the systematic offset at sf_n40c moved from -10.26 to -14.6 mV.

| Corner | Largest delay at 20 mV (ns) | Dispersion (ps) | Largest static current (mA) | Toggle 500 MHz / 1 GHz | Systematic offset (mV) | Energy (pJ) |
|---|---|---|---|---|---|---|
| tt_n40c | 0.734 | 133.3 | 0.293 | 1 / 1 | -7.78 | 0.39 |
| tt_27c | 0.628 | 140.1 | 0.691 | 1 / 1 | -6.97 | 0.78 |
| tt_85c | 0.614 | 110.1 | 1.148 | 1 / 1 | -5.72 | 1.15 |
| ss_n40c | 3 | 2268.3 | 0.148 | 1 / 1 | -6.88 | 0.80 |
| ss_27c | 0.769 | 130.6 | 0.442 | 1 / 1 | -4.90 | 0.61 |
| ss_85c | 0.729 | 119.5 | 0.767 | 1 / 1 | -3.92 | 0.96 |
| ff_n40c | 0.541 | 213.8 | 0.563 | 1 / 1 | -9.14 | 0.53 |
| ff_27c | 0.520 | 251.2 | 1.152 | 1 / 1 | -9.48 | 0.97 |
| ff_85c | 0.538 | 167.6 | 1.647 | 1 / 1 | -7.02 | 1.37 |
| sf_n40c | 0.847 | 296.7 | 0.174 | 1 / 1 | -14.60 | 0.26 |
| sf_27c | 0.651 | 259.8 | 0.504 | 1 / 1 | -10.53 | 0.59 |
| sf_85c | 0.614 | 280.3 | 0.934 | 1 / 1 | -10.12 | 0.95 |
| fs_n40c | 0.677 | 124.1 | 0.441 | 1 / 1 | -4.12 | 0.54 |
| fs_27c | 0.661 | 121.3 | 0.875 | 1 / 1 | -2.48 | 0.99 |
| fs_85c | 0.908 | 368.8 | 1.228 | 1 / 0 | +3.20 | 1.76 |

| Offset corner | Sigma of 40 samples (mV) |
|---|---|
| tt_27c | 2.962 |
| ss_n40c | 2.932 |
| sf_n40c | 2.913 |
| ff_85c | 2.711 |

The extracted netlist that the testbenches include holds 138 transistors (one per finger), 8,483 resistors and 219 capacitors.

| Fault | Patch | Must fail | Result in the sign-off run of commit c5660ef |
|---|---|---|---|
| input_output_short | a metal3 strap joins cin to fb in the layout writer | lvs | caught by LVS (cin and fb one net at (17.79, 17.33)) |
| poly_spacing | a poly piece 0.10 um from a gate contact in the layout writer | drc | caught by KLayout poly.2 at (9.465, 25.875) |
| long_feedback_inverter | mp_inv and mn_inv at 0.6 um instead of 0.15 um in sizes.yaml | spec:delay_20mv | not caught, because delay_20mv already fails without the fault (the sign-off's own reason), pending |
| half_input_pair | mp_ref, mn_ref, mp_sig and mn_sig at half width in sizes.yaml | spec:offset_sigma | not caught, sigma 4.323 to 4.777 mV over the four sampled corners (tt_27c the largest) against 2.711 to 2.962 mV without it, pending |

The fault runs were not read deck by deck. In the run of commit c5660ef the long feedback inverter's detector decks at ff_n40c and sf_n40c stopped with an ngspice error in the deck's trip search (fine_start undefined, because the coarse search found no crossing), so the sign-off read no value there; that bench fails rather than reading a figure, and the fault stays pending. In the second whole sign-off run described under CI budget (the working tree of commit fd665de, with the first-cut layout and the comparator before the trial) the same patch gave no 20 mV edge at the seven corners whose decks ran to the end, so the patch works, but the sign-off cannot count a catch while the clean cell fails the same row. The half-width input pair raises the largest sigma from 2.962 to 4.777 mV (tt_27c), more than the square root of two at that corner, and stays under the bound, so the fault is kept as written and the design is not shrunk to catch it. Its 2 um fingers are too short for the reworked layout's shortened contacts, so the layout writer draws them with full contacts, and tests/test_layout.py draws the sizes of both sizing faults with Magic so that a fault whose build fails is seen before the sign-off.

The same rows were simulated on the schematic (not the extracted cell) with `neetrip study` at 0.9 V of common mode, in study/comparator/inv2_stage_4_4_small_followers_study.md (the committed sizes). There the worst delay at 20 mV is 0.701 ns (ss_n40c), the worst dispersion 324 ps (sf_n40c), the largest static current 1.864 mA (ff_85c, 20 mV below vth), and both toggle figures are 1 at every corner. These are no sign-off figures. study/common_mode.md holds the schematic of the committed sizes at 0.6, 0.9 and 1.0 V.

### Figures with the cheaper decks

The decks were made cheaper at commit 43ff81e (Trip search, Transients and CI budget). Its whole sign-off, run on a clean clone on this machine's 8 cores beside other work, was compared row by row with that of commit 7d7cae9, the last with the old decks, run the same way. Every figure but one stayed within its reading's resolution, which is taken as the 5 ps print step for a delay and the dispersion, 0.05 mV (the fine step) for an offset and its sigma, and the printed digits for the static currents and toggles. The verdict was SIGNOFF OPEN in both.

| Row | Largest change at any corner | Corner | 7d7cae9 | 43ff81e |
|---|---|---|---|---|
| delay_20mv | -2.5 ps | sf_n40c | 0.549933 ns | 0.547446 ns |
| dispersion | +2.5 ps | ss_n40c | 2268.3 ps | 2270.8 ps |
| offset_sigma | -0.076 mV | tt_27c | 2.9616 mV | 2.8856 mV |
| supply_current | none | | | |
| toggle_500mhz, toggle_1ghz | none | | | |
| systematic_offset | +0.028 mV | ss_n40c | -6.878 mV | -6.851 mV |
| energy_per_decision | +0.0023 pJ | ff_27c | 0.9655 pJ | 0.9678 pJ |
| range_error | +0.076 cm | ss_n40c | 68.002 cm | 68.078 cm |

The one change past its resolution is the offset sigma at tt_27c, and it comes from one sample. With mismatch seed 15 the cell's output went above vdd/2 at the fine level of 911.715 mV and came back to -0.014 V before the end of that level, so the old deck interpolated between two settled levels that were both below vdd/2, by a factor of -134, and read the rising trip point 6.7 mV low (offset -11.67 mV). The new deck passes over a crossing that does not hold to the end of its level and reads -8.27 mV from the next level, which holds. The other 159 samples moved by at most 0.024 mV. The pulse at one constant input is the comparator's own, which neetrip:design:phase_margin already lists.

With the cheaper decks the long_feedback_inverter fault's detector decks at ff_n40c and sf_n40c, whose trip search finds no crossing within 30 mV of vth, print the flag value and go on to their transients, so the sign-off reads 3 ns there as at the other 13 corners. The fault stays uncaught while the clean cell fails delay_20mv at ss_n40c. The half_input_pair fault gave 4.323 to 4.776 mV, as before.

## CI budget

CI runs `bash .ci/run` in a fresh clone and must end within 60 minutes on a machine of 2 cores as well as on one of 8. The script checks the tools and PDK_ROOT, installs whichever of make, python3-venv and time from Debian is missing (with --no-remove, so an install that would remove a package fails), builds the virtual environment, runs `make test`, `make check` (the comparator's impedance ratio and phase margin at 15 corners) and `make views`, and then runs the whole sign-off. CI fails when a test fails or none is collected, when a build fails, when the sign-off exits non-zero, and when the sign-off report or a run ledger cannot be read.

The script prints the wall seconds and the busy CPU seconds of each stage, the wall seconds of each check from report.json, the CPU seconds of the whole sign-off, the CPU seconds of the test and check stages' ngspice runs summed by kind, and signoff/pending. A stage's CPU seconds are the busy time of the whole machine over the stage, read from /proc/stat, because the tests' workers come from a fork server whose children's usage never reaches the shell, so they count other work on a shared machine too. The ngspice runs are counted from each run's own resource usage, which neetrip/simulate.py writes to the ledger that NEETRIP_RUN_LEDGER names and `python -m neetrip.ledger` sums by kind of run. A guard stops the sign-off if it would run past the 60 minutes, and its message names every stage that took longer than its allowance (tests 1,200 s, checks 300 s, sign-off 1,740 s and a few seconds for the rest).

### Where the CPU goes

The stage times come from two runs of `bash .ci/run` with CI=true on clean clones with an empty HOME, on this machine with nothing else of note running: commit c32e48f with all 8 cores, and commit 4790ab9, whose decks differ from it in comment lines only, held to two cores with `taskset -c 0,1`. Both gave SIGNOFF OPEN with the same figures as the whole sign-off of commit 43ff81e. Under taskset the tests still start their fixed count of eight workers, which share the two cores.

| Stage | Wall s, 8 cores | Busy CPU s, 8 cores | Wall s, 2 cores | Busy CPU s, 2 cores |
|---|---|---|---|---|
| install | 17 | 20 | 19 | 18 |
| tests (666 passed, 20 expected failures) | 176 | 1,362 | 864 | 1,730 |
| checks | 43 | 165 | 97 | 195 |
| views | 2 | 1 | 2 | 2 |
| sign-off | 540 | 2,774 | 1,472 | 2,845 |
| whole run | 778 | 4,322 | 2,454 | 4,790 |

| Check of the sign-off | Wall s, 8 cores | Wall s, 2 cores |
|---|---|---|
| drc, lvs, pex, lef, rebuilt | 8.7 | 11.1 |
| spec | 173.5 | 754.1 |
| faults | 365.5 | 716.3 |
| whole sign-off | 540 (2,746 CPU s of its processes) | 1,471 (2,833 CPU s of its processes) |

On two cores the run ended after 40.9 minutes, inside the 60, with the sign-off's guard at 2,498 s against the 1,472 s it took. The tests' ngspice runs took 1,174 CPU seconds on 8 cores and 1,518 on two, where eight workers shared two cores.

The sign-off's checks run side by side, with as many ngspice jobs as the machine has cores for the clean cell's benches and two for each fault's own sign-off. The CPU seconds of each bench were measured with `signoff sim signoff/threshold_detector.toml BENCH -j 4` under `time` on clean clones of commit 7d7cae9 (the old decks) and commit 43ff81e (the new ones), and on copies of each with a fault's patch applied, two runs side by side with other work on the machine. These are the sign-off's own runs of the extracted cell, and sums over all corners and samples.

| Bench of the sign-off | CPU s, old decks (7d7cae9) | CPU s, new decks (43ff81e) | New against old |
|---|---|---|---|
| detector, clean cell (spec) | 1,374 | 780 | 57 % |
| offset, clean cell (spec) | 824 | 685 | 83 % |
| detector, long_feedback_inverter fault | 1,164 | 717 | 62 % |
| offset, half_input_pair fault | 826 | 692 | 84 % |
| all four | 4,188 | 2,874 | 69 % |

The tests' ngspice runs, from the run ledger of the test stage (the old figures from the clean clone of commit 7d7cae9 run with the ledger added, the new ones from the clean-clone CI run of commit c32e48f on 8 cores below):

| Runs of the test stage | Runs, old | CPU s, old | Runs, new | CPU s, new |
|---|---|---|---|---|
| mismatch samples of the half-width input pair (tt_27c, sf_n40c) | 80 | 1,006 | 80 | 354 |
| mismatch samples of the design (tt_27c, sf_n40c) | 80 | 963 | 80 | 352 |
| characterisation tables | 93 | 489 | 16 | 277 |
| schematic delay transients | 48 | 209 | 4 | 17 |
| trip searches without mismatch (15 corners) | 15 | 124 | 15 | 57 |
| V-I converter benches | 9 | 33 | 9 | 30 |
| comparator benches | 12 | 45 | 12 | 40 |
| single runs of other tests | 14 | 56 | 26 | 48 |
| all | 351 | 2,925 | 242 | 1,174 |

The check stage's 45 comparator runs took 182 CPU seconds before and 160 after, with the same decks.

### What was made cheaper

The detector deck now takes about 57 % of its CPU seconds and the offset deck about 83 %, so the decks together miss the aim of 40 % (neetrip:ci:deck_cost). The saving comes from the transients' Newton iterations (Transients) and from the trip searches' levels after each crossing (Trip search), and the 50 mV, 1 GHz case no longer runs twice. What remains is set by three costs that the decks cannot remove without changing a measure:

- At -40 C every operating point fails plain Newton and needs gmin stepping. One operating point of an offset sample at sf_n40c took 3.7 s of CPU against 0.8 s for loading the models and the cell, so the four searches' operating points are most of that sample's 8 to 9 s, and the 40 samples at sf_n40c are about half of the offset bench. Source stepping failed at two of the four and left them to ngspice's transient fallback, which the sign-off notes as a possibly unsettled node, so the searches keep ngspice's own order. A single operating point for all four searches read wrong offsets (Trip search).
- The load ladder rings after every output edge, and the trapezoidal rule must follow it, because a damped rule that halved the iterations again moved delays by up to 6.7 ps.
- Each of the 13 transients solves the same operating point again, which at the -40 C corners costs about as much as its transient, because ngspice has no way to start a transient from a stored operating point other than by initial conditions on every node.

The test stage's ngspice CPU fell to 40 % of its old figure with every comparison kept:

- The schematic's trip searches (15 corners and 160 mismatch samples, one process each as before) sweep the span on a 20 mV grid and then ever finer grids over the bracket of the crossing, because in the kit's HSPICE mode (`ngbehavior=hsa`) every DC point is solved afresh, so the points and the trip point are those of the full sweep. In a run of commit 2b6c4ed all 175 gave the same trip points as before to the 7 printed digits.
- The 48 schematic delay transients run as one deck for each corner, each case with its own transient from its own operating point. In a run of commit 2b6c4ed their waveforms were byte-identical to those of one deck per case. The decks have since taken the sign-off bench's transient options (`option xmu=0.45 trtol=40 gminsteps=0`), so their delays move as the sign-off's did, by a few picoseconds, which was not measured on the schematic.
- The characterisation tables that the tests build come from one deck for each corner that holds every finger width, with one device for each width and length. The tables agree with the old ones within 3.5e-5 relative, the largest at a subthreshold current density of 2.7e-13 A/um, and within 1e-7 where the current is above 1 nA.

A ledger run of the test stage alone on this machine beside other work, at commit 2b6c4ed, gave 3,088 against 1,412 CPU seconds of ngspice.

### History

The issue that asked for this work measured commit 7d7cae9 on a clean clone on 8 cores at 3,422 s (tests 882 s, checks 92 s, sign-off 2,415 s, of which spec 905 s and faults 1,508 s) and 12,974 CPU seconds. A clean clone of the same commit, with only the run ledger of neetrip/simulate.py added, took 1,729 s on this machine beside the work on this change: 19 s to install, 504 s of tests (629 passed and 19 expected failures), 49 s of checks, 1 s to build the views and 1,156 s of sign-off (4,643 CPU seconds; spec 377.5 s and faults 777.5 s of wall time). Earlier cuts, recorded in the history of this file, set the 5 ps print step, the smooth staircase and KLU.
