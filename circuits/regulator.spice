* drawn regulator: the leaves as placed by the assembly, joined on their port nets
.subckt ldo vin gnd vout vref iref test bleed en1 en4 en15 check uv ov
xcore vin gnd vref iref nbias fb gate rep vout test refb ref1 ref4 ref15 cx core
xpass vin gate vout rep pass
xdivider vout uv_tap fb ov_tap gnd divider
xwindow vin gnd vref uv_tap ov_tap nbias check uv ov window
xsinks vout gnd vin bleed en1 en4 en15 refb ref1 ref4 ref15 sinks
.ends ldo
