.. ===========================================================================
.. sequencer_flow.rst    Sequencer place and route, and EN fall order
.. ===========================================================================

=======================================
SCULL sequencer flow and EN fall record
=======================================

1. Design
=========

The wake-up sequencer (rtl/scull_seq.sv) is synthesised once, by
``make seq``, onto sky130_fd_sc_hd with the typical Liberty. The gate
netlist build/seq/scull_seq.v is what the transistor benches simulate, as
build/seq/scull_seq.spice, and it is also what the flow places and routes.

flow/flow.sh runs the stock OpenROAD flow scripts from $FLOW_HOME on the
sky130hd platform. The netlist is handed to the flow as
SYNTH_NETLIST_FILES, so the flow's synthesis step copies it unchanged and
nothing is synthesised again. The script empties its work folder before
each run. The folder is $SIGNOFF_DIR when the script runs as a bench and
build/flow/work otherwise. The figures are read by flow/results.py from
the final stage's reports and metrics.

The script exits non-zero and prints no figure when the flow fails, when a
report or metric is missing or unreadable, when a corner has no timed path,
when the corner report differs from the flow's own worst slack by more than
1 ps, or when the final SDC lacks either derate.

2. Flow settings
================

The flow is set by flow/config.mk as follows.

=====================  ==================================================
Setting                Value
=====================  ==================================================
PLATFORM               sky130hd
SYNTH_NETLIST_FILES    build/seq/scull_seq.v
SDC_FILE               flow/scull_seq.sdc
CORNERS                slow fast
SLOW_LIB_FILES         sky130_fd_sc_hd__ss_100C_1v60.lib
FAST_LIB_FILES         sky130_fd_sc_hd__ff_n40C_1v95.lib
DIE_AREA               60 um by 60 um
CORE_AREA              5.52, 5.44 to 54.74, 54.4 um
HOLD_SLACK_MARGIN      0.1 ns
BUFFER_PORTS_ARGS      -buffer_cell sky130_fd_sc_hd__buf_2
POST_FINAL_REPORT_TCL  flow/corner_slack.tcl
NUM_CORES              2 (set by flow/flow.sh)
=====================  ==================================================

Both Liberty files are the PDK's own, from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib. The die holds one met4 and
one met5 strap of the platform's power grid. The platform's own choice of
port buffer is a delay cell (clkdlybuf4s15_1), which in a first run gave
EN a 0.71 ns edge into 13 loads at the slow corner, so the flow is given
the synthesis netlist's port buffer instead.

Timing repair after the clock tree is the flow's own. The SDC gives port
delays against the ideal clock, so it needs no second reading once the
tree is built. Both corners use the platform's single set of wire RC, and
the final stage extracts the routed nets with OpenRCX and the platform's
rules before timing.

flow/corner_slack.tcl runs in the final stage, after the parasitics are
read, and writes the worst setup and hold slack of each corner to
6_corner_slack.rpt. The OpenROAD build here (26Q2) has no -corner option
on report_worst_slack, so the script takes find_timing_paths with -corner.

3. Constraints
==============

The constraints of flow/scull_seq.sdc are listed below.

===========  ===============================================  =============================================
Item         Constraint                                       Reason
===========  ===============================================  =============================================
CLK          31.25 ns, uncertainty 0.25 ns setup, 0.05 hold   32 MHz bench clock
Inputs       driven by sky130_fd_sc_hd__buf_2                 the benches drive every pin through this cell
GAIN[3:0]    input delay 0 to 6.25 ns, hold check false       static pins, captured once at the last count
EN           max delay 31.25 ns from the pin, hold false      asynchronous reset behind the synchronizer
Outputs      output delay 0 to 6.25 ns                        20% of the period for the analog side
STEER[4:1]   load 0.25 pF                                     128 um dump pfet gate and steering inverter
BIAS_EN      load 0.05 pF                                     bias switches and wire
READY        load 0.02 pF                                     one inverter and the pin
Derate       0.95 early, 1.05 late, cell and net delays       5% derate at both corners
===========  ===============================================  =============================================

EN clears every register and gates READY directly. Its release may come at
any time, because the synchronizer holds every other D input at zero until
two CLK edges later, so the only requirement is that the release reaches
every register within one period. That bound (set_max_delay with
-ignore_clock_latency) takes the place of the recovery check, and the
removal check is dropped. The input delay of zero on EN only anchors the
bound. GAIN keeps its setup check as a bound, and its hold check is dropped
because the specification makes the gain bits static pins.

4. Timing and routing
=====================

