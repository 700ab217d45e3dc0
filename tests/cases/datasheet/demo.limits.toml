# demo limits: two locked rows
[[spec]]
name = "wake_pd"
figure = "wake_pd.t_wake_us"
cell = "amroc_core"
max = 20
unit = "us"
about = "wake-up to within 0.5% of final VREF after PD falls"

[[spec]]
name = "model_vref"
figure = "model.err_mv"
cell = "amroc_core"
max = 1.5
unit = "mV"
about = "Verilog-A model against the transistors"
