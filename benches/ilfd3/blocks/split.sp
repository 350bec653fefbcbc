split block bench: ilfd3_split behind ilfd3_inbuf, into the base injection of two halves
.param cold_c=1p cold_r=500

.param cold_cap={cold_c} cold_res={cold_r}
.include cold_ends.inc

* Input buffer and split with their own bias, pad and the top level's wire loads
.subckt chain VCC RFIN IP IN QP QN
Iref VCC iref 100u
Xbias VCC 0 iref vbn vref ilfd_bias
XCpad RFIN 0 cparasitic c=60f
Xbuf VCC 0 RFIN inp inn vbn ilfd3_inbuf
XCwinp inp 0 cparasitic c=5f
XCwinn inn 0 cparasitic c=5f
Xsplit 0 inp inn IP IN QP QN ilfd3_split
XCwip IP 0 cparasitic c=10f
XCwin IN 0 cparasitic c=10f
XCwqp QP 0 cparasitic c=10f
XCwqn QN 0 cparasitic c=10f
.ends chain

Vdd vdd 0 {vdd}

* Split alone, driven in antiphase, for its own phase and amplitude errors
Vap ap 0 dc 0 ac 1
Van an 0 dc 0 ac -1
Xsplit 0 ap an aip ain aqp aqn ilfd3_split
XCwaip aip 0 cparasitic c=10f
XCwain ain 0 cparasitic c=10f
XCwaqp aqp 0 cparasitic c=10f
XCwaqn aqn 0 cparasitic c=10f
Xai vdd aip ain acip acin ahip ahin base_half
Xaq vdd aqp aqn acqp acqn ahqp ahqn base_half

* Output impedance of each split output near f0, input off and the other three loaded.
* The half's side that the tested output would drive hangs on a quiet node instead.
Rzip0 rzip 0 50
Xzip vdd rzip zip zipn zipq zipqn chain
Xzipi vdd zip1 zipn zc1 zc2 zh1 zh2 base_half
Xzipq vdd zipq zipqn zc3 zc4 zh3 zh4 base_half
Vzip1 zip1 0 dc {vdd}
Izip 0 zip dc 0 ac 1
Rzin0 rzin 0 50
Xzin vdd rzin zinp zin zinq zinqn chain
Xzini vdd zinp zin2 zc5 zc6 zh5 zh6 base_half
Xzinq vdd zinq zinqn zc7 zc8 zh7 zh8 base_half
Vzin2 zin2 0 dc {vdd}
Izin 0 zin dc 0 ac 1
Rzqp0 rzqp 0 50
Xzqp vdd rzqp zqpi zqpin zqp zqpn chain
Xzqpi vdd zqpi zqpin zc9 zc10 zh9 zh10 base_half
Xzqpq vdd zqp1 zqpn zc11 zc12 zh11 zh12 base_half
Vzqp1 zqp1 0 dc {vdd}
Izqp 0 zqp dc 0 ac 1
Rzqn0 rzqn 0 50
Xzqn vdd rzqn zqni zqnin zqnp zqn chain
Xzqni vdd zqni zqnin zc13 zc14 zh13 zh14 base_half
Xzqnq vdd zqnp zqn2 zc15 zc16 zh15 zh16 base_half
Vzqn2 zqn2 0 dc {vdd}
Izqn 0 zqn dc 0 ac 1

* Whole input path from 50 ohm at -5, 0 and +3 dBm (0.356, 0.632 and 0.893 V open
* circuit), each at 9.80, 10.05 and 10.30 GHz
.subckt driven VCC fin=10.05g vopen=0.6325
Vs s 0 sin(0 {vopen} {fin})
Rs s rfin 50
Xchain VCC rfin ip in qp qn chain
Xi VCC ip in cip cin hip hin base_half
Xq VCC qp qn cqp cqn hqp hqn base_half
.ends driven
Xm5lo vdd driven fin=9.80g vopen=0.3557
Xm5mid vdd driven fin=10.05g vopen=0.3557
Xm5hi vdd driven fin=10.30g vopen=0.3557
X0lo vdd driven fin=9.80g vopen=0.6325
X0mid vdd driven fin=10.05g vopen=0.6325
X0hi vdd driven fin=10.30g vopen=0.6325
Xp3lo vdd driven fin=9.80g vopen=0.8934
Xp3mid vdd driven fin=10.05g vopen=0.8934
Xp3hi vdd driven fin=10.30g vopen=0.8934

