[[spec]]
name = "cancel_typical"
figure = "calibrate.cancel_db"
min = 25
unit = "dB"
corners = ["tt_27C_1v80"]

[[spec]]
name = "cancel_loose"
figure = "calibrate.cancel_db"
min = 20
unit = "dB"

[[spec]]
name = "cancel"
figure = "calibrate.cancel_db"
min = 22
unit = "dB"

[[spec]]
name = "cancel_deep"
figure = "calibrate.cancel_db"
min = 35
unit = "dB"
stretch = true

[[spec]]
name = "supply_current"
figure = "supply.supply_ma"
max = 9
unit = "mA"
corners = ["tt_27C_1v80"]

[[spec]]
name = "leak_share"
figure = "calibrate.leak_fs_pct"
min = 65
max = 75
unit = "%"
corners = ["tt_27C_1v80"]
