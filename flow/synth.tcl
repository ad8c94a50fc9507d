# ============================================================================
# synth.tcl    Sequencer synthesis onto sky130_fd_sc_hd
# ============================================================================

# Run from the project root: yosys -c flow/synth.tcl

set top     scull_seq
set source  rtl/scull_seq.sv
set out_dir build/seq
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set port_buffer {sky130_fd_sc_hd__buf_2 A X}

# abc hangs on some hosts when TMPDIR points at a missing or slow folder
set ::env(TMPDIR) /tmp
file mkdir $out_dir

proc query {args} {
    return [yosys tee -q -s result.string {*}$args]
}

# ----------------------------------------------------------------------------
# Read and elaborate
# ----------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_slang $source
yosys hierarchy -check -top $top
yosys synth -top $top -flatten

# ----------------------------------------------------------------------------
# Map to the cell library
# ----------------------------------------------------------------------------

# The lpflow cells carry extra supply pins that the SPICE writer does not wire.
set dont_use {-dont_use *lpflow* -dont_use *probe*}

yosys dfflibmap {*}$dont_use -liberty $liberty
yosys abc {*}$dont_use -liberty $liberty
yosys opt
yosys clean
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# ----------------------------------------------------------------------------
# Output port buffers
# ----------------------------------------------------------------------------

# insbuf buffers a port only where the port is an alias of an internal net.
# Every single-bit port is moved onto an internal net to make one. A wider
# port would lose its bit offset that way, so it keeps its register alias and
# is only flagged again, which keeps the ports in declaration order.
yosys cd $top
set outputs {}
foreach wire [query select -list o:*] {
    set port [lindex [split $wire /] end]
    regexp {output (\d+)} [query dump w:$port] -> position
    lappend outputs [list $position $port]
}
foreach entry [lsort -integer -index 0 $outputs] {
    set port [lindex $entry 1]
    yosys rename $port ${port}_drive
    yosys delete -output w:${port}_drive
    if {[regexp {width (\d+)} [query dump w:${port}_drive]]} {
        yosys rename -output ${port}_drive $port
    } else {
        yosys add -output $port 1
        yosys connect -set $port ${port}_drive
    }
}
yosys cd

yosys insbuf -buf {*}$port_buffer o:*
yosys opt_clean -purge

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

yosys check -assert -noinit
yosys select -assert-none t:\$*
if {[lindex [query select -count o:* %ci1 c:* %i t:[lindex $port_buffer 0] %d] 0] != 0} {
    error "synth.tcl: an output port is not driven by [lindex $port_buffer 0]"
}
yosys stat -liberty $liberty

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

yosys hierarchy -top $top -purge_lib
yosys write_json $out_dir/$top.json
yosys write_verilog -noattr -noexpr $out_dir/$top.v