The figures below come from one run of the flow bench, ``sh flow/flow.sh``,
under ``signoff sim signoff/scull.toml flow --corner tt --out build/flow/run``, on the
routed layout of the sequencer. The run took 66 s of wall time on two
threads, 36 s of it in the flow's steps. Two earlier runs with the same
settings gave the same figures to 0.1 ps and the same cells.

=====================  =======  =======  =======  =====
Figure                 slow     fast     Worst    Limit
=====================  =======  =======  =======  =====
setup_slack_ns         22.4929  23.8854  22.4929  ≥ 0
hold_slack_ns          0.6290   0.1558   0.1558   ≥ 0
violations                               0        ≤ 0
=====================  =======  =======  =======  =====

The worst setup path runs from the STEER2 register (_41_) through its port
buffer to STEER[2] against the output delay, at the slow corner. The worst
hold path is the synchronizer's first stage (_44_) into its second stage
(_45_), at the fast corner. The flow repaired no setup or hold
path, and the detailed router ended with no violation.

5. Cells changed by the flow
============================

flow/results.py compares the instances of build/seq/scull_seq.v with the
components of the final DEF and writes the list to cells.rpt in the run
folder. The changes of the run in section 4 are summarised below.

==========  =================================  ===============================  ====================================
Change      Instances                          Cell                             Cause
==========  =================================  ===============================  ====================================
removed     _47_ to _52_                       sky130_fd_sc_hd__buf_2           synthesis port buffers, removed ahead
                                                                                of timing-driven placement
removed     _46_                               sky130_fd_sc_hd__conb_1          tie cell replaced beside its load
added       _44__1                             sky130_fd_sc_hd__conb_1          tie cell beside sync_first (_44_)
added       input2 to input6                   sky130_fd_sc_hd__buf_2           input port buffers (EN, GAIN[3:0])
added       output7, output8                   sky130_fd_sc_hd__buf_2           output port buffers (BIAS_EN, READY)
added       output9 to output12                sky130_fd_sc_hd__buf_4           STEER[4:1] port buffers, sized up
                                                                                for slew into 0.25 pF
added       clkbuf_0_CLK, clkbuf_1_0__f_CLK,   sky130_fd_sc_hd__clkbuf_8        clock tree
            clkbuf_1_1__f_CLK
added       clkload0                           sky130_fd_sc_hd__clkinv_1        clock tree balancing load
added       30                                 sky130_fd_sc_hd__tapvpwrvgnd_1   well taps
added       21, 26, 38, 155                    sky130_fd_sc_hd__fill_N          fill cells, N = 1, 2, 4, 8
==========  =================================  ===============================  ====================================

No synthesised instance was resized, and no decap cell was placed because
the platform's fill list holds fill cells only. The cells take 577 um² of
the core, 24% of it.

Note that the transistor benches simulate the synthesised netlist, not the
routed one. There the STEER outputs are driven by buf_2 where the routed
netlist has buf_4, and EN reaches the registers and the READY gate with no
input buffer.

6. EN fall order
================

READY is gated with EN itself, so it falls one gate and one port buffer
after EN. BIAS_EN falls only after the clear-to-output delay of its
register and its port buffer. The enfall bench records that order on
transistors. benches/enfall.sp runs the whole macro at code 15 with the
32 MHz clock, EN and GAIN fed through the fixture's kit buffers. EN rises
at 50 ns, READY rises about 575 ns later, and EN falls at 726 ns, 7.25 ns
after a rising CLK edge. benches/post/enfall.py takes each fall where the
net crosses half the supply, from the EN pin of the macro to the READY pin
and to the BIAS_EN net inside it (xdut.bias_en).

Each column below is one run of the enfall bench under
``signoff sim signoff/scull.toml enfall --corner CORNER`` on the design as
committed with this record. scull_core is its folded extraction from the
drawn layout, the sequencer is the synthesised netlist of kit cells, and
every other block is its schematic. The runs shared 8 cores with other
runs, so their analysis times are an upper bound.

========================  =====  =======  ======  =======  =======
Figure                    tt     ss_cold  ss_hot  ff_cold  ff_hot
========================  =====  =======  ======  =======  =======
ready_fall_ns             0.186  0.324    0.280   0.138    0.130
bias_en_fall_ns           0.365  0.577    0.558   0.250    0.272
bias_en_after_ready_ps    178    253      278     112      142
Analysis time (s)         67     66       65      116      74
========================  =====  =======  ======  =======  =======

READY falls first at every corner, by 112 ps at ff_cold to 278 ps at
ss_hot. The record has no row in the specification.
