[[spec]]
name = "fc"
figure = "ac.fc_mhz"
min = 7.0
max = 13.0

[[spec]]
name = "q"
figure = "ac.q"
min = 0.69
max = 0.73
corners = ["tt"]

[[spec]]
name = "model_fc"
figure = "model.fc_error_pct"
max = 3.0
