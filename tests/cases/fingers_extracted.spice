* a tail of three fingers and a switch of two, as Magic writes them
.subckt fingers VCC GND E G X Y S
X0 GND G E GND sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0
Cw0 E GND 2.5e-15
X1 E G GND GND sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0
X2 GND G E GND sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0
X3 X S Y GND sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X4 Y S X GND sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X5 X VCC E GND sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X6 VCC G E GND npn13g2 nx=2
X7 VCC G E GND npn13g2 nx=2
.ends fingers
