* extracted.spice with a capacitor to a fragment of vbias, a net the schematic does not hold
.subckt threshold_detector vin vth out vdd vss
X0 out__t0 vin__t0 vdd__t0 vdd__t0 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 out__t1 vin__t1 vss__t1 vss__t1 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 vss__t1 vth vss__t1 vss__t1 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
* vin: 15 ohm to n0, two 20 ohm in parallel to t0, 30 and 40 ohm in series to t1
Rw0 vin vin__n0 15
Rw1 vin__n0 vin__t0 20
Rw2 vin__t0 vin__n0 20
Rw3 vin__n0 vin__n1 30
Rw4 vin__n1 vin__t1 40
* out: 100 ohm from t0 to n0, then 100 ohm beside 50 + 50 ohm to the port, and 25 ohm on to t1
Rw5 out__t0 out__n0 100
Rw6 out__n0 out 100
Rw7 out__n0 out__n1 50
Rw8 out__n1 out 50
Rw9 out out__t1 25
Rw10 vdd vdd__t0 2
Rw11 vdd__t0 vdd__n0 3
Rw12 vss vss__t1 1
Cw0 vin__n0 vss 1.0f
Cw1 vin vdd 0.5f
Cw2 vin__t1 vss__t1 3e-16
Cw3 vin__n0 out__n1 2.0f
Cw4 out__n0 vin__n1 1.5f
Cw5 vth vbias__n0 0.7f
Cw6 vss vth 0.4f
Cw7 out__n1 vdd__n0 1.2f
Cw8 out vss 0.6f
Cw9 out__n0 out__t1 0.3f
Cw10 vdd vss 2f
.ends threshold_detector
