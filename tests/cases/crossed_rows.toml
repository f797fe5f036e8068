kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "span"
figure = "blocks.dly_span_ps"
min = 400
corners = ["ff_hot"]
reason = "held at the fast corner"

[[spec]]
name = "step"
figure = "blocks.dly_step_max_ps"
max = 25

[[spec]]
name = "monotonic"
figure = "blocks.dly_step_min_ps"
min = 0.1

[[spec]]
name = "duty"
figure = "blocks.clk_rx_duty_ps"
min = -15
max = 15

[[spec]]
name = "lane_errors"
figure = "lane.errors"
max = 0

[[spec]]
name = "fast_training"
figure = "blocks.train_us"
max = 30
stretch = true
