inbuf block bench: ilfd3_inbuf from a 50 ohm port into the split and the base injection of two halves

.param cold_c=1p cold_r=500

.param cold_cap={cold_c} cold_res={cold_r}
.include cold_ends.inc

* Buffer with its pad, own bias, split, the top level's wire loads and the base
* injection of both halves. The buffer has its own supply pin, so that its
* current reads apart from the bias and the loads.
.subckt chain VCC VBUF RFIN INP INN
Iref VCC iref 100u
Xbias VCC 0 iref vbn vref ilfd_bias
XCpad RFIN 0 cparasitic c=60f
Xbuf VBUF 0 RFIN INP INN vbn ilfd3_inbuf
XCwinp INP 0 cparasitic c=5f
XCwinn INN 0 cparasitic c=5f
Xsplit 0 INP INN ip in qp qn ilfd3_split
XCwip ip 0 cparasitic c=10f
XCwin in 0 cparasitic c=10f
XCwqp qp 0 cparasitic c=10f
XCwqn qn 0 cparasitic c=10f
Xi VCC ip in cip cin hip hin base_half
Xq VCC qp qn cqp cqn hqp hqn base_half
.ends chain

Vdd vdd 0 {vdd}

* S11 from a 50 ohm port
Vsac srcac 0 dc 0 ac 1
Rsac srcac rfac 50
Xac vdd vdd rfac pac nac chain

* 10.05 GHz at -5, 0 and +3 dBm; the 0 dBm copy starts at 2 ns for its idle current
Vsm5 sm5 0 sin(0 0.3557 10.05g)
Rsm5 sm5 rm5 50
Xm5 vdd vdd rm5 pm5 nm5 chain
Vs0 s0 0 sin(0 0.6325 10.05g 2n)
Rs0 s0 r0 50
Vbuf0 vdd vbuf0 0
X0 vdd vbuf0 r0 p0 n0 chain
Vsp3 sp3 0 sin(0 0.8934 10.05g)
Rsp3 sp3 rp3 50
Xp3 vdd vdd rp3 pp3 np3 chain

.control
set wr_singlescale
set wr_vecnames

save rfac
ac lin 41 9.5g 10.5g
let s11 = 2*v(rfac) - 1
let s11_max_db = vecmax(db(s11))
let admittance = (1 - v(rfac))/(50*v(rfac))
let cin_ff = 1e15*imag(admittance[22])/(2*pi*10.05e9)
echo "s11_max_db = $&s11_max_db"
echo "cin_ff = $&cin_ff"
destroy all

save vdd pm5 nm5 p0 n0 pp3 np3 vbuf0#branch
tran 0.5p 8n
meas tran buffer_a avg vbuf0#branch from=1n to=2n
let buffer_ma = 1e3*abs(buffer_a)
meas tran supply_v avg v(vdd) from=1n to=2n
let buffer_mw = buffer_ma*supply_v
echo "buffer_ma = $&buffer_ma"
echo "buffer_mw = $&buffer_mw"
meas tran out_dc_v avg v(p0) from=1n to=2n
linearize pm5 nm5 p0 n0 pp3 np3
wrdata inbuf_tran.dat pm5 nm5 p0 n0 pp3 np3
.endc
.end
