inbuf

* stand-in for the core's tail gate, with its own VBN reference
.subckt stand_in VCC INJ VBN GATE
Iref VCC VBN 100u
XMref VBN VBN 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72e-12 ad=1.52e-12 ps=17.36u pd=8.76u
XCc INJ GATE cap_cmim w=15u l=18.2u
XRg VBN GATE 0 rppd w=0.5u l=2.0u b=0 ps=0.18u
XMt tail GATE 0 0 sg13_lv_nmos w=120u l=0.2u ng=30 as=24e-12 ad=22.8e-12 ps=140u pd=131.4u
* drain held at the pair's emitter level, one Vbe under the supply
Vtail tail 0 {vdd-0.83}
.ends stand_in

Vdd vdd 0 {vdd}

* S11 from a 50 ohm port; every copy carries the 60 fF pad, which the block no longer holds
Vsac srcac 0 dc 0 ac 1
Rsac srcac rfinac 50
XCpac rfinac 0 cparasitic c=60f
Xac vdd 0 rfinac injac vbnac ilfd_inbuf
Xlac vdd injac vbnac gateac stand_in

* 0 dBm and -10 dBm at 10.05 GHz
Vs0 src0 0 sin(0 0.632 10.05g)
Rs0 src0 rfin0 50
XCp0 rfin0 0 cparasitic c=60f
X0 vdd 0 rfin0 inj0 vbn0 ilfd_inbuf
Xl0 vdd inj0 vbn0 gate0 stand_in

Vs10 src10 0 sin(0 0.2 10.05g)
Rs10 src10 rfin10 50
XCp10 rfin10 0 cparasitic c=60f
X10 vdd 0 rfin10 inj10 vbn10 ilfd_inbuf
Xl10 vdd inj10 vbn10 gate10 stand_in

* idle current, then a 20 mV step with a 20 ps edge
Vsst srcst 0 pulse(0 20m 3n 20p 20p 1 2)
Rsst srcst rfinst 50
XCpst rfinst 0 cparasitic c=60f
Vmst vdd vccst 0
Xst vccst 0 rfinst injst vbnst ilfd_inbuf
Xlst vdd injst vbnst gatest stand_in

.control
save rfinac
ac lin 101 9.5g 10.5g
let s11 = 2*v(rfinac) - 1
let s11_max_db = vecmax(db(s11))
let admittance = (1 - v(rfinac))/(50*v(rfinac))
let cin = imag(admittance)/(2*pi*frequency)
let cin_ff = 1e15*cin[55]
echo "s11_max_db = $&s11_max_db"
echo "cin_ff = $&cin_ff"
destroy all

save inj0 gate0 inj10 gate10 injst vmst#branch
tran 1p 15n
linearize
let per_ps = 1e-12/(time[1] - time[0])

* idle point before the step
let follower_ma = 1000*mean(i(vmst)[2000*per_ps,3000*per_ps])
let inj_dc_v = mean(v(injst)[2000*per_ps,3000*per_ps])
echo "follower_ma = $&follower_ma"
echo "inj_dc_v = $&inj_dc_v"

* amplitudes once the gate has settled
let inj0_end = v(inj0)[13000*per_ps,15000*per_ps]
let gate0_end = v(gate0)[13000*per_ps,15000*per_ps]
let gate10_end = v(gate10)[13000*per_ps,15000*per_ps]
let inj_amp_0dbm_mv = 500*(vecmax(inj0_end) - vecmin(inj0_end))
let gate_amp_0dbm_mv = 500*(vecmax(gate0_end) - vecmin(gate0_end))
let gate_amp_m10dbm_mv = 500*(vecmax(gate10_end) - vecmin(gate10_end))
echo "inj_amp_0dbm_mv = $&inj_amp_0dbm_mv"
echo "gate_amp_0dbm_mv = $&gate_amp_0dbm_mv"
echo "gate_amp_m10dbm_mv = $&gate_amp_m10dbm_mv"

* overshoot above the plateau, which droops through the series cap
let plateau_a = v(injst)[3200*per_ps]
let plateau_b = v(injst)[3500*per_ps]
let plateau = plateau_a + (plateau_b - plateau_a)*(time - 3.2e-9)/0.3e-9
let excess = v(injst) - plateau
let ring_pct = 100*vecmax(excess[3000*per_ps,3180*per_ps])/(plateau[3020*per_ps] - inj_dc_v)
echo "ring_pct = $&ring_pct"
.endc
.end
