# ============================================================================
# slack.tcl  Worst slack of the routed sequencer at one corner
# ============================================================================

foreach name {AROSH_CORNER AROSH_LIB AROSH_NETLIST AROSH_SPEF AROSH_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set corner $::env(AROSH_CORNER)

# Routed design at this corner alone
read_liberty $::env(AROSH_LIB)
read_verilog $::env(AROSH_NETLIST)
link_design arosh_seq
read_sdc $::env(AROSH_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(AROSH_SPEF)

# Parasitics
# A driver without parasitics is accepted only where its pin is left open,
# such as the tree's dummy loads and the unused half of a tie cell. A net
# whose loads are not all reached by its parasitics is never accepted.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set sections 0
foreach line [split $annotation "\n"] {
  if {[regexp {^Found (\d+) (partially )?unannotated drivers} $line -> count partial]} {
    incr sections
    if {$partial ne "" && $count > 0} {
      error "$count drivers with partial parasitics"
    }
    continue
  }
  set pin_name [string trim $line]
  if {$pin_name eq ""} continue
  set pin [get_pins -quiet $pin_name]
  if {[llength $pin] == 0 || [$pin net] ne "NULL"} {
    error "no parasitics on the net of $pin_name"
  }
}
if {$sections != 2} {
  error "unreadable parasitic annotation report"
}

# Constraints
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
  error "check_setup at $corner:\n$problems"
}
if {[llength [all_registers]] == 0} {
  error "no registers in the netlist"
}

# Worst slack, recovery and removal included
foreach {figure side} {setup max hold min} {
  set slack [sta::worst_slack_cmd $side]
  if {![string is double -strict $slack] || abs($slack) > 1e-6} {
    error "$figure slack at $corner is unconstrained ($slack)"
  }
  puts [format "%s_slack_%s_ns = %.3f" $figure $corner [sta::time_sta_ui $slack]]
}
