# ------------------------------------------------------------------------
# route_sources.tcl   sources of the routed sequencer
# ------------------------------------------------------------------------

set route_sources {
    rtl/lavets_sequencer.sv
    flow/config.mk
    flow/constraint.sdc
    flow/post_cts.tcl
    flow/route_sequencer.tcl
    flow/route_sources.tcl
}
