inbuf block bench: ilfd3_inbuf from a 50 ohm port into the split and the base injection of two halves

.param cold_c=1p cold_r=500

* MIM side from 1.5 fF/um2 and 40 aF/um of edge, rppd length from 260 ohm/sq and 70 ohm
* of heads, both at typical
.param cold_cap={cold_c} cold_res={cold_r}
.param cold_side={1e-6*(sqrt(0.0256 + 6e15*cold_cap) - 0.16)/3}
.param cold_length={(cold_res - 140)*0.506e-6/260}

* One side of a half's pair under base injection: the split output drives the cold end
* of a secondary through the MIM, the cold end sits on VCC through the rppd, and the
* hot end is the base of two Nx=2 devices. The primary is shorted to VCC, so the base
* sees the secondary's leakage inductance only.
.subckt base_side VCC INJ COLD HOT EMIT
XCcold INJ COLD cap_cmim w={cold_side} l={cold_side} $ cold_c, the half's 1 pF by default
XRcold VCC COLD 0 rppd w=0.5u l={cold_length} $ cold_r, the half's 500 ohm by default
Xtr VCC VCC HOT COLD transformer lp=1.87n ls=0.4675n $ the half's winding pair
XQa VCC HOT EMIT 0 npn13G2 Nx=2 $ as XQ1A of the half
XQb VCC HOT EMIT 0 npn13G2 Nx=2 $ as XQ1B
XWcold COLD 0 cparasitic c=5f $ estimated cold-end wire
XWhot HOT 0 cparasitic c=6f $ the half's base wire
.ends base_side

* Both sides of one half on a shared emitter, 0.5 mA a device as in the core tail
.subckt base_half VCC INJP INJN COLDP COLDN HOTP HOTN
Xp VCC INJP COLDP HOTP emit base_side
Xn VCC INJN COLDN HOTN emit base_side
Itail emit 0 2m $ the half's core tail
XWemit emit 0 cparasitic c=10f $ estimated emitter wire
.ends base_half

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
