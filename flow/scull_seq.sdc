# ============================================================================
# scull_seq.sdc    Sequencer clock, ports and derates
# ============================================================================

set period    31.25
set port_pct  0.2
set port_max  [expr {$period * $port_pct}]

set data_inputs [get_ports {GAIN[*]}]
set outputs     [all_outputs]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

# The macro's pins are driven by kit buffers, as in the transistor benches.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# STEER drives a 128 um dump pfet gate and its steering inverter in the core.
set_load 0.25  [get_ports {STEER[*]}]
set_load 0.05  [get_ports BIAS_EN]
set_load 0.02  [get_ports READY]

# ----------------------------------------------------------------------------
# Port delays
# ----------------------------------------------------------------------------

set_input_delay  -clock CLK -max $port_max $data_inputs
set_input_delay  -clock CLK -min 0         $data_inputs
set_output_delay -clock CLK -max $port_max $outputs
set_output_delay -clock CLK -min 0         $outputs

# GAIN is static for the whole wake-up, because the specification makes the
# gain bits static pins, so no capture edge sees it change. Its hold check
# is dropped, and its setup check stays as a bound.
set_false_path -hold -from $data_inputs

# ----------------------------------------------------------------------------
# Asynchronous EN
# ----------------------------------------------------------------------------

# EN clears every register and gates READY directly. Its release is
# asynchronous, and the two-stage synchronizer holds every other D input at
# zero until two CLK edges later, so any release time is safe as long as it
# reaches every register within one period. That bound replaces recovery,
# and removal is dropped. The input delay of zero only anchors the bound.
set_input_delay  -clock CLK 0 [get_ports EN]
set_max_delay    -ignore_clock_latency -from [get_ports EN] $period
set_false_path   -hold -from [get_ports EN]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
