[[spec]]
name = "span_design"
figure = "blocks.dly_span_ps"
min = 560
