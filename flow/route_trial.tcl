# A trial of the drawn cells in a routed block: ten instances of the five
# drawn cells (a four-bit shift register of gs_dfftspc_r_x1 feeding three
# gs_xor2_x1, a gs_mux2_x1 and a latch pair) placed in rows of gs_slice and
# routed on Metal1 to Metal4 by OpenROAD.
#
#   env GUSSET_BUILD=build GUSSET_OUT=build/route_trial \
#       openroad -exit -no_init -threads 1 flow/route_trial.tcl
#
# It prints check_placement's result and the detailed router's violation
# count after its last iteration, and fails when either is not clean.

proc trial_fail {message} {
    puts "route_trial: FAIL $message"
    exit 1
}

set build [expr {[info exists ::env(GUSSET_BUILD)] ? $::env(GUSSET_BUILD) : "build"}]
set out [expr {[info exists ::env(GUSSET_OUT)] ? $::env(GUSSET_OUT) : "$build/route_trial"}]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set cells {gs_dfftspc_r_x1 gs_xor2_x1 gs_mux2_x1 gs_nlatch_nand2_x1 gs_platch_nor2_x1}
file mkdir $out
set started [clock milliseconds]

read_lef -tech [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
read_lef -library [file join $build lef gs_site.lef]
foreach cell $cells {
    set path [file join $build lef $cell.lef]
    if {![file readable $path]} {trial_fail "$path is missing"}
    read_lef -library $path
}

set verilog [file join $out trial.v]
set channel [open $verilog w]
puts $channel {module trial (input CLK, input D, input S, input E, output Y0, output Y1, output Y2, output M, output L);
  wire q0, q1, q2, q3, l1;
  gs_dfftspc_r_x1 r0 (.D(D),  .CLK(CLK), .Q(q0));
  gs_dfftspc_r_x1 r1 (.D(q0), .CLK(CLK), .Q(q1));
  gs_dfftspc_r_x1 r2 (.D(q1), .CLK(CLK), .Q(q2));
  gs_dfftspc_r_x1 r3 (.D(q2), .CLK(CLK), .Q(q3));
  gs_xor2_x1 x0 (.A(q0), .B(q1), .Y(Y0));
  gs_xor2_x1 x1 (.A(q1), .B(q2), .Y(Y1));
  gs_xor2_x1 x2 (.A(q2), .B(q3), .Y(Y2));
  gs_mux2_x1 m0 (.A0(q0), .A1(q3), .S(S), .Y(M));
  gs_platch_nor2_x1 p0 (.A(E), .B(q3), .CLK(CLK), .Q(l1));
  gs_nlatch_nand2_x1 n0 (.A(l1), .B(E), .CLK(CLK), .Q(L));
endmodule}
close $channel
read_verilog $verilog
link_design trial

# rows of the slice, with room to spare
initialize_floorplan -die_area {0 0 30.72 25.20} -core_area {2.40 2.52 28.32 22.68} -site gs_slice
foreach layer {Metal1 Metal2 Metal3 Metal4} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
place_pins -hor_layers Metal3 -ver_layers Metal4
global_placement -skip_io -density 0.5
detailed_placement
if {[catch {check_placement -verbose} message]} {
    trial_fail "check_placement: $message"
}
puts "route_trial: check_placement passed"

set_routing_layers -signal Metal1-Metal4
global_route
set report [file join $out drc.rpt]
detailed_route -output_drc $report -droute_end_iter 64 -verbose 1
set violations 0
if {[file exists $report]} {
    set channel [open $report]
    set violations [regexp -all -line {^\s*violation type:} [read $channel]]
    close $channel
}
write_def [file join $out trial.def]
puts [format "route_trial: %d violations after the last iteration, %.1f s" $violations \
    [expr {([clock milliseconds] - $started) / 1000.0}]]
if {$violations} {trial_fail "$violations violations, listed in $report"}
puts "route_trial: PASS"
exit 0
