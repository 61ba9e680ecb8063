# neetrip

neetrip sizes, lays out and signs off `threshold_detector`, a fast continuous-time threshold comparator on SKY130. The cell is the threshold detector of an IR-UWB receiver that times the first path of a pulse for ranging. It follows "A Low-Complexity CMOS Receiver for UWB signals" (Gonzales Huamán, Delft University of Technology, 2017), sections 4.1.1 and 5.1.

## Design

The cell is drawn flat and contains three stages.

1. A self-biased inverter-based V-I converter of the Bazes type. Two CMOS inverters share a PMOS tail and an NMOS tail, and the output of the threshold inverter (vbias) drives both tail gates. The output current of the signal inverter drives the comparator.
2. A current comparator of the Traff type with resistive feedback. An NMOS and a PMOS source follower in push-pull hold the input node and are driven from it through the feedback inverter. An always-on MOS device from the feedback inverter's output back to the input node holds that node at the inverter's switching point at rest.
3. A tapered inverter driver into the load of the thesis testbench (table 5.1), which is a 1 nH bond wire, a 4 mm trace and a 2.5 pF switch input. The driver sees about 3.75 pF behind 1.5 nH. The load is placed in the testbenches and never in the cell.

Only `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` are used, at vdd = 1.8 V. The schematic is a flat SPICE netlist with one line per device giving the total width and the finger count.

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
| `make`, `make views` | Creates .venv with `python3 -m venv`, installs the package with its test extra and writes the views of designs/threshold_detector/sizes.yaml. The netlist, the Magic script and the LEF go to build/views, and Magic writes the GDS to build/gds. |
| `make test` | Runs pytest in the virtual environment. |
| `make update-views` | Builds the views and copies the netlist, the Magic script and the LEF into designs/threshold_detector/, where the sign-off compares them with the built ones. |
| `make signoff` | Builds the views and runs the whole sign-off. |
| `make clean` | Removes build/. |

SIZES selects another sizes file, and PYTHON selects the interpreter that the virtual environment is made from.

The Python packages (numpy, scipy, jinja2, pyyaml and pytest) come from PyPI. Everything else is the machine's: ngspice, Magic, Netgen, KLayout, OpenVAF, the sky130A PDK under PDK_ROOT and `signoff`.

## Sign-off

`signoff` is a tool that the project needs. It is on this machine's PATH and is not installed by the project. The sign-off is

```
signoff run signoff/threshold_detector.toml
```

and its report is written to build/signoff/threshold_detector/report.json. The last line printed is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN exits 0 and means that every failing item is listed in signoff/pending, the one list of what is not met or not built. SIGNOFF FAIL exits 1 and SIGNOFF ERROR exits 2. No release is cut while signoff/pending holds a row.

## Sign-off figures

The rows, bounds and corners are locked in signoff/threshold_detector.limits.toml. Every binding row must hold on the extracted netlist at all 15 corners (tt, ss, ff, sf and fs at -40, 27 and 85 C). The offset row is judged on 40 fixed-seed mismatch samples at tt_27c, ss_n40c, sf_n40c and ff_85c. The stretch rows are printed and gate nothing. Each figure entered below names the CI run whose report.json it comes from.

| Row | Bound | Worst figure | Corner | Run |
|---|---|---|---|---|
| delay_20mv | at most 1.5 ns | not measured yet | | |
| dispersion | at most 400 ps | not measured yet | | |
| offset_sigma | at most 5 mV | not measured yet | | |
| supply_current | at most 2 mA | not measured yet | | |
| toggle_500mhz | 1 | not measured yet | | |
| area | at most 5000 um2 | not measured yet | | |

## CI budget

CI runs `bash .ci/run` in a fresh clone and must end within 60 minutes on two cores. The script checks the tools and PDK_ROOT, installs make, python3-venv and time from Debian, builds the virtual environment, runs `make test` and `make views`, and then runs the whole sign-off. It prints the wall seconds of each check from report.json, the CPU seconds of the whole sign-off, signoff/pending and the wall time of each stage. CI fails when a test fails or none is collected, when a build fails, and when the sign-off exits non-zero. A guard stops the sign-off if it would run past the 60 minutes.

The checks run side by side, so report.json records wall seconds for each check and CI measures CPU seconds for the whole sign-off only.

| Check | Wall seconds | CPU seconds |
|---|---|---|
| lock | not measured yet | not recorded per check |
| drc | not measured yet | not recorded per check |
| lvs | not measured yet | not recorded per check |
| pex | not measured yet | not recorded per check |
| lef | not measured yet | not recorded per check |
| spec | not measured yet | not recorded per check |
| rebuilt | not measured yet | not recorded per check |
| goals | not measured yet | not recorded per check |
| faults | not measured yet | not recorded per check |
| whole sign-off | not measured yet | not measured yet |
