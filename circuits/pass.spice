.subckt pass vin gate vout rep

* pass device
* 880 fingers of 5 um in eight rows, the replica's two in the middle of the fifth
xpass vout gate vin vin sg13_lv_pmos w=4400u l=0.15u ng=880 ; 25 mA at vsg 0.65 V and vsd 0.2 V at ss and -20 C, 11% spare

* replica
xreplica rep gate vin vin sg13_lv_pmos w=10u l=0.15u ng=2 ; two fingers of the pass device, so k = 440

* gate pull-up
* its gate on vout keeps it nearly off while the loop regulates, and turns it on hard once vout collapses
xpullup gate vout vin vin sg13_lv_pmos w=0.15u l=10u ng=1 ; long, so the gate draws under 0.1 uA at 0.45 V at ff and 85 C
.ends pass
