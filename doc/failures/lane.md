# Lane

## Timestep too small on the neighbours' pad diodes

The lane deck first ran with the trapezoidal rule and a largest step of 10 ps, then 20 ps. At tt it stopped at 158 ns (20 ps) and at 255 ns (10 ps) with a timestep too small on the substrate diode of a neighbour's near-end pad_esd, while the same deck ran to the end at ss_cold, ss_hot and ff_hot. The deck now uses Gear integration with a largest step of 20 ps, which ran the tt lane to the end with 0 errors in 280 bits. A lane run then takes about 37 CPU minutes at tt against about 21 with the trapezoidal rule.

## Run time

The whole transistor lane simulates about 290 ns (360 bits) in 20 to 37 CPU minutes, against about 8 CPU minutes per corner in the plan's budget. A largest step of 20 ps in place of 10 ps halved the time of a clock path run and moved an edge by under 1 ps. KLU halved it again.
