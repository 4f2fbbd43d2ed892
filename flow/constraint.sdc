source /opt/signoff/sdc.tcl

set ref_period [expr {1000.0 / 600}]
set line_period [expr {1000.0 / 600}]
set cfg_period [expr {1000.0 / 100}]
set core_period [expr {4 * $ref_period}]

# netlist lookups

proc flop_output {pattern} {
    set cells [get_cells -regexp $pattern]
    if {[llength $cells] != 1} {
        error "$pattern matches [llength $cells] cells"
    }
    return [get_pins -of_objects $cells -filter "direction == output"]
}

# A divider's clock is created on the buffer that its flop drives alone, because the tree
# builder crashes on a generated clock at a flop output. The flop's own output serves until
# that buffer is inserted after synthesis.
proc divider_root {pattern} {
    set output [flop_output $pattern]
    set loads [get_pins -of_objects [get_nets -of_objects $output] -filter "direction == input"]
    if {[llength $loads] == 1} {
        set buffer [get_cells -of_objects $loads]
        if {[string match sg13g2_buf_* [get_property $buffer ref_name]]} {
            return [get_pins -of_objects $buffer -filter "direction == output"]
        }
    }
    return $output
}

# the and gate of a clock_gate instance, found from its enable flop, as {clock input, output}
proc gate_pins {instance} {
    set enable [flop_output "[string map {. \\.} $instance]\\.open\\$.*"]
    set loads [get_pins -of_objects [get_nets -of_objects $enable] -filter "direction == input"]
    if {[llength $loads] != 1} {
        error "$instance enable drives [llength $loads] pins"
    }
    set gate [get_cells -of_objects $loads]
    set clock {}
    foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
        if {[get_full_name $pin] ne [get_full_name $loads]} {
            lappend clock $pin
        }
    }
    return [list $clock [get_pins -of_objects $gate -filter "direction == output"]]
}

# clocks

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_line -period $line_period [get_ports clk_line]
create_clock -name cfg_clk -period $cfg_period [get_ports cfg_clk]

create_generated_clock -name clk_core -source [get_ports clk_ref] -divide_by 4 \
    [divider_root {divider\.count\[1\]\$.*}]
create_generated_clock -name clk_prescaled -source [get_ports clk_line] -divide_by 2 \
    [divider_root {counter\.prescaled\$.*}]

# The gated clocks are combinational generated clocks on their and gates, because OpenSTA
# otherwise takes a divided clock's late latency through the gate's enable flop.
foreach {name instance master} {
    clk_sequence control.gate clk_core
    clk_hold status.hold_gate clk_core
    clk_load interpolator.gate clk_core
    clk_copy status.copy_gate cfg_clk
    clk_count range.clock_gate cfg_clk
    clk_settings registers.settings_gate cfg_clk
    clk_code registers.code_gate cfg_clk
    clk_ratio registers.ratio_gate cfg_clk
} {
    lassign [gate_pins $instance] clock output
    create_generated_clock -name $name -combinational -source $clock -master_clock $master $output
}

set ref_clocks {clk_ref clk_core clk_sequence clk_hold clk_load}
set cfg_clocks {cfg_clk clk_copy clk_count clk_settings clk_code clk_ratio}

# derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports

set cfg_inputs [get_ports {cfg_addr[*] cfg_write cfg_wdata[*]}]
set analog_inputs [get_ports {lead near vctl_low vctl_high}]
set phase_inputs [get_ports {ph2 ph4 ph6}]
set controls [get_ports {ring band[*] preset pfd_rst sela[*] selb[*] weight[*]}]
set flags [get_ports {lock loss_of_lock cal_fail}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival cfg_clk]
set_input_delay {*}$outside -max [expr {0.3 * $cfg_period}] $cfg_inputs
set_input_delay {*}$outside -min 0.0 $cfg_inputs
set_output_delay {*}$outside -max [expr {0.3 * $cfg_period}] [get_ports {cfg_rdata[*] bias_en}]
set_output_delay {*}$outside -min 0.0 [get_ports {cfg_rdata[*] bias_en}]

set outside [at_mean_arrival clk_core]
set_output_delay {*}$outside -max [expr {0.3 * $core_period}] $controls
set_output_delay {*}$outside -min 0.0 $controls

# crossings

# eval in place of {*}, which OpenSTA cannot parse in an exception read from an SDC
proc crossing {bound args} {
    eval [linsert $args 0 set_max_delay $bound -ignore_clock_latency]
    eval [linsert $args 0 set_false_path -hold]
}

proc first_stages {names} {
    set pins {}
    foreach name $names {
        lappend pins [get_pins -of_objects [get_cells -regexp "[string map {. \\.} $name]\\.first\\$.*"] -filter "name == D"]
    }
    return $pins
}

# bit_sync and reset_sync first stages take their inputs from another clock or from the
# analog blocks, and only a bound is kept on those paths
crossing $core_period -to [first_stages {
    restart_sync recentre_sync range_sync active_sync
    lead_sync near_sync low_sync high_sync
    rise2_sync rise4_sync rise6_sync fall2_sync fall6_sync
    status.acknowledge_sync interpolator.request_sync
}]
crossing $cfg_period -to [first_stages {
    registers.acknowledge_sync registers.ratio_sync registers.loss_sync registers.lock_sync
    registers.cal_fail_sync registers.false_lock_sync registers.missed_sync registers.low_sync registers.high_sync
    registers.watchdog.alive_sync status.request_sync range.request_sync
}]
crossing $line_period -to [get_pins -of_objects [get_cells -regexp {counter\.gate_first\$.*}] -filter "name == D"]
crossing $ref_period -from [get_ports rst_n]

# bias_en holds the clk_ref and clk_line domains in reset while it is low, as rst_n does
crossing $ref_period -from [get_cells -regexp {registers\.bias_en\$.*}] -to [get_clocks {clk_ref clk_core clk_sequence clk_hold clk_load clk_line clk_prescaled}]
crossing $core_period -from $analog_inputs

# the phase samplers are the first stages for the line taps
crossing $line_period -from $phase_inputs

# Buses that are held while a synchronised request or toggle crosses: the settings during a
# calibration, the interpolator code, the status word and the ring count.
crossing $core_period -from [get_cells -regexp {registers\.(mode|band_fixed|floor_count|ceil_count|window|thresholds)\[.*}] \
    -to [get_clocks $ref_clocks]
crossing $core_period -from [get_cells -regexp {registers\.code_data\[.*}] -to [get_clocks $ref_clocks]
crossing $cfg_period -from [get_cells -regexp {status\.held\[.*}] -to [get_clocks $cfg_clocks]
crossing $core_period -from [get_cells -regexp {counter\.count\[.*}] -to [get_clocks $ref_clocks]
crossing $cfg_period -from [get_cells -regexp {counter\.count\[.*}] -to [get_clocks $cfg_clocks]

# lock and cal_fail merge flags of both clocks and are read asynchronously
set_max_delay $core_period -to $flags
