# Review cases of the sensor-fault change: the project's configuration plus the review decks
include = "signoff/sevlume.toml"


[[bench]]
name = "review_calib_iref"
deck = "tests/cases/review/calib_iref_compliance.sp"

[[bench]]
name = "review_open_search"
deck = "tests/cases/review/calib_open_during_search.sp"

[[bench]]
name = "review_preamp_clamp"
deck = "tests/cases/review/preamp_clamp.sp"

[[bench]]
name = "review_lvlshift"
deck = "tests/cases/review/lvlshift_edges.sp"

[[bench]]
name = "review_monitor_fast"
deck = "tests/cases/review/monitor_fast.sp"

[[bench]]
name = "review_short_search"
deck = "tests/cases/review/calib_short_during_search.sp"

[[bench]]
name = "review_supply_dip"
deck = "tests/cases/review/supply_dip_flags.sp"

[[bench]]
name = "review_loop_nomonitor"
deck = "tests/cases/review/loop_nomonitor.sp"

[[bench]]
name = "review_noise_nomonitor"
deck = "tests/cases/review/noise_nomonitor.sp"
