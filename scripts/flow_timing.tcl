# Sequencer timing at one corner

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set out $::env(FLOW_TIMING_DIR)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rule_dir $::env(PDK_ROOT)/sky130A/libs.tech/openlane

# pick the Liberty and the RC rules of the corner
# The slow corner takes the largest RC and the fast one the smallest, from the kit's calibre-based rules.
switch $corner {
    slow {
        set liberty $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
        set rules $rule_dir/rules.openrcx.sky130A.max.calibre
    }
    fast {
        set liberty $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
        set rules $rule_dir/rules.openrcx.sky130A.min.calibre
    }
    default {
        error "unknown corner $corner"
    }
}

# load the routed layout with this corner alone
read_db $results/6_final.odb
read_liberty $liberty
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# refuse unclocked registers, unconstrained ends and loops
# Enable is left out of the input-delay check, because it is bounded by set_max_delay alone.
if { ![check_setup -verbose -unconstrained_endpoints -no_output_delay -multiple_clock -no_clock -loops -generated_clocks] } {
    error "check_setup found unconstrained or unclocked logic at the $corner corner"
}

# report the worst paths for the record
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded > $out/$corner.hold.rpt

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
