# johnson8 placed and routed on the eftune12t rows; run from the project's root
set out build/johnson8
set tech_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set threads [expr {[info exists ::env(EFTUNE_JOBS)] ? $::env(EFTUNE_JOBS) : 1}]
set_thread_count $threads

# libraries and netlist
read_lef $tech_lef
read_lef views/lef/eftune12t_site.lef
foreach cell {INVX1 BUFX2 DFFRX1 DFFSRX1 TAP FILL1} {
    read_lef views/lef/$cell.lef
}
read_liberty views/lib/eftune__tt_025C_1v80.lib
read_verilog $out/johnson8.v
link_design johnson8

# floorplan
initialize_floorplan -site eftune12t -utilization 45 -aspect_ratio 1 -core_space 2.04
source flow/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2

# taps every 14 um of row, under the 15 um of LU.2 and LU.3
tapcell -distance 14 -tapcell_master TAP

# met1 rails on the cells' own rails, joined by met4 straps that carry the supply pins
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.60 -pitch 13.80 -offset 4.00
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# placement
global_placement -density 0.60 -skip_initial_place
detailed_placement
check_placement -verbose
filler_placement FILL1
check_placement

# routing
set_routing_layers -signal met1-met4 -clock met1-met4
global_route -congestion_iterations 30
detailed_route -output_drc $out/route_drc.rpt -verbose 1 -droute_end_iter 64
set violations [detailed_route_num_drvs]
if {$violations > 0} {
    error "detailed routing left $violations violations, listed in $out/route_drc.rpt"
}
check_placement

# figures for the README
report_design_area
report_wire_length -net * -detailed_route -summary

write_db $out/final.odb
write_def $out/final.def
write_verilog $out/final.v

# parasitics from the kit's extraction rules, for OpenSTA
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
write_spef $out/final.spef
