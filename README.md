# SCULL

SCULL is a current-steering split-cascode variable-gain LNA hard macro on
SKY130 for the 2.4 to 2.4835 GHz receiver of a duty-cycled radio. It is an
inductively degenerated cascode whose input device is split into 16 equal
units in five slices of 1, 1, 2, 4 and 8. Every unit has a signal cascode to
the output tank and a dump cascode to its own decoupled return VDUMP, so the
gain code steers current between them while every unit keeps its bias. The input match, the supply
current and the tank capacitance therefore stay fixed, and S21 falls by
20·log10(units/16). A wake-up sequencer on sky130_fd_sc_hd cells turns the
bias on, holds every switchable slice on its dump for 16 clock cycles,
applies the latched gain code, and raises READY three cycles later.

```
make macro     # builds the sequencer netlist, the drawn core and a Python venv, runs the whole macro at tt
make test      # the tests of the bench measurements and scripts
```

Both commands install what they need. `make macro` simulates the extracted
core with every other block as its schematic. They call `signoff`, the sign-off
command of this machine, which the project needs and does not contain. Only a
run that ends in SIGNOFF PASS is signed off. The verdict of
signoff/scull.toml heads the results of section 3, and every figure not yet
met stands on signoff/pending.

## 1. Design

```
 RFIN -Cin-+-Lg-- RFG --+--[16 input units]--+-- signal cascodes -Rs- TANK -+- Cm -- RFOUT
           |            |        |           |                             |
        Rfeed          Cgs      SRC          +-- dump cascodes -- VDUMP  Ld, Ct, Rd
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
kit cells by flow/netlist.py into build/seq/. The core is drawn by
layout/scull_core.tcl from the PDK's device generators, and make writes its
.mag into build/layout/.

| Cell | Contents |
|---|---|
| scull_core | 16 input units (24/0.15 um each), 16 signal and 16 dump cascodes (24/0.25 um), make-before-break steering drivers of slices 1 to 4 with a slow inverter pair on both pass gates, 9 gate-line resistors of about 1.6 to 4.5 kOhm, a local nfet decap under every cascode, and the 5.7 Ohm TANK series resistor Rs; drawn |
| scull_decap | gate-line decaps of 2 pF (4 pF on slice 4's signal line), Cin of 5 pF, 50 pF of VDDA decoupling and a 62 pF damped section, 25 pF on VDUMP fed from VDDA through 33 Ohm, and a 50 Ohm and 0.07 pF snubber at RFIN |
| scull_bias | low-voltage cascode mirror (1:48), VCAS_REF, VCAS (a 2x replica copy of about 50 uA) for the static gates and VCASW (a 20x copy of about 0.6 mA) for the switched lines, lvt IREF switch and power-down clamps, RC filter and Rfeed |
| scull_tank | Ld of 5 nH, a 2.6 fF trim Ct, a 0.94 kOhm damping resistor Rd and the series match Cm of 0.57 pF |
| scull_coil | lumped coil, L in series with ωL/10 at 2.44 GHz, with a winding capacitance for an assumed self-resonance of 24 GHz·(L/1 nH)^-0.8 |
| scull_seqdecap | damped VDDD decoupling of the sequencer |
| scull_seq | sequencer gate netlist, 49 sky130_fd_sc_hd cells, generated |
| scull_input | level above: core, decap, bias, Lg of 7.65 nH, Ls of 0.5 nH, the wire loads between blocks and an estimate of 10 Ohm and 0.15 nH for each gate line's run to its outside decap |
| scull_analog | level above: scull_input, the tank and the wire load to RFOUT |
| scull | the macro: scull_analog, scull_seq and scull_seqdecap |

The steering is make-before-break in both directions. The dump line of a
slice is pulled down through a guard nfet whose gate is the slice's own
signal line, and the signal line through one whose gate is the dump line, so
a line falls only once its partner has risen, and no unit is left without a
current path while the code changes. The switched lines charge from VCASW,
so a code change never pulls VCAS, which holds slice 0's gate.

The kit's cascode couples its drain to its source by about 1.65 fF a unit
in the extraction, most of it within its fingers, and with the unit drain's capacitance the
active signal cascodes are a negative conductance at their drains above
about 5 GHz. The core's TANK therefore leaves through Rs, which turns the
cascodes' 0.3 pF output capacitance into loss above the band. The
conductance that the core presents at TANK is positive from 0.1 to 20 GHz
at every code and corner.

## 2. Ports

The macro's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | 1.62 to 1.98 V, core, bias, tank and steering drivers |
| VDDD | supply | same voltage as VDDA, sequencer |
| VSS | ground | common ground and substrate |
| RFIN | input | 50 Ohm, DC blocked inside |
| RFOUT | output | 50 Ohm, DC blocked by Cm |
| IREF | input | 100 uA into the pin from the system reference, which must comply from 0.8 to 1.0 V; open in power-down, drawing under 0.2 uA at ff_hot with the pin at or below VDDA |
| CLK | input | 32 MHz clock, running while EN is high; the power-down current is with CLK stopped, and with CLK running while EN is low the sequencer's flops draw clock current and the stretch limit of 1 uA is failed |
| EN | input | asynchronous enable and the only reset, low while the supplies rise |
| GAIN[3:0] | input | gain code, 1 + GAIN units feed the tank, stable from EN rising until READY |
| READY | output | high three CLK cycles after the gain code is applied, never high while the bias is off |

While the bias is on, rows iref_headroom and iref_compliance hold the IREF
pin at most 0.15 V above the mirror node and between 0.8 and 1.0 V at every
corner (bias bench), and section 4.8 of the datasheet gives its voltage at
each corner.

## 3. Results

The table below is written by doc/tables.py from the report of the CI run
(build/signoff/scull/report.json of `signoff run signoff/scull.toml`), in
the same call that writes the datasheet's tables, so the two cannot
differ. In that run scull_core is its extraction from the drawn layout with
the fingers folded back (build/layout/scull_core_folded.spice) and every
other block is its schematic. The rows from s21_margin on are the project's
own design margins, not limits of the specification. A missed row stands
on signoff/pending with its best figure, and doc/margin_attempts.rst
records the attempts at it.

<!-- results: written by doc/tables.py from the CI run's report, do not edit -->
Verdict of the run: SIGNOFF OPEN.

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| s21_max_code | ≥ 10 dB | 16.79 | 16 (ss_hot) | met |
| nf_max_code | ≤ 4.5 dB | 2.23 | 2.769 (ss_hot) | met |
| gain_range | ≥ 18 dB | 23.81 | 23.76 (ff_cold) | met |
| gain_range_mismatch | ≥ 18 dB |  | 23.52 (tt sample 7) | met |
| gain_steps | ≥ 0 dB | 0.5362 | 0.5295 (ff_cold) | met |
| gain_steps_mismatch | ≥ 0 dB |  | 0.5136 (tt sample 7) | met |
| nf_rise_6_units | ≤ 6.5 dB | 2.458 | 2.82 (ss_hot) | met |
| nf_rise_6_units_stretch | ≤ 4.5 dB | 2.458 | 2.82 (ss_hot) | met (stretch) |
| s11_every_code | ≤ -7 dB | -16.47 | -15.41 (ff_hot) | met |
| rollett_k | ≥ 1 | 11.95 | 10.96 (ff_cold) | met |
| function_tt | ≥ 10 dB | 16.89 | 16.89 (tt) | met |
| function | ≥ 10 dB | 16.89 | 16.11 (ff_hot) | met |
| wake_up | ≤ 1 us | 0.6754 | 0.6757 (ss_cold) | met |
| power | ≤ 12 mW |  | 9.823 (tt code=11) | met |
| standby_current_stretch | ≤ 1 uA |  | 0.1641 (ff_hot, CLK stopped) | met (stretch) |
| model_agreement | ≤ 0.7 dB | 0.004761 | 0.006542 (ff_hot) | met |
| logic_bench | ≤ 0 | 0 | 0 (tt) | met |
| logic_reset | ≤ 0 | 0 | 0 (tt) | met |
| flow_setup | ≥ 0 ns | 22.45 | 22.45 (tt) | met |
| flow_hold | ≥ 0 ns | 0.1552 | 0.1552 (tt) | met |
| flow_routing | ≤ 0 | 0 | 0 (tt) | met |
| s21_margin | ≥ 16.5 dB | 16.79 | 16 (ss_hot) | missed, pending |
| s11_margin | ≤ -15 dB | -16.47 | -15.41 (ff_hot) | met |
| s22_band | ≤ -10 dB | -18.49 | -10.24 (ss_hot) | met |
| output_passive | ≥ 0.001 mS | 0.004685 | 0.003713 (ss_hot) | met |
| output_margin | ≥ 0.001 mS | 0.5691 | 0.4662 (ff_cold) | met |
| stability_20g | ≥ 1 |  | 5.842 (ff_cold coil_srf_scale=0.7) | met |
| stability_20g_mu | ≥ 1 |  | 1.009 (ff_cold coil_srf_scale=0.7) | met |
| stability_hf_mu | ≥ 1 |  | 1.019 (ff_cold coil_srf_scale=0.7) | met |
| nf_margin | ≤ 2.7 dB | 2.23 | 2.769 (ss_hot) | missed, pending |
| gain_law | ≤ 0.5 dB | 0.2422 | 0.2945 (ff_cold) | met |
| ready_gain | ≤ 0.2 dB | 0.007881 | 0.1863 (ss_cold) | met |
| ready_cgs0 | ≤ 20 mV | 0.2946 | 0.4344 (ff_cold) | met |
| wake_margin | ≤ 0.7 us | 0.6754 | 0.6757 (ss_cold) | met |
| code_step | ≤ 10 % | 5.32 | 8.223 (ff_cold) | met |
| power_margin | ≤ 10 mW |  | 9.823 (tt code=11) | met |
| iref_headroom | ≤ 0.15 V | 0.05746 | 0.06905 (ss_cold) | met |
| iref_compliance | ≥ 0.8, ≤ 1 V | 0.881 | 0.8284 (ff_hot) | met |
| model_code0 | ≤ 0.5 dB | 0.0734 | 0.1277 (ff_cold) | met |
<!-- end of results -->

The drawn core has its own configuration, signoff/scull_core.toml, whose
`signoff run` checks DRC in the KLayout deck and Magic's full rules, LVS, a
capacitance-only extraction, and its row on the slice weights (DC current
of slices 1 to 4 against 1, 2, 4 and 8 times slice 0, at most 2%) at every
corner. It ends in SIGNOFF PASS.

.ci/run on a fresh clone with an empty HOME, which builds everything, runs
both configurations and the tests, took 617 s (10.3 minutes) on 8 cores.

## 4. Benches

The benches are plain ngspice decks in benches/, with scripts in
benches/post/ that turn each run's data into figures. The AC benches drive
scull_analog with its steering and bias-enable pins on sky130_fd_sc_hd__buf_2
cells from static sources. The transient benches run the whole macro with the
sequencer on transistors, with Gear integration, because the trapezoidal rule
can step across a CLK edge and flip a flop.

| Bench | Circuit | Analysis | Figures |
|---|---|---|---|
| sparam | scull_analog, 16 codes, and a copy of scull_input probed at TANK | .sp 2.4 to 2.4835 GHz (10 points), 0.1 to 10 GHz and 0.1 to 20 GHz; .ac at TANK | s21_min_db, s11_max_db, s22_max_db, k_min (to 10 GHz), k_min_20g, mu_min_20g, s22_max_mag_20g (to 20 GHz), mu_min_hf (3 to 20 GHz), g_tank_min_ms, g_tank_min_hf_ms (5 to 20 GHz), code_share_pct |
| steps | scull_analog, 16 codes | .sp in band | range_db, step_min_db, law_error_max_db, S21 at 2.44 GHz and the error of every code |
| noise | scull_analog, codes 15 and 5 | .noise in band, source at 290 K, noiseless load | nf_max_db, nf_rise_db |
| macro | scull, code 15 | transient: wake-up, then a 64-point 2.44 GHz tone | wake_us, gain_db, gain_short_at_ready_db, cgs0_dip_mv, ready_rises, code_dip_share |
| supply | scull, one code a run (16 runs) | transient | power_mw, gain_short_at_ready_db, ready_rises, iref_ua, vdd_v |
| standby | scull, EN low, CLK stopped | transient | idd_ua and the three pin currents |
| bias | scull_analog, BIAS_EN stepped | transient | iref_pin_v, pin_drop_v, the reference current, the mirror ratio, VCAS and VCASW against VCAS_REF, settling |
| codestep | scull_analog, codes 0 to 15, 15 to 0, 7 to 8 and 8 to 7 | transient | vdda_excursion_pct, the VDDA extremes and the tank settling of each step |
| core_weights | scull_core alone (signoff/scull_core.toml) | transient | weight_error_pct |
| model | block decks, scull_analog and the SystemVerilog model in Icarus (command) | .sp, .noise, transient, RTL | gain_error_db and the model's other errors |
| logic | the sequencer's RTL behind the model, and the reset test, in Icarus (command) | RTL | failures, reset_unknown |
| flow | the stock OpenROAD flow on the synthesised sequencer (command) | place and route, slow and fast | setup_slack_ns, hold_slack_ns, violations |
| enfall | scull, EN falling after READY | transient | READY and BIAS_EN fall times (no row) |

Every bench sees 50 Ohm ports with 100 fF pads, a 1 nH and 0.2 Ohm feed on
each supply, and an IREF from a low-voltage cascode pfet_01v8 mirror on its
own supply. Power is the sum of the VDDA, VDDD and IREF pin currents times
the supply voltage. Wake-up runs from the EN edge until READY is high and the
VDDA current stays within 2% of its mean from 2.0 to 2.3 us after EN. The
macro and supply scripts refuse a run in which READY rises more than once
after EN, because that is a restart of the sequencer, and one in which READY
does not rise on the sequencer's 22nd CLK edge after EN, because a flop
flipped on transistors can raise it early with a wrong code.

Any bench can be run at one corner with `make bench BENCH=sparam
CORNER=ss_cold`. The sign-off of the macro is `make signoff`, and CI runs
.ci/run, which signs off every configuration in signoff/.

## 5. Layout

layout/scull_core.tcl draws the 16 units in one row in the slice order
4 3 4 2 4 3 4 0 1 4 3 4 2 4 3 4, with a dummy unit at each end, both
cascodes above each unit with a local gate decap below each, the two
resistors of Rs on their sides between the row and the drivers, and the
four driver slices with their gate resistors to the right. `make layout` runs it in Magic, `make fold` extracts
the core with `signoff extract` and folds each device's fingers back into
one instance (layout/fold.py), and `make picture` draws doc/scull_core.png
from the GDS with layout/picture.py.

![Drawn core](doc/scull_core.png)

## 6. Datasheet and records

doc/datasheet.rst is the datasheet: design, ports, operation, electrical
characteristics at every corner, the real-number model, the sequencer and
the layout. `make datasheet` runs doc/tables.py on the report and the runs
of the last `signoff run signoff/scull.toml` (build/signoff/scull/), which
writes the tables of sections 4.2 to 4.9 and 5.4 and the results of section
3 above in one call. Its curves come from `make plots`. `make touchstone` writes a Touchstone file of every code at
each corner into build/touchstone/.

These runs are kept out of CI and recorded in doc/:

- doc/crossings.rst: each block's bench and the model bench at the
  crossings of the specification's ranges (`make crossings`), and 200
  mismatch samples of the steps bench at tt (`make mismatch`).
- doc/bias_runs.rst: the IREF pin, bias settling, the supply power with
  IREF at 120 uA and at 1.98 V, the VCASW sizing, and records of an earlier
  design (a wake-up after standby, the mirror ratio over VDDA and the poly
  resistors' noise share).
- doc/sequencer_flow.rst: the sequencer's place and route and the order in
  which READY and BIAS_EN fall.
- The two-tone IIP3 at every code (`make iip3`) is in section 4.10 of the
  datasheet.
- doc/design_review.rst: the review's findings, each with its fix and the
  run that covers it.
- doc/margin_attempts.rst: the attempts at the design margins still on
  signoff/pending. `make match_solve` solves Lg and Ls on the core as
  built, `make feed` records the gain law with a 0.5, 1 and 2 nH supply
  feed, `make noise_sweep` the gate-source capacitor sweep, and
  `make crossings_srf` the sparam bench at the crossings with every coil's
  self-resonance 30% lower.
- doc/failures.rst: the failures met on the way, with cause and fix, and
  the figures of earlier designs.

## 7. Tools

The project needs `signoff`, ngspice, Yosys, Icarus Verilog (iverilog and
vvp), Magic, KLayout's Python module ($PYTHON_EXE) and the OpenROAD flow
scripts at $FLOW_HOME, which this machine provides, and the SKY130 PDK at
$PDK_ROOT. make installs numpy and pytest into build/venv from the package
registry, and `make plots` adds matplotlib.
