.. ===========================================================================
.. datasheet.rst    SCULL variable-gain LNA macro datasheet
.. ===========================================================================

===============
SCULL datasheet
===============

1. Design
=========

1.1 Circuit
-----------

SCULL is a single-ended, inductively degenerated cascode LNA for the 2.4 to
2.4835 GHz band on SKY130, with a 4-bit gain code and a wake-up sequencer.
Its input device is split into 16 equal units (nfet_01v8, 24/0.15 um each),
grouped into five slices of 1, 1, 2, 4 and 8 units. Every unit has two
cascodes on its drain. The signal cascode feeds the output tank, and the
dump cascode returns the unit's current on VDUMP. Slice 0 always feeds the
tank, and GAIN[3:0] steers slices 1 to 4, so 1 + GAIN units feed the tank
and the others dump. Every unit keeps its current in every code, so the
input match, the supply current and the tank's capacitance stay fixed, and
S21 falls by 20·log10(units/16).

::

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

VDUMP is decoupled by 25 pF of MIM at the core and fed from VDDA through
about 33 Ohm (three res_high_po of 5.73/0.5 um in parallel). The RF part of
the dump current therefore returns locally and no longer flows through Ld,
where it would reach TANK in antiphase to the signal current. A small share
of it still reaches VDDA through the feed.

