split block bench: ilfd3_split behind ilfd3_inbuf, into the injection inputs of two halves

* The injection input of one half, as in ilfd3_half: 200 fF MIMs into two Nx=2
* bases at OFF through 4 kohm. OFF and the shared emitter are held by sources
* at 25 mV and 0.85 V under the supply, and the half's own wire loads are kept.
.subckt injection VCC INJP INJN BP BN
XCI1 INJP BP cap_cmim w=11.5u l=11.5u
XCI2 INJN BN cap_cmim w=11.5u l=11.5u
XRB1 BP off 0 rppd w=0.5u l=7.7u
XRB2 BN off 0 rppd w=0.5u l=7.7u
XWBI1 BP 0 cparasitic c=5f
XWBI2 BN 0 cparasitic c=5f
Voff off 0 {vdd-0.025}
Vemit emit 0 {vdd-0.85}
XQI1 VCC BP emit 0 npn13G2 Nx=2
XQI2 VCC BN emit 0 npn13G2 Nx=2
.ends injection

* Input buffer, split and the two halves' injection inputs, with their own bias,
* pad and the top level's wire loads
.subckt chain VCC RFIN IP IN QP QN BIP BIN BQP BQN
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
Xi VCC IP IN BIP BIN injection
Xq VCC QP QN BQP BQN injection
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
Xai vdd aip ain abip abin injection
Xaq vdd aqp aqn abqp abqn injection

* Whole input path from 50 ohm: 10.05 GHz at -5, 0 and +3 dBm, 9.80 and 10.30 GHz at 0 dBm
Vsm5 sm5 0 sin(0 0.3557 10.05g)
Rsm5 sm5 rm5 50
Xm5 vdd rm5 ipm5 inm5 qpm5 qnm5 bipm5 binm5 bqpm5 bqnm5 chain
Vs0 s0 0 sin(0 0.6325 10.05g)
Rs0 s0 r0 50
X0 vdd r0 ip0 in0 qp0 qn0 bip0 bin0 bqp0 bqn0 chain
Vsp3 sp3 0 sin(0 0.8934 10.05g)
Rsp3 sp3 rp3 50
Xp3 vdd rp3 ipp3 inp3 qpp3 qnp3 bipp3 binp3 bqpp3 bqnp3 chain
Vslo slo 0 sin(0 0.6325 9.8g)
Rslo slo rlo 50
Xlo vdd rlo iplo inlo qplo qnlo biplo binlo bqplo bqnlo chain
Vshi shi 0 sin(0 0.6325 10.3g)
Rshi shi rhi 50
Xhi vdd rhi iphi inhi qphi qnhi biphi binhi bqphi bqnhi chain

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

save ipm5 inm5 qpm5 qnm5 ip0 in0 qp0 qn0 ipp3 inp3 qpp3 qnp3 iplo inlo qplo qnlo iphi inhi qphi qnhi bipm5 binm5 bqpm5 bqnm5 bip0 bin0 bqp0 bqn0 bipp3 binp3 bqpp3 bqnp3 x0.inp x0.inn
tran 0.5p 6n 4n 0.5p
linearize
wrdata split_tran.dat ipm5 inm5 qpm5 qnm5 ip0 in0 qp0 qn0 ipp3 inp3 qpp3 qnp3 iplo inlo qplo qnlo iphi inhi qphi qnhi bipm5 binm5 bqpm5 bqnm5 bip0 bin0 bqp0 bqn0 bipp3 binp3 bqpp3 bqnp3 x0.inp x0.inn
.endc
.end
