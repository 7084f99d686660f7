# Enable cleared with bypass set after lock: osc_off must rise before pd, and the loop locks again on enable
name = "shutdown_bypass_tt"
scenario = "shutdown"
corner = "tt"
n = 16
