# Lock at N = 16, then every band curve 12 % slower: loss of lock must be flagged, and the loop relock
name = "lock_loss_tt"
scenario = "lock_loss"
corner = "tt"
n = 16
disturb_pct = -12.0
run_us = 8.0
