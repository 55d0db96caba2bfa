# Sign-off rows for the gm-C datasheet tests, on top of the limits that it includes

include = "tests/cases/gmc_datasheet_limits.toml"

[[cell]]
name = "gmc_lpf"
ports = "IN_P IN_N OUT_P OUT_N VDD VSS"
parasitics = "rc"

[[spec]]
name = "startup_settle"
figure = "startup.settle_mv"
max = 1
unit = "mV"
corners = ["tt", "slow_cold", "fast_hot"]
reason = "typical and the two extremes"
about = "largest distance of the tuned supply, the loop and the filter's nodes from the operating point 20 us after VDD ramps up from 0 V in 1 us"

[[spec]]
name = "lock_error"
figure = "ac.lock_error_mv"
max = 5
unit = "mV"
corners = ["tt", "fast_hot"]
reason = "the loop is meant to lock at these corners"
about = "distance of the replica's output LOCK_OUT from LOCK_CM at the operating point"

[[spec]]
name = "offset_mismatch"
figure = "ac.offset_mv"
min = -10
max = 10
stretch = true
samples = 4
statistic = "3sigma"
unit = "mV"
about = "differential output offset v(OUT_P) - v(OUT_N) at the operating point, within 10 mV either way at 3 sigma about the mean"

[[spec]]
name = "cutoff_mismatch"
figure = "ac.f3db_ghz"
min = 2.5
stretch = true
samples = 4
statistic = "3sigma"
unit = "GHz"
about = "-3 dB point under mismatch, mean less 3 sigma held at the cutoff row's 2.5 GHz"
