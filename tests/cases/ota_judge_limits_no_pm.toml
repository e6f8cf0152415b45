[[spec]]
name = "gain"
figure = "ota_ac.gain_db"
min = 55
unit = "dB"

[[spec]]
name = "ugf"
figure = "ota_ac.ugf_mhz"
min = 20
unit = "MHz"