The cascode gates of each slice are driven through a gate resistor and a
MIM decap, so each gate line is an RF ground. Every line has a 2 pF decap
outside the core, except slice 4's signal line, which carries eight cascode
gates and has 4 pF. Every cascode gate also has a local decap in the core, an nfet
in inversion beside it (2.5/6 um under a signal cascode, about 110 fF, and
1.8/6 um under a dump cascode, about 80 fF), so the cascodes' RF ground
does not rest on the run to the outside decap. The gate resistors
(res_high_po, 0.86 to 3.52 um long, about 1.6 to 4.5 kOhm at tt) are sized
so that each line, with its local decaps and, on a switched line, the pass
pfet's 2 kOhm at ss_cold, settles as fast as a 4.7 kOhm line with its
outside decap alone (2.35 kOhm on slice 4's signal line).
In the level above, each
line reaches its outside decap through a run estimated at 10 Ohm and
0.15 nH, because the capacitance-only extraction of the core holds
neither.

The steering is make-before-break in both directions. Each pull-down of a
gate line has a series guard nfet of 0.6/0.5 um whose gate is the partner
line, so a line falls only once its partner has risen, and no unit is left
without a current path while the code changes.

The bias copies IREF into the units at 1:48 through a low-voltage cascode
mirror whose reference devices are unit replicas. The switched lines charge
from VCASW, a 20x copy of the VCAS_REF stack (about 0.6 mA, 4 pF), which is
sized for the code step (section 3.2). VCAS, a 2x copy of about 50 uA with
4 pF, holds only static gates (slice 0's signal line and its decap). A code
change therefore does not pull the static gate of slice 0. Supply power at
tt is given for every code in section 4.7.

The core's TANK leaves through Rs, two 11.5 Ohm n-diffusion resistors
(sky130_fd_pr__res_generic_nd, 22/2.1 um) in parallel, 5.7 Ohm in all. The
kit's cascode couples its drain to its source by about 1.65 fF a unit in
the extraction, most of it within the generated fingers, and with the unit
drain's capacitance the active signal cascodes are a negative conductance
above about 5 GHz (-0.51 mS at 10.0 GHz at code 15 and ff_cold with Rs
removed, the margin attempts, section 3.4). Rs turns the cascodes' output capacitance into loss above the
band. The cascodes' contacts cover a quarter of each finger (diffcov 25),
and the signal cascodes' bars lie 0.7 um off the centre with TANK's buses
below them, to reduce the coupling. The conductance that the core presents
at TANK is positive from 0.1 to 20 GHz at every code and corner, and from
5 to 20 GHz it is at least 0.45 mS (sparam bench, extracted core, the margin
attempts, section 3).

The input is matched by Lg of 7.65 nH and Ls of 0.5 nH, solved on the
extracted core by ``make match_solve`` (the margin attempts, section 1.4).
Above the resonance of Ls with the capacitance at SRC (near 11 GHz, an
estimate) the source degeneration turns capacitive and the gate shows a
negative resistance,
which reaches RFIN through the winding capacitance of Lg. A snubber of
50 Ohm (two res_high_po of 5.73/0.5 um in parallel) and 0.07 pF from RFIN
to VSS loads the port there. It takes about 0.06 mS at 2.44 GHz and holds
K and mu above 1 from 1 to 20 GHz at every code, at both assumed coil
self-resonances, at every corner (rows stability_20g, stability_20g_mu and
stability_hf_mu) and at every crossing (the crossings record).

The output tank is Ld of 5 nH with a 2.6 fF trim capacitor Ct and a
0.94 kOhm damping resistor Rd, and a 0.57 pF series capacitor Cm (16.8 um
square) matches it to 50 Ohm. Rd is kept because a lossless L-match around
a coil of Q 10 cannot hold S22 at -10 dB or less over the MIM corners (the
margin attempts, section 1.2).

Every coil is a lumped model with Q = 10 and its exact inductance at
2.44 GHz, and a winding capacitance across its terminals. Its
self-resonance is assumed to be 24 GHz·(L/1 nH)^-0.8, a fit to the kit's
three lumped spiral models and not an EM run. This places Ld at 6.6 GHz, Lg
at about 5 GHz and Ls at about 45 GHz.

1.2 Blocks
----------

The blocks are hand-written SPICE subcircuits, one a file, except the
sequencer netlist, which make writes from the RTL. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Cell
     - Contents
     - Form
   * - scull_core
     - 16 input units, 16 signal and 16 dump cascodes (24/0.25 um),
       make-before-break steering drivers of slices 1 to 4 with a guard
       nfet on every pull-down, a slow inverter pair on both pass gates of
       each slice, 9 gate-line resistors of about 1.6 to 4.5 kOhm, a local
       nfet decap under every cascode and the 5.7 Ohm TANK resistor Rs
     - drawn, extracted
   * - scull_decap
     - 9 gate-line decaps of 2 pF (4 pF on slice 4's signal line), Cin of
       5 pF, 50 pF of VDDA decoupling and a 62 pF damped section, 25 pF on
       VDUMP fed from VDDA through about 33 Ohm, and the 50 Ohm and
       0.07 pF snubber at RFIN
     - schematic
   * - scull_bias
     - low-voltage cascode mirror (1:48), VCAS_REF, VCAS and its copy VCASW
       for the switched lines, lvt IREF switch and power-down clamps, RC
       filter and Rfeed
     - schematic
   * - scull_tank
     - Ld of 5 nH, a 2.6 fF trim Ct, the 0.94 kOhm damping resistor Rd and
       Cm of 0.57 pF
     - schematic
   * - scull_coil
     - lumped coil, L in series with ωL/10 at 2.44 GHz, with a winding
       capacitance for the assumed self-resonance
     - schematic
   * - scull_seqdecap
     - damped VDDD decoupling of the sequencer
     - schematic
   * - scull_seq
     - sequencer gate netlist, 49 sky130_fd_sc_hd cells
     - generated, placed and routed
   * - scull_input
     - level above: core, decap, bias, Lg of 7.65 nH, Ls of 0.5 nH, the
       wire loads up to TANK and a run estimate of 10 Ohm and 0.15 nH from
       every gate line to its outside decap
     -
   * - scull_analog
     - level above: scull_input, the tank and the wire load to RFOUT
     -
   * - scull
     - the macro: scull_analog, scull_seq and scull_seqdecap
     -

2. Ports
========

The macro's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - VDDA
     - supply
     - 1.62 to 1.98 V: core, bias, tank and steering drivers
   * - VDDD
     - supply
     - same voltage as VDDA: sequencer
   * - VSS
     - ground
     - common ground and substrate
   * - RFIN
     - input
     - 50 Ohm, DC blocked inside
   * - RFOUT
     - output
     - 50 Ohm, DC blocked by Cm
   * - IREF
     - input
     - 100 uA into the pin from the system reference, which must comply
       from 0.8 to 1.0 V (section 4.8); open in power-down with the pin at
       or below VDDA (section 3.4)
   * - CLK
     - input
     - 32 MHz clock, running while EN is high; the power-down current of
       section 4.9 is with CLK stopped (section 3.4)
   * - EN
     - input
     - asynchronous enable and the only reset, low while the supplies rise
   * - GAIN[3:0]
     - input
     - gain code, 1 + GAIN units feed the tank, stable from EN rising
       until READY
   * - READY
     - output
     - high three CLK cycles after the gain code is applied, never high
       while the bias is off

3. Operation
============

3.1 Wake-up
-----------

While EN is low every register of the sequencer is held clear, so BIAS_EN,
STEER[4:1] and READY are low, the bias is off and every switchable slice
dumps. EN is released into the CLK domain by a two-stage synchronizer. The
sequence after EN rises is listed below, in CLK edges after the EN edge.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - CLK edge
     - Event
   * - 1 and 2
     - the synchronizer releases
   * - 3
     - BIAS_EN rises, every switchable slice dumps, the count starts
   * - 3 to 19
     - 16 cycles of dump while the bias settles
   * - 19
     - on the 16th dump edge GAIN[3:0] is captured into STEER[4:1]
   * - 19 to 22
     - 3 cycles while the switched gate lines settle (SETTLE_CYCLES = 3)
   * - 22
     - READY rises

READY therefore follows EN by 21 to 22 periods (656 to 688 ns at 32 MHz).
When READY rises, the tank's DC current is within 0.2 dB of final at code 15
at the five corners without mismatch (row ready_gain, macro bench). The
supply bench prints the same figure, gain_short_at_ready_db, for every code
at tt, and no row judges it there. The RF gain lags that current. The gain
is not yet within 0.2 dB of final when READY rises at ss_cold, under
mismatch, or with a slow pfet and a fast nfet at -40 C (failing). Wake-up,
the time from the EN edge until READY is high and the VDDA current stays
within 2% of its final value, is given for every corner in section 4.6
(macro bench).

3.2 Gain code
-------------

GAIN[3:0] is read once, on the 16th dump edge, and 1 + GAIN units then feed
the tank. A change of GAIN while READY is high is ignored until the next
enable. Every code must lie within 0.5 dB of the ideal law
20·log10((GAIN + 1)/16) relative to code 15 (row gain_law, steps bench,
law_error_max_db), which binds at the five corners without mismatch.
Slice 4's eight cascodes feed their gate-drain current into one line, which
therefore has a 4 pF decap. Under mismatch the law is looser. In 200
mismatch samples of the steps bench at tt, 31 put a code more than 0.5 dB
off the law (30 of them at code 0), the worst 0.83 dB at code 0, whose one
unit carries its own mismatch with a sigma of 0.26 dB (the crossings and
mismatch records, section 6, run on this design).

A code step swings both 128 um pass gates of a slice, whose n-wells sit on
VDDA, and each couples a spike of VDDA current into the supply. Two slow
inverters in a chain (1/1 um pfet, 0.5/1 um nfet) drive the signal pass gate
from STEER and the dump pass gate from the signal one, so the two gates
swing together in opposite directions and their spikes cancel. The largest
excursion from final is 8.22% at ff_cold and 5.32 to 5.74% at the other
corners (codestep bench, extracted core, CI run), against the 10% design
margin of row code_step. The tank current settles within 2% of final in
75 ns (ff_cold) to 144 ns (ss_hot, step 15 to 0) after the slowest step.

The switched lines charge from VCASW, whose 20 stacks set how fast the
lines settle. The bias records, section 9, give the sizing runs.

3.3 Power-down
--------------

EN falling clears every register at once. READY is gated with EN itself and
falls first, then BIAS_EN turns the bias off and every slice returns to its
dump cascode. READY's gate carries EN, so READY falls first on transistors
too (section 6.4). With BIAS_EN low the IREF pin is open, while it stays at
or below VDDA (section 3.4), and the mirror gate, VCAS and VCASW are
grounded. The power-down current is given in section 4.9.

3.4 Requirements on the system
------------------------------

The system must hold EN low while the supplies rise, because EN is the
sequencer's only reset. It must keep CLK running while EN is high. The
power-down current of section 4.9 is with CLK stopped. With CLK running
while EN is low, the sequencer's flops draw clock current and the stretch
limit of 1 uA is failed. GAIN must be stable from EN rising until READY.
The IREF source must hold 100 uA at the pin voltages of section 4.8. While
EN is low, the reference must be off or must not pull the IREF pin above
VDDA, because the lvt pfet switch in series with the pin holds its gate at
VDDA and a pin above VDDA turns it on.

4. Electrical characteristics
=============================

4.1 Conditions and design margins
---------------------------------

Every figure in this section comes from the extracted core, the folded
extraction of the drawn scull_core, with every other block as its
schematic. The five corners are listed below. Slow corners take the high
resistor and capacitor corners, fast ones the low.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - Process
     - VDDA, VDDD
     - Temperature
     - Resistors, capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Every bench sees 50 Ohm ports with 100 fF pads, a 1 nH and 0.2 Ohm feed on
each supply, and an IREF from a low-voltage cascode pfet_01v8 mirror on its
own supply. The AC benches drive the steering and bias-enable pins through
sky130_fd_sc_hd__buf_2 cells from static levels. The transient benches run
the whole macro, with the sequencer's gate netlist on transistors and CLK,
EN and GAIN through the same kit buffers. In-band figures are the worst of
10 points from 2.4 to 2.4835 GHz.

The sparam bench also sweeps to 20 GHz and prints k_min_20g and mu_min_20g
(1 to 20 GHz), s22_max_mag_20g, and g_tank_min_ms from a copy of
scull_input probed at TANK with the tank and match removed. Its sweep runs
to 21 GHz and judges the points up to 20 GHz, because ngspice's sp sweep
stops one point short of its end frequency. Row rollett_k keeps its range
of 0.1 to 10 GHz. The steps bench prints law_error_max_db,
and the codestep bench steps the code 0 to 15, 15 to 0, 7 to 8 and 8 to 7
with the bias on and prints vdda_excursion_pct. The macro bench's tone is a
64-point sine at 2.44 GHz, and its gain is taken over 6 cycles from 4 ns
after the tone starts. Section 4.6 lists how far it lies under the .sp
S21 at 2.44 GHz of the steps bench at each corner.

The project also sets its own design margins. They are targets of this
design, not limits of the specification, and are kept as rows of
signoff/scull.toml, judged at every corner unless the row names fewer. They
are listed below, and their figures at each corner follow the
specification's rows in section 4.2. The rows still open are carried in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 22 56 22

   * - Row
     - Figure
     - Target
   * - s21_margin
     - S21 at code 15, least in band
     - ≥ 16.5 dB
   * - s11_margin
     - S11 over the band and every code, most
     - ≤ -15 dB
   * - s22_band
     - S22 over the band and every code, most
     - ≤ -10 dB
   * - output_passive
     - conductance of the core at TANK, 0.1 to 20 GHz, every code
     - ≥ 0.001 mS (positive)
   * - stability_20g
     - Rollett K, 1 to 20 GHz, every code
     - ≥ 1
   * - stability_20g_mu
     - Edwards-Sinsky mu, 1 to 20 GHz, every code
     - ≥ 1
   * - nf_margin
     - NF at code 15, most in band
     - ≤ 2.7 dB
   * - gain_law
     - error of every code against the law
     - ±0.5 dB
   * - ready_gain
     - the tank's DC current short of final when READY rises, code 15
     - ≤ 0.2 dB
   * - ready_cgs0
     - dip of CGS0 at the code edge
     - ≤ 20 mV
   * - wake_margin
     - wake-up, as defined in section 3.1
     - ≤ 0.7 us
   * - code_step
     - VDDA current excursion at a code step
     - ≤ 10%
   * - power_margin
     - supply power at tt, every code
     - ≤ 10 mW
   * - iref_headroom
     - IREF pin above the mirror node
     - ≤ 0.15 V
   * - iref_compliance
     - IREF pin voltage with the bias on
     - 0.8 to 1.0 V
   * - model_code0
     - model's S21 error at code 0
     - ≤ 0.5 dB

.. include:: characteristics.rst

4.10 Linearity
--------------

The third-order intercept is taken at every gain code at tt with two
equal tones at 2.44 and 2.46 GHz, each of -30 dBm available power, fed
through the 50 Ohm source, and RFOUT loaded by 50 Ohm. The 20 MHz spacing
keeps the window to 100 ns (20 to 120 ns, whole periods of both tones and
of the products at 2.42 and 2.48 GHz). A spacing of 1 MHz would need a
1 us window and ten times the run time. The transient starts from the
operating point with a fixed 5 ps step and reltol of 1e-5, and
benches/post/iip3.py takes each component as one bin of a rectangular DFT
on a 2.5 ps cubic-spline grid. Each product is set against the tone next
to it, IIP3 = Pin + (P_tone - P_IM3)/2, and the lower of the two results is
given. A run fails if a product lies less than 20 dB above the empty bins
at 2.43, 2.45 and 2.47 GHz, which show the numerical floor.

``make iip3`` runs benches/iip3_record.py, which runs ``signoff sim
build/iip3/iip3.toml iip3 --corner tt --at code=N --at pin_dbm=-30`` at every
code and once more at code 15 with -40 dBm a tone, and checks that the
products rise about 3 dB per dB between the two levels. It covers tt alone.
It has not been run on this design, and the specification sets no limit on
the intercept.

4.11 Curves
-----------

The curves below come from one run of each bench at tt on the extracted
core, made by ``make plots``.

S21 of every code over 0.1 to 10 GHz, with the band marked, is shown
below (``signoff sim signoff/scull.toml sparam --corner tt``).

.. image:: scull_s21.png
   :alt: S21 of every gain code, extracted core, tt

S11 of every code is shown below, from the same run.

.. image:: scull_s11.png
   :alt: S11 of every gain code, extracted core, tt

The noise figure at codes 15 and 5 over the band is shown below
(``signoff sim signoff/scull.toml noise --corner tt``). It is the .noise
estimate with static steering, as in section 4.5.

.. image:: scull_nf.png
   :alt: noise figure at codes 15 and 5, extracted core, tt

The wake-up to code 15 is shown below, with EN, READY and the VDDA current
(``signoff sim signoff/scull.toml macro --corner tt``).

.. image:: scull_wakeup.png
   :alt: EN, READY and the VDDA current during wake-up, extracted core, tt

5. Model
========

5.1 Equations
-------------

model/scull_analog_model.sv is a real-number SystemVerilog model of the
analog level, and model/scull_model.sv puts the sequencer's RTL in front of
it as a model of the macro. The input stage is a two-port from RFIN to
TANK, with admittances Y11, Y12, Y21 and Y22 for each code, and the tank
and match load TANK with Yt and pass its voltage to RFOUT with Ht. With
Z0 = 50 Ohm the model computes:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Equation
   * - Load at TANK
     - Yl = Y22 + Yt
   * - Input admittance
     - Yin = Y11 - Y12·Y21 / Yl
   * - S11
     - (1 - Z0·Yin) / (1 + Z0·Yin)
   * - S21
     - -2·Ht·Y21 / (Yl·(1 + Z0·Yin))
   * - Noise factor
     - (isc² + it²) / (\|Y21 / (1 + Z0·Y11)\|²·4kT0·Z0)
   * - Supply current
     - I(t) = I_final·(1 - exp(-(t - t_on - t_d)/τ)) after BIAS_EN rises
   * - S21 while the bias settles
     - S21 + 10·log10(I/I_final), as gm follows the square root of the
       current

isc² is the short-circuit noise current of the input stage at TANK with the
source resistor at 290 K, and it² that of the tank. Because the stage is a
Norton source at TANK, the two add there and see the same gain to RFOUT.

5.2 Parameters
--------------

The model takes every parameter from block simulations at its corner, never
from typed-in constants. benches/model/blocks.py runs three decks through
the corner's models and netlists ($SIGNOFF_HEADER and $SIGNOFF_NETLIST) and
writes scull_model.params:

- input_stage.spice: scull_input with RFIN behind 50 Ohm and the pad, and
  TANK held at AC ground by a bias tee whose DC arm is a copy of Ld. For
  each code it runs an operating point, an AC drive from each port and a
  .noise run of the short-circuit current at TANK.
- tank.spice: scull_tank behind the same VDDA feed and decoupling as
  scull_analog, with VDUMP's decap and feed on a node of their own, the
  RFOUT pad, the wire load and a noiseless 50 Ohm load, driven at TANK,
  with its own .noise run. With VDUMP tied to VDDA the 25 pF sat straight
  on the supply and moved the model's code-0 S21 by 0.187 dB at tt
  (schematic core).
- startup.spice: scull_analog with BIAS_EN stepped at code 0, as while the
  sequencer counts. The final current, the time to half of it and the
  settling into 2% set I_final, t_d and τ. The operating points of the
  input stage scale I_final to each code.

5.3 Model bench
---------------

The model bench (benches/model/model.py) runs the block decks, then the
whole scull_analog at the same corner (.sp at every code, and .noise at
codes 15 and 5 with the noise bench's method), runs the model in Icarus
with benches/model/tb_model.sv, and compares them at the 10 band points and
at 2.44 GHz. It prints gain_error_db for row model_agreement and the S21
error at code 0 for row model_code0, and beside them the S21 error at the
worst code, the S11 error, and the noise figure errors at codes 15 and 5.
It exits non-zero when any simulation, the compile or the model run fails.
It takes about 18 s at one corner.

.. include:: model_figures.rst

5.5 Limits of the model
-----------------------

The input stage is measured with TANK at AC ground, so the share of the
dump current that still reaches VDDA through the VDUMP feed never reaches
TANK through Ld, as it does in the whole circuit. The error is largest at
code 0 and is bounded there by row model_code0 (0.5 dB). Code 15 dumps
nothing. Section 5.4 lists the errors at code 15 and code 0 at each
corner. The model does not cover the sequencer's VDDD current, and its
wake-up time is that of the RTL with the bias start-up of the analog level,
resolved to 1 ns.

6. Sequencer
============

6.1 Netlists
------------

rtl/scull_seq.sv is synthesised once, by ``make seq`` (flow/synth.tcl), onto
49 cells of sky130_fd_sc_hd with the typical Liberty. The gate netlist
build/seq/scull_seq.v is written as a SPICE netlist of kit cells,
build/seq/scull_seq.spice, which every transistor bench simulates. The same
build/seq/scull_seq.v is handed to the stock OpenROAD flow as
SYNTH_NETLIST_FILES, so the routed sequencer is placed from that netlist and
is not synthesised again.

The flow removes the synthesis port buffers and the tie cell ahead of
timing-driven placement, and adds its own port buffers (buf_2, and buf_4 on
STEER[4:1] for the 0.25 pF load), a tie cell, the clock tree with its
balancing load, well taps and fill. The sequencer flow record lists the
cells of one such run by instance.

No synthesised instance is resized. The transistor benches therefore see
the STEER outputs driven by buf_2 where the routed sequencer has buf_4, and
EN reaching the registers without an input buffer.

6.2 Logic bench and reset test
------------------------------

The logic bench (benches/logic/logic.py) runs the block decks of the model
at tt, then three testbenches in Icarus. logic_tb.sv runs the RTL with the
analog model behind it and checks a wake-up to every code at a different
clock phase (exactly 16 dump cycles and 3 settle cycles, READY on the 22nd
CLK edge after EN, STEER equal to the latched GAIN, every switchable slice
dumped while counting, READY implying BIAS_EN at every change and edge, and
the model's current within 2% and its S21 within 0.1 dB of final when
READY rises). It also covers EN falling in the synchronizer, during the
count, during the settle count and after READY, EN pulses shorter than a
clock period, GAIN changes during the count and after READY, and a stopped
clock. logic_states_tb.sv deposits every state of the register bits,
settle count included, with EN high and checks that READY implies BIAS_EN
at once and that a legal state and a correct wake-up follow. The
reset test (logic_reset_tb.sv) starts with every output unknown, holds EN
low for one clock period and counts the output bits still unknown, on the
RTL and on the gate netlist with the kit's cell models. The zero-delay RTL
cannot show the order in which READY and BIAS_EN fall when EN falls, so a
READY decoded without its EN term passes these benches. That order is
recorded on transistors instead (section 6.4).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Run
   * - failures (row logic_bench)
     - 0
     - ``signoff run signoff/scull.toml``, tt
   * - reset_unknown (row logic_reset)
     - 0
     - the same run

6.3 Place and route
-------------------

The flow bench (flow/flow.sh) runs the stock OpenROAD flow on sky130hd with
CORNERS = slow fast, the PDK's ss_100C_1v60 and ff_n40C_1v95 Liberty, a 5%
derate on cell and net delays and a 0.1 ns hold margin. Its worst setup
and hold slack over the two corners and its routing violations are the rows
flow_setup, flow_hold and flow_routing of section 4.2. The constraints, the
settings and the paths are in the sequencer flow record.

6.4 EN fall order
-----------------

The enfall bench wakes the whole macro at code 15 and drops EN 7.25 ns
after a CLK edge. READY falls 130 to 324 ps after the EN pin and 112 to
278 ps ahead of BIAS_EN at the five corners (extracted core, the
synthesised netlist of the sequencer). The sequencer flow record, section
6, gives the run at each corner.

7. Layout
=========

The core is drawn by layout/scull_core.tcl in Magic from the PDK's device
generators. The 16 units sit in one row in the slice order
4 3 4 2 4 3 4 0 1 4 3 4 2 4 3 4, common-centroid for each slice, with a
dummy unit at each end. Both cascodes of each unit sit above it, and the
four driver slices with their gate resistors and guard nfets sit to the
right. Each cascode has its local gate decap in the gap below it. The
cascodes' metal1 strips cover only the half of each finger where their own
bar crosses, and their contacts cover a quarter of each finger (diffcov
25), to keep the drain-source coupling low. TANK leaves the core through
Rs, and VDUMP and VCASW are ports of the core. The
extraction's fingers are folded back into one instance a device
(layout/fold.py) for the benches of the macro, and the core's sign-off is
``signoff run signoff/scull_core.toml``.

The core covers 7,971 um². Its sign-off in the CI run ended in SIGNOFF PASS with zero DRC
errors in the KLayout deck and in Magic's full rules, an LVS match, a
capacitance-only extraction (1,774 fF of wiring), and the slice weights
within 0.016% at every corner. The picture below shows the core.

.. image:: scull_core.png
   :alt: drawn scull_core

8. Files and records
====================

The make targets that produce the figures of this datasheet are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Target
     - Output
   * - make signoff
     - ``signoff run signoff/scull.toml``, every row at every corner
   * - make datasheet
     - the tables of sections 4.2 to 4.9 and 5.4 (characteristics.rst and
       model_figures.rst) and the README's results, which doc/tables.py
       writes in one call from the report and the runs of the last
       ``signoff run signoff/scull.toml``
   * - make touchstone
     - a Touchstone file of every code at each corner in build/touchstone/
   * - make plots
     - the curves of section 4.11
   * - make iip3
     - the two-tone IIP3 of section 4.10
   * - make flow
     - the sequencer's place and route, outside sign-off
   * - make crossings, make mismatch
     - the crossings and mismatch records
   * - make crossings_srf
     - the sparam bench at the crossings with every coil's self-resonance
       30% lower
   * - make feed
     - the gain law with a 0.5, 1 and 2 nH supply feed
   * - make noise_sweep
     - the gate-source capacitor sweep of the margin attempts, section 1.1

The records kept beside this datasheet are the crossings and mismatch
records, the bias records, the sequencer flow record, the design review
table, the margin attempts and the design failures.
