* four fingers of one pmos as Magic writes them, two of them with drain and source exchanged,
* one finger of another device, a capacitor and a wiring capacitor
.subckt pair vdd g out n1
X0 vdd g out vdd sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.3u pre_layout=0
X1 out g vdd vdd sg13_lv_pmos ad=1.2p pd=6.2u as=2.28p ps=12.38u w=12u l=0.3u pre_layout=0
X2 vdd g out vdd sg13_lv_pmos ad=1.2p pd=6.2u as=2.28p ps=12.38u w=12u l=0.3u pre_layout=0
X3 out g vdd vdd sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.3u pre_layout=0
X4 n1 g vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.3u pre_layout=0
X5 out n1 cap_cmim l=4.81u w=4.81u
Cw0 out n1 1.5e-15
.ends pair
