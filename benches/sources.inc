* bench references
* vref comes through the 10 kohm that the reference source is specified with, iref from a 1 gohm source;
* iref_scale sets the reference current's tolerance
.param iref_scale=1
vbench vbench 0 1.2
vrefsource vrefsource 0 0.7
rvrefsource vrefsource vref 10k
iiref vbench iref {1u*iref_scale}
riref vbench iref 1g

* start the operating point near regulation, where newton otherwise fails at some corners
.nodeset v(vout)=0.9
