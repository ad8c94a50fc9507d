# SCULL

SCULL is a current-steering split-cascode variable-gain LNA hard macro on
SKY130 for the 2.4 to 2.4835 GHz receiver of a duty-cycled radio. It is an
inductively degenerated cascode whose input device is split into 16 equal
units in five slices of 1, 1, 2, 4 and 8. Every unit has a signal cascode to
the output tank and a dump cascode to VDDA, so the gain code steers current
between them while every unit keeps its bias. The input match, the supply
current and the tank capacitance therefore stay fixed, and S21 falls by
20·log10(units/16). A wake-up sequencer on sky130_fd_sc_hd cells turns the
bias on, holds every switchable slice on its dump for 16 clock cycles, then
applies the latched gain code and raises READY.

```
make macro     # builds the sequencer netlist and a Python venv, runs the whole macro at tt
make test      # the tests of the bench measurements
```

Both commands install what they need. They call `signoff`, the sign-off
command of this machine, which the project needs and does not contain. Only a
run that ends in SIGNOFF PASS is signed off. The present design ends in
SIGNOFF OPEN, and signoff/pending lists what is still open.

## 1. Block diagram

```
 RFIN -Cin-+-Lg-- RFG --+--[16 input units]--+-- signal cascodes --- TANK -+- Cm -- RFOUT
           |            |        |           |                             |
        Rfeed          Cgs      SRC          +-- dump cascodes -- VDDA    Ld, Ct
           |                     |                    ^                    |
 IREF -- bias mirror -- VB      Ls                    |                   VDDA
            ^                    |        CGS0..4, CGD1..4 gate lines
         BIAS_EN                VSS       (res_high_po + cap_mim_m3_1)
            |                                         ^
 EN, CLK, GAIN[3:0] --> sequencer --> STEER[4:1] --> steering drivers
                            +------> READY
```

The blocks are hand-written SPICE subcircuits in spice/, one a file, with the
reason for each size beside the device. The sequencer is SystemVerilog in
rtl/, synthesised by Yosys (flow/synth.tcl) and written as a SPICE netlist of
kit cells by flow/netlist.py into build/seq/.

| Cell | Contents |
|---|---|
| scull_core | 16 input units (24/0.15 um each), 16 signal and 16 dump cascodes, steering drivers of slices 1 to 4, 9 gate-line resistors of 4.7 kOhm |
| scull_core_wires | estimated wire capacitance of the core's nets, until the core is drawn |
| scull_decap | 9 gate-line decaps of 2 pF, Cin of 5 pF, 50 pF of VDDA decoupling and a 62 pF damped section |
| scull_bias | low-voltage cascode mirror (1:48), VCAS_REF and VCAS branches, IREF switch and power-down clamps, RC filter and Rfeed |
| scull_tank | Ld of 5 nH, Ct of 0.27 pF and the series match Cm of 0.35 pF |
| scull_coil | lumped coil, L in series with ωL/10 at 2.44 GHz |
| scull_seqdecap | damped VDDD decoupling of the sequencer |
| scull_seq | sequencer gate netlist, 36 sky130_fd_sc_hd cells, generated |
| scull_analog | level above: core, wires, decap, bias, tank, Lg of 8.5 nH and Ls of 0.7 nH |
| scull | the macro: scull_analog, scull_seq and scull_seqdecap |

## 2. Ports

The macro's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | 1.62 to 1.98 V, core, bias, tank and steering drivers |
| VDDD | supply | same voltage as VDDA, sequencer |
| VSS | ground | common ground and substrate |
| RFIN | input | 50 Ohm, DC blocked inside |
| RFOUT | output | 50 Ohm, DC blocked by Cm |
| IREF | input | 100 uA into the pin from the system reference, open in power-down |
| CLK | input | 32 MHz clock, running while EN is high |
| EN | input | asynchronous enable and the only reset, low while the supplies rise |
| GAIN[3:0] | input | gain code, 1 + GAIN units feed the tank, stable from EN rising until READY |
| READY | output | high once the gain code is applied, never high while the bias is off |

## 3. Results

The figures below are from `signoff run signoff/scull.toml`, run by .ci/run
on a clean clone, on the first-cut schematic (every block as transistors, the sequencer as its kit-cell netlist,
estimated wire loads, no layout). Each is the worst over the corners that the
row names, and over the 20 mismatch samples where the row has them.

