[[spec]]
name = "gain"
figure = "ota_ac.gain_db"
min = 65
unit = "dB"

[[spec]]
name = "ugf"
figure = "ota_ac.ugf_mhz"
min = 20
unit = "MHz"

[[spec]]
name = "pm"
figure = "ota_ac.pm_deg"
min = 60
unit = "deg"
