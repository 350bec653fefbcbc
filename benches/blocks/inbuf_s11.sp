inbuf_s11: input match of the drawn input buffer from a 50 ohm port

* stand-in for the core's tail gate, with its own VBN reference
.subckt tail_gate VCC INJ VBN
Iref VCC VBN 100u
XMref VBN VBN 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72e-12 ad=1.52e-12 ps=17.36u pd=8.76u
XCc INJ gate cap_cmim w=15u l=18.2u
XRg gate VBN 0 rppd w=0.5u l=2.0u b=0 ps=0.18u
XMt tail gate 0 0 sg13_lv_nmos w=120u l=0.2u ng=30 as=24e-12 ad=22.8e-12 ps=140u pd=131.4u
* drain held at the pair's emitter level, one Vbe under the supply
Vtail tail 0 {vdd-0.83}
.ends tail_gate

Vdd vdd 0 {vdd}

* port, pad and block
Vs src 0 dc 0 ac 1
Rs src rfin 50
XCpad rfin 0 cparasitic c=60f
Xbuf vdd 0 rfin inj vbn ilfd_inbuf
Xload vdd inj vbn tail_gate

.control
save rfin
ac lin 101 9.5g 10.5g
let s11 = 2*v(rfin) - 1
let s11_max_db = vecmax(db(s11))
echo "s11_max_db = $&s11_max_db"
.endc
.end
