# ----------------------------------------------------------------
# slack.tcl
# Worst setup and hold slack at one corner
# ----------------------------------------------------------------

read_liberty $::env(CORNER_LIB)
read_db      $::env(FINAL_ODB)
read_spef    $::env(FINAL_SPEF)
read_sdc     $::env(FINAL_SDC)
set_propagated_clock [all_clocks]

# The constraints carry the 5% derate. Slack comes back in seconds.
puts [format "corner_setup_slack_ns %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "corner_hold_slack_ns %.4f"  [expr {[sta::worst_slack_cmd min] * 1e9}]]
