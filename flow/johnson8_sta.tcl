# johnson8 timed by OpenSTA at the corner in EFTUNE_CORNER, on the block in EFTUNE_STA_FOLDER
# (default build/johnson8); run from the project's root
set corner $::env(EFTUNE_CORNER)
set out [expr {[info exists ::env(EFTUNE_STA_FOLDER)] ? $::env(EFTUNE_STA_FOLDER) : "build/johnson8"}]
log_begin $out/sta_$corner.rpt
puts "johnson8 at $corner: OpenSTA [sta::version], flow/johnson8_sta.tcl on $out/final.v and $out/final.spef"

# design
read_liberty views/lib/eftune__$corner.lib
read_verilog $out/final.v
link_design johnson8
read_sdc flow/johnson8.sdc
read_spef $out/final.spef

# every report below is in ps and fF
set_cmd_units -time ps -capacitance fF

# nets that no cell pin is on (the supply ports), which the extractor leaves out of the SPEF
puts "== unconnected nets"
foreach net [get_nets *] {
    if {[llength [get_pins -quiet -of_objects $net]] == 0} {
        puts [get_full_name $net]
    }
}

puts "== clock"
report_clock_properties

puts "== annotation"
report_parasitic_annotation -report_unannotated

puts "== setup"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 1

puts "== hold"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 1

puts "== setup between flip-flops"
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] \
    -format full_clock_expanded -fields {slew cap input_pins} -digits 1

puts "== shortest period"
report_clock_min_period

# report_clock_min_period counts setup paths only, so the pulse widths at the clock pins are listed
# here. A count of 1000 takes in every check (johnson8 has 16, high and low at 8 clock pins).
puts "== pulse width"
report_check_types -min_pulse_width -max_count 1000 -digits 2 -no_line_splits

puts "== worst pulse width"
report_check_types -min_pulse_width -verbose -digits 2 -no_line_splits

puts "== end"
log_end
