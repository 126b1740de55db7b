[[corner]]
name = "tt_027C_1v80"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_m40C_1v60"
process = "ss"
vdd = 1.6
temp = -40

[[spec]]
name = "wake_gain"
figure = "wake.gain_err_db"
max = 1
unit = "dB"
samples = 2

[[spec]]
name = "wake_offset"
figure = "wake.offset_err_mv"
max = 10
unit = "mV"
samples = 2

[[spec]]
name = "bias_startup"
figure = "startup.settle_ns"
max = 500
unit = "ns"

[[spec]]
name = "function_typical"
figure = "wake.gain_db"
min = 36
unit = "dB"
corners = ["tt_027C_1v80"]

[[spec]]
name = "function"
figure = "wake.gain_db"
min = 36
unit = "dB"

[[spec]]
name = "wake_offset_mixer"
figure = "wake.offset_err_mv"
max = 10
unit = "mV"
at = {srcos = "2m"}

[[spec]]
name = "wake_gain_stretch"
figure = "wake.gain_err_db"
max = 0.01
unit = "dB"
stretch = true
