* two input fingers on fb, a device whose drain is fb, and wire capacitance on fb
.subckt other a b
R0 a b 1k
.ends other
.subckt ldo vin gnd vout
X0 xcore_c1 fb xcore_tail gnd sg13_lv_nmos w=6u l=1u m=8
X1 xcore_c2 vref
+ xcore_tail gnd sg13_lv_nmos w=6u l=1u m=8
X2 fb nbias gnd gnd sg13_lv_nmos w=1u l=1u m=1
X3 xcore_tail fb xcore_c1 gnd sg13_lv_nmos w=6u l=1u m=2
X4 vout fb cap_cmim l=36.5u w=36.5u
C0 fb gnd 5e-15
.ends ldo
