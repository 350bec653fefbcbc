inbuf_s11: input match of ilfd3_inbuf behind the pad, with the split and both halves' cold ends

* MIM side from 1.5 fF/um2 and 40 aF/um of edge, rppd length from 260 ohm/sq and 70 ohm
* of heads, both at typical
.param cold_cap=1p cold_res=500
.param cold_side={1e-6*(sqrt(0.0256 + 6e15*cold_cap) - 0.16)/3}
.param cold_length={(cold_res - 140)*0.506e-6/260}

* One side of a half's pair under base injection, as in the inbuf bench
.subckt base_side VCC INJ COLD HOT EMIT
XCcold INJ COLD cap_cmim w={cold_side} l={cold_side} $ the half's 1 pF
XRcold VCC COLD 0 rppd w=0.5u l={cold_length} $ the half's 500 ohm
Xtr VCC VCC HOT COLD transformer lp=1.87n ls=0.4675n $ the half's winding pair
XQa VCC HOT EMIT 0 npn13G2 Nx=2 $ as XQ1A of the half
XQb VCC HOT EMIT 0 npn13G2 Nx=2 $ as XQ1B
XWcold COLD 0 cparasitic c=5f $ estimated cold-end wire
XWhot HOT 0 cparasitic c=6f $ the half's base wire
.ends base_side

.subckt base_half VCC INJP INJN COLDP COLDN HOTP HOTN
Xp VCC INJP COLDP HOTP emit base_side
Xn VCC INJN COLDN HOTN emit base_side
Itail emit 0 2m $ the half's core tail
XWemit emit 0 cparasitic c=10f $ estimated emitter wire
.ends base_half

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
XCwip ip 0 cparasitic c=10f $ the top level's split to half wire
XCwin in 0 cparasitic c=10f $ as XCwip
XCwqp qp 0 cparasitic c=10f $ as XCwip
XCwqn qn 0 cparasitic c=10f $ as XCwip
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
