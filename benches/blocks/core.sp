core: free-running tank, pair and varactors with ideal bias
.param vtune=0.6 b3=1 b2=0 b1=0 b0=0

* bias as ilfd_bias gives it: a unit reference and its drain shifter on 100 uA, VREF at VCC/4
Vdd vcc 0 {vdd}
Iref vcc vbn 100u
Vr1 vr1 0 {0.75*vdd}
XMD dref vbn 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMS vbn vr1 dref 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Vref vref 0 {vdd/4}
Vinj inj 0 {vdd-0.83}
Vtune vtune 0 {vtune}
Vb3 band3 0 {b3*vdd}
Vb2 band2 0 {b2*vdd}
Vb1 band1 0 {b1*vdd}
Vb0 band0 0 {b0*vdd}

XDUT vcc 0 c1 c2 b1 b2 e inj vbn vtune vref band3 band2 band1 band0 ilfd_core
XT1 c1 vcc b2 vcc transformer
XT2 c2 vcc b1 vcc transformer

* output followers' input capacitance
Cl1 c1 0 12f
Cl2 c2 0 12f

* start-up kick
Ik c1 c2 pwl(0 0 10p 1m 200p 1m 210p 0)

.control
save v(c1) v(c2) v(e) v(b1) i(vdd) i(vtune)
tran 1p 12n 0 2p
let vd = v(c1) - v(c2)
meas tran t1 when vd=0 rise=30
meas tran t2 when vd=0 rise=50
let fr = 20 / (t2 - t1) / 1e9
let vce = v(c1) - v(e)
let vbc = v(b1) - v(c1)
meas tran vcepk max vce from=10n to=12n
meas tran vbcpk max vbc from=10n to=12n
meas tran cmax max v(c1) from=10n to=12n
meas tran cmin min v(c1) from=10n to=12n
meas tran emean avg v(e) from=10n to=12n
meas tran idd avg i(vdd) from=10n to=12n
meas tran ivar avg i(vtune) from=10n to=12n
let ac = (cmax - cmin) / 2
let tail = (-idd - 100u) * 1000
let varua = abs(ivar) * 1e6
echo "f_ghz = $&fr"
echo "ac_v = $&ac"
echo "vce_pk = $&vcepk"
echo "vbc_pk = $&vbcpk"
echo "e_v = $&emean"
echo "tail_ma = $&tail"
echo "varactor_ua = $&varua"
.endc
.end
