# Rows of the datasheet test run
[[spec]]
name = "range_low"
figure = "vco.fmin_ghz"
max = 0.6
unit = "GHz"
about = "Lowest band reaches down to 0.6 GHz"

[[spec]]
name = "loop_bandwidth"
figure = "model.bw_mhz"
min = 2
max = 6
unit = "MHz"
about = "Loop bandwidth at each ratio"

[[spec]]
name = "duty_cycle"
figure = "duty.duty_pct"
min = 47
max = 53
unit = "%"
about = "Output duty cycle"

[[spec]]
name = "relock"
figure = "model.relock_us"
max = 1
unit = "us"
about = "Standby exit to lock flag"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 10
unit = "mW"
about = "Supply power at 0.8 GHz in lock"

[[spec]]
name = "pump_code_error"
figure = "pump.icp_error_pct"
max = 10
unit = "%"
about = "Every pump code within 10%"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "Failing cases of the logic bench"

[[spec]]
name = "cross_slow_cold_range_low"
figure = "vco.fmin_ghz"
max = 0.6
unit = "GHz"
about = "Lowest band, slow and cold"

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "Worst setup slack"