.control
set wr_singlescale
set wr_vecnames

* Split alone: 25 MHz steps put 9.80, 10.05 and 10.30 GHz on points 112, 122 and 132,
* and the crossover stays inside the sweep at every corner
save aip ain aqp aqn
ac lin 241 7g 13g
let ratio_p = v(aqp)/v(aip)
let ratio_n = v(aqn)/v(ain)
let quad_p_deg = 180/pi*ph(ratio_p) - 90
let quad_n_deg = 180/pi*ph(ratio_n) - 90
let imbalance_db = db(ratio_p)
let quad_9g80_deg = quad_p_deg[112]
let quad_10g05_deg = quad_p_deg[122]
let quad_10g30_deg = quad_p_deg[132]
let quad_n_10g05_deg = quad_n_deg[122]
let imbalance_9g80_db = imbalance_db[112]
let imbalance_10g05_db = imbalance_db[122]
let imbalance_10g30_db = imbalance_db[132]
meas ac crossover_hz when imbalance_db=0
let crossover_ghz = crossover_hz/1e9
echo "split_quad_9g80_deg = $&quad_9g80_deg"
echo "split_quad_10g05_deg = $&quad_10g05_deg"
echo "split_quad_10g30_deg = $&quad_10g30_deg"
echo "split_quad_n_10g05_deg = $&quad_n_10g05_deg"
echo "split_imbalance_9g80_db = $&imbalance_9g80_db"
echo "split_imbalance_10g05_db = $&imbalance_10g05_db"
echo "split_imbalance_10g30_db = $&imbalance_10g30_db"
echo "split_crossover_ghz = $&crossover_ghz"
destroy all

* output impedances at f0
save zip zin zqp zqn
ac lin 1 3.35g 3.35g
let zip_re = real(v(zip))
let zip_im = imag(v(zip))
let zin_re = real(v(zin))
let zin_im = imag(v(zin))
let zqp_re = real(v(zqp))
let zqp_im = imag(v(zqp))
let zqn_re = real(v(zqn))
let zqn_im = imag(v(zqn))
let z_spread = vecmax(mag(v(zqp) - v(zip)))
echo "zout_ip_re_ohm = $&zip_re"
echo "zout_ip_im_ohm = $&zip_im"
echo "zout_in_re_ohm = $&zin_re"
echo "zout_in_im_ohm = $&zin_im"
echo "zout_qp_re_ohm = $&zqp_re"
echo "zout_qp_im_ohm = $&zqp_im"
echo "zout_qn_re_ohm = $&zqn_re"
echo "zout_qn_im_ohm = $&zqn_im"
echo "zout_iq_diff_ohm = $&z_spread"
destroy all