The table gives the typical-corner figure and the worst figure with where it
occurred. Every row that has a bench is met at every corner it names. The
rows without a bench are not measured yet and stand on signoff/pending.

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| s21_max_code | ≥ 10 dB | 17.9 | 16.4 (ss_hot) | met |
| nf_max_code | ≤ 4.5 dB | 1.86 | 2.29 (ss_hot) | met |
| gain_range | ≥ 18 dB | 23.3 | 23.2 (ss_cold) | met |
| gain_range_mismatch | ≥ 18 dB | 23.0 to 23.6 over 20 samples | 23.0 (tt sample 17) | met |
| gain_steps | ≥ 0 dB | 0.40 | 0.40 (tt) | met |
| gain_steps_mismatch | ≥ 0 dB | 0.38 to 0.41 over 20 samples | 0.38 (tt sample 2) | met |
| nf_rise_6_units | ≤ 6.5 dB | 2.52 | 2.88 (ss_hot) | met |
| nf_rise_6_units_stretch | ≤ 4.5 dB | 2.52 | 2.88 (ss_hot) | met (stretch) |
| s11_every_code | ≤ -7 dB | -15.5 | -14.2 (ff_cold) | met |
| rollett_k | ≥ 1 | 3.59 | 3.10 (ff_cold) | met |
| function_tt | ≥ 10 dB | 17.9 | 17.9 (tt) | met |
| function | ≥ 10 dB | 17.9 | 16.5 (ss_hot) | met |
| wake_up | ≤ 1.0 us | 0.628 | 0.649 (ss_cold) | met |
| power | ≤ 12 mW | 9.56 | 9.56 (tt, the row's only corner) | met |
| standby_current_stretch | ≤ 1.0 uA | (row at ff_hot only) | 0.0109 (ff_hot) | met (stretch) |
| model_agreement | ≤ 0.7 dB | | | not measured, pending |
| logic_bench | ≤ 0 | | | not measured, pending |
| logic_reset | ≤ 0 | | | not measured, pending |
| flow_setup | ≥ 0 ns | | | not measured, pending |
| flow_hold | ≥ 0 ns | | | not measured, pending |
| flow_routing | ≤ 0 | | | not measured, pending |

In the macro bench READY rose 0.581 us after EN at every corner, and the
VDDA current settled within 2% some 35 to 70 ns later, as the gate lines
charged. The tone gain at tt (17.9 dB) lies 0.3 dB under the .sp figure at
2.44 GHz (18.2 dB). ngspice reported 121 s of analysis time for the macro
bench at ss_cold (217 s at ff_cold), and the whole CI run took 11 minutes on
8 cores, most of it the supply bench.
At code 0 the gain relative to code 15 lies between 0.73 dB under (ff_cold)
and 0.78 dB over (ss_cold) the ideal 20·log10(1/16), and 0.39 dB over at tt
(steps bench at the five corners, after the ninth damped section).

## 4. Benches

The benches are plain ngspice decks in benches/, with scripts in
benches/post/ that turn each run's data into figures. The AC benches drive
scull_analog with its steering and bias-enable pins on sky130_fd_sc_hd__buf_2
cells from static sources. The transient benches run the whole macro with the
sequencer on transistors.

| Bench | Circuit | Analysis | Figures |
|---|---|---|---|
| sparam | scull_analog, 16 codes | .sp 2.4 to 2.4835 GHz (10 points) and 0.1 to 10 GHz | s21_min_db, s11_max_db, k_min |
| steps | scull_analog, 16 codes | .sp in band | range_db, step_min_db, code0 to code3 error |
| noise | scull_analog, codes 15 and 5 | .noise in band, source at 290 K, noiseless load | nf_max_db, nf_rise_db |
| macro | scull, code 15 | transient: wake-up, then a 2.44 GHz tone | wake_us, gain_db |
| supply | scull, 16 codes | 16 transients | power_max_mw |
| standby | scull, EN low, CLK stopped | transient | idd_ua and the three pin currents |

Every bench sees 50 Ohm ports with 100 fF pads, a 1 nH and 0.2 Ohm feed on
each supply, and an IREF from a pfet_01v8 mirror on its own supply. Power is
the sum of the VDDA, VDDD and IREF pin currents times the supply voltage.
Wake-up runs from the EN edge until READY is high and the VDDA current stays
within 2% of its mean from 2.0 to 2.3 us after EN.

Any bench can be run at one corner with `make bench BENCH=sparam
CORNER=ss_cold`. The sign-off of the whole configuration is `make signoff`,
and CI runs .ci/run.

## 5. Not yet built

The real-number model, the logic and flow benches, the drawn core with its
configuration of kind analog, the planted faults and the IIP3 record are not
built yet. signoff/pending lists each of them.
