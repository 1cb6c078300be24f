* three fingers of one device, the second drawn flipped, and a longer one beside them; two
* parallel resistor units and a longer one; a metal island that only capacitance touches
.subckt cell a b c vdd
X0 a b c vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=0.15u pre_layout=0
X1 c b a vdd sg13_lv_pmos ad=3p pd=8u as=4p ps=10u w=5u l=0.15u pre_layout=0
X2 a b c vdd sg13_lv_pmos ad=5p pd=12u as=6p ps=14u
+ w=5u l=0.15u pre_layout=0
X3 a b c vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=0.3u pre_layout=0
X4 a c cap_cmim l=10u w=10u
Cw0 a b 1e-15
Cw1 b a 2.5f
Cw2 a c 3e-15
X5 a c vdd rppd l=5.5u w=0.97u b=0
X6 c a vdd rppd l=5.5u w=0.97u b=0
X7 a c vdd rppd l=10u w=0.97u b=0
Cw3 a island 1e-15
Cw4 island b 3e-15
Rfloat0 island 0 1e15
Rfloat1 c 0 1e15
.ends cell
