* overshoot limiter: a discharge device on vout, fired by an ac-coupled gain stage
.subckt limiter vin gnd vout pbias mirror

* bias
xlsource vb pbias vin vin sg13_lv_pmos w=0.5u l=8u
xldiode vb vb gnd gnd sg13_lv_nmos w=2u l=4u
xlload sense pbias vin vin sg13_lv_pmos w=1u l=8u

* coupling
xlres vb kick gnd rhigh w=0.5u l=300u
xlcap vout kick cap_cmim w=20u l=20u

* gain stage and driver
xlgain sense kick armed gnd sg13_lv_nmos w=2u l=4u
xlarm armed mirror gnd gnd sg13_lv_nmos w=6u l=1u
xlattack fire sense vin vin sg13_lv_pmos w=1u l=0.13u
xldecay fire vb gnd gnd sg13_lv_nmos w=2u l=4u
xlhold fire gnd cap_cmim w=13u l=13u

* discharge
xldump vout fire gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1
.ends limiter
