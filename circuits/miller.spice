* miller network: cc in series with the adaptive nulling pmos mz, and the tracking diode md
.subckt miller vout gate rep gnd

* compensation capacitor, four plates
xcc1 gate cx cap_cmim w=52u l=52u    ; 16 pf in all, unity-gain frequency 1.7 to 2 mhz with the ea's gm
xcc2 gate cx cap_cmim w=52u l=52u
xcc3 gate cx cap_cmim w=52u l=52u
xcc4 gate cx cap_cmim w=52u l=52u

* nulling resistor
* mz and md share the pass device's l and current density, so |vgs| of mz equals |vgs| of the pass
* device and rz = n / gm of the pass device, with n = (w/l)pass / (w/l)mz = 17.6
xmz cx rzg vout vout sg13_lv_pmos w=250u l=0.15u ng=50

* tracking diode
xmd rzg rzg vout vout sg13_lv_pmos w=10u l=0.15u ng=2       ; two fingers of the pass device, like the replica

* replica current mirror
xmn1 rep rep gnd gnd sg13_lv_nmos w=4u l=1u
xmn2 rzg rep gnd gnd sg13_lv_nmos w=4u l=1u

* wire load estimates
cwcx cx gnd 20f
cwrzg rzg gnd 10f
.ends miller
