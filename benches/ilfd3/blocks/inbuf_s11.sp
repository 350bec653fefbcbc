inbuf_s11: input match of ilfd3_inbuf behind the pad, with the split and both halves' cold ends

.param cold_cap=1p cold_res=500
.include cold_ends.inc

Vdd vdd 0 {vdd}

* VBN from one diode-connected mirror unit on 100 uA
Iref vdd vbn 100u $ the bias block's unit current
XMref vbn vbn 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72e-12 ad=1.52e-12 ps=17.36u pd=8.76u $ one unit of the shared mirror

* port, pad, buffer, the top level's wires, split and both halves
Vs src 0 dc 0 ac 1
Rs src rfin 50 $ port impedance
XCpad rfin 0 cparasitic c=60f $ the top level's pad
Xbuf vdd 0 rfin inp inn vbn ilfd3_inbuf
XCwinp inp 0 cparasitic c=5f $ the top level's buffer to split wire
XCwinn inn 0 cparasitic c=5f $ as XCwinp
Xsplit 0 inp inn ip in qp qn ilfd3_split
XCwip ip 0 cparasitic c=15f $ the top level's split to half wire
XCwin in 0 cparasitic c=15f $ as XCwip
XCwqp qp 0 cparasitic c=15f $ as XCwip
XCwqn qn 0 cparasitic c=15f $ as XCwip
Xi vdd ip in cip cin hip hin base_half
Xq vdd qp qn cqp cqn hqp hqn base_half

.control
save rfin
ac lin 101 9.5g 10.5g
let s11 = 2*v(rfin) - 1
let s11_max_db = vecmax(db(s11))
echo "s11_max_db = $&s11_max_db"
.endc
.end
