include = "tests/cases/datasheet.limits.toml"

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 15
unit = "us"
stretch = true
about = "enable to lock"
