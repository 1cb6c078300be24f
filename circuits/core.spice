* core: error amplifier, miller network and bias, the cell that is drawn
.subckt core vin gnd vref iref nbias fb gate rep vout test refb ref1 ref4 ref15 cx
xbias vin gnd iref nbias test pbias refb ref1 ref4 ref15 bias
xea vin gnd vref fb gate nbias pbias mirror ea
xmiller vout gate rep mirror gnd cx miller
xlimiter vin gnd vout pbias mirror limiter
.ends core
