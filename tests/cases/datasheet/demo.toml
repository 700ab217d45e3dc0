# demo configuration: rows of every source for the datasheet table's tests
include = "tests/cases/datasheet/demo.limits.toml"

[[spec]]
name = "model_vref27"
figure = "model.vref27_v"
cell = "amroc_core"
min = 0.735
max = 0.765
unit = "V"
about = "the model's VREF at 27 C"

[[spec]]
name = "trim_load_before"
figure = "trim_load.vref_before_v"
cell = "amroc_core"
min = 0.735
max = 0.765
unit = "V"
about = "VREF at code 1000 before the loader's write"

[[spec]]
name = "trim_reset_failures"
figure = "trim_reset.failures"
max = 0
about = "failed checks of the trim register's reset test"

[[spec]]
name = "trim_model_failures"
figure = "trim_model.failures"
max = 0
about = "failed checks of the register driving the model"

[[spec]]
name = "flow_setup_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
about = "setup slack at the slow corner"

[[spec]]
name = "psrr_10k"
figure = "psrr.psrr_db"
cell = "amroc_core"
min = 45
unit = "dB"
about = "PSRR at 10 kHz"

[[spec]]
name = "trim_switch_leak"
figure = "trim.switch_leak_na"
cell = "amroc_core"
max = 1
unit = "nA"
about = "an off trim switch's leakage at 105 C"
