* error amplifier: nmos pair with cascodes, pmos mirror load, nmos tail
.subckt ea vin gnd vref fb out nbias pbias rep

* reference soft-start
* vss follows vref through a 1 us rc, and is held at gnd while vin is low, so the loop
* ramps its target up from zero instead of letting vout follow vin past 1 v
xrss vref vss gnd rhigh w=0.5u l=74u          ; 200 kohm
xcss vss gnd cap_cmim w=58u l=58u             ; 5 pf

* power-on reset, run from vref because vin is the supply that is missing
xmrp reset vin vref vref sg13_lv_pmos w=1u l=0.5u
xmrn reset vin gnd gnd sg13_lv_nmos w=1u l=0.5u
xmss vss reset gnd gnd sg13_lv_nmos w=2u l=0.5u    ; l above minimum for low leakage into the rc at ff, 85 c

* input pair
xm1 c1 fb tail gnd sg13_lv_nmos w=48u l=1u ng=8     ; weak inversion at light load, gm/id about 14 at 110 uA per side (20 ma)
xm2 c2 vss tail gnd sg13_lv_nmos w=48u l=1u ng=8

* cascodes
* the kit's lv nmos has an early voltage of only 4 to 7 v at any length, so a plain
* five-transistor stage gives a gain of 30 and load regulation of 1.2 mv/ma at ff, 85 c
xm1c d1 vcas c1 gnd sg13_lv_nmos w=96u l=0.5u ng=16   ; wide, so the pair keeps 95 mv of vds at 220 uA, ss, -20 c
xm2c out vcas c2 gnd sg13_lv_nmos w=96u l=0.5u ng=16

* cascode bias rides on the tail
* vcas = tail + vgs of a starved long diode, which keeps the pair about 0.15 v out of triode at every corner
xmc vcas vcas tail gnd sg13_lv_nmos w=1u l=4u
xpc vcas pbias vin vin sg13_lv_pmos w=2u l=2u       ; 2 uA, copy of the bias pmos diode

* mirror load
xm3 d1 d1 vin vin sg13_lv_pmos w=120u l=2u ng=12    ; weak inversion, so out reaches vin - 0.12 v at ff, 85 c
xm4 out d1 vin vin sg13_lv_pmos w=120u l=2u ng=12

* tail
* a fixed part from the bias and an adaptive part that copies the replica, so the amplifier's gm,
* and with it the unity-gain frequency, rises with the load current
xm5 tail nbias gnd gnd sg13_lv_nmos w=16u l=2u ng=8    ; 8 units of the bias diode, 8 uA at no load
xma tail rep gnd gnd sg13_lv_nmos w=16u l=1u ng=4      ; four times the replica diode, 210 uA at 20 ma

.ends ea
