# ------------------------------------------------------------------------------
# figures.tcl: worst slack and antennas of the final route
# ------------------------------------------------------------------------------

# One corner a session, so no latency mixes the slow and fast libraries.
set results $::env(FLOW_RESULTS)
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb

# The project's own SDC, with its derates, not the flow's copy.
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Slack
report_worst_slack -max -digits 4 > $::env(FLOW_REPORT)
report_worst_slack -min -digits 4 >> $::env(FLOW_REPORT)

# Antennas
check_antennas