* outputs, cold ends and bases of every case
save xm5lo.ip xm5lo.in xm5lo.qp xm5lo.qn xm5lo.cip xm5lo.cin xm5lo.cqp xm5lo.cqn xm5lo.hip xm5lo.hin xm5lo.hqp xm5lo.hqn
save xm5mid.ip xm5mid.in xm5mid.qp xm5mid.qn xm5mid.cip xm5mid.cin xm5mid.cqp xm5mid.cqn xm5mid.hip xm5mid.hin xm5mid.hqp xm5mid.hqn
save xm5hi.ip xm5hi.in xm5hi.qp xm5hi.qn xm5hi.cip xm5hi.cin xm5hi.cqp xm5hi.cqn xm5hi.hip xm5hi.hin xm5hi.hqp xm5hi.hqn
save x0lo.ip x0lo.in x0lo.qp x0lo.qn x0lo.cip x0lo.cin x0lo.cqp x0lo.cqn x0lo.hip x0lo.hin x0lo.hqp x0lo.hqn
save x0mid.ip x0mid.in x0mid.qp x0mid.qn x0mid.cip x0mid.cin x0mid.cqp x0mid.cqn x0mid.hip x0mid.hin x0mid.hqp x0mid.hqn
save x0hi.ip x0hi.in x0hi.qp x0hi.qn x0hi.cip x0hi.cin x0hi.cqp x0hi.cqn x0hi.hip x0hi.hin x0hi.hqp x0hi.hqn
save xp3lo.ip xp3lo.in xp3lo.qp xp3lo.qn xp3lo.cip xp3lo.cin xp3lo.cqp xp3lo.cqn xp3lo.hip xp3lo.hin xp3lo.hqp xp3lo.hqn
save xp3mid.ip xp3mid.in xp3mid.qp xp3mid.qn xp3mid.cip xp3mid.cin xp3mid.cqp xp3mid.cqn xp3mid.hip xp3mid.hin xp3mid.hqp xp3mid.hqn
save xp3hi.ip xp3hi.in xp3hi.qp xp3hi.qn xp3hi.cip xp3hi.cin xp3hi.cqp xp3hi.cqn xp3hi.hip xp3hi.hin xp3hi.hqp xp3hi.hqn
save x0mid.xchain.inp x0mid.xchain.inn
tran 0.5p 6n 4n 0.5p
linearize
wrdata split_tran.dat xm5lo.ip xm5lo.in xm5lo.qp xm5lo.qn xm5lo.cip xm5lo.cin xm5lo.cqp xm5lo.cqn xm5lo.hip xm5lo.hin xm5lo.hqp xm5lo.hqn xm5mid.ip xm5mid.in xm5mid.qp xm5mid.qn xm5mid.cip xm5mid.cin xm5mid.cqp xm5mid.cqn xm5mid.hip xm5mid.hin xm5mid.hqp xm5mid.hqn xm5hi.ip xm5hi.in xm5hi.qp xm5hi.qn xm5hi.cip xm5hi.cin xm5hi.cqp xm5hi.cqn xm5hi.hip xm5hi.hin xm5hi.hqp xm5hi.hqn x0lo.ip x0lo.in x0lo.qp x0lo.qn x0lo.cip x0lo.cin x0lo.cqp x0lo.cqn x0lo.hip x0lo.hin x0lo.hqp x0lo.hqn x0mid.ip x0mid.in x0mid.qp x0mid.qn x0mid.cip x0mid.cin x0mid.cqp x0mid.cqn x0mid.hip x0mid.hin x0mid.hqp x0mid.hqn x0hi.ip x0hi.in x0hi.qp x0hi.qn x0hi.cip x0hi.cin x0hi.cqp x0hi.cqn x0hi.hip x0hi.hin x0hi.hqp x0hi.hqn xp3lo.ip xp3lo.in xp3lo.qp xp3lo.qn xp3lo.cip xp3lo.cin xp3lo.cqp xp3lo.cqn xp3lo.hip xp3lo.hin xp3lo.hqp xp3lo.hqn xp3mid.ip xp3mid.in xp3mid.qp xp3mid.qn xp3mid.cip xp3mid.cin xp3mid.cqp xp3mid.cqn xp3mid.hip xp3mid.hin xp3mid.hqp xp3mid.hqn xp3hi.ip xp3hi.in xp3hi.qp xp3hi.qn xp3hi.cip xp3hi.cin xp3hi.cqp xp3hi.cqn xp3hi.hip xp3hi.hin xp3hi.hqp xp3hi.hqn x0mid.xchain.inp x0mid.xchain.inn
.endc
.end
