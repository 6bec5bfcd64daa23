# the rows of the qvco bench and one of another bench

[[spec]]
name = "iq_error"
figure = "qvco.iq_error_deg"
max = 2.0
corners = ["tt", "slow"]

[[spec]]
name = "duty_low"
figure = "qvco.duty_min_pct"
min = 47
corners = ["slow", "fast"]

[[spec]]
name = "band_low"
figure = "tuning.f_low_ghz"
max = 3.9
corners = ["slow_cold"]
