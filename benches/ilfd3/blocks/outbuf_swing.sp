outbuf swing: the variant's output buffer alone, driven by a tank below the smallest collector swing of a locked half

* Tank, one parallel RLC a side to VCC, driven by a differential current
* Each side swings 0.2 V peak at resonance, the low end of a half's collector swing.
* Every locked half swings more. The smallest locked output swing, 432 mV at the slow
* corner, is well above what this drive gives the buffer there.
* Rp is the half's 507 ohm differential with its shunt, C the planned 1.1 pF a side.
.param acollector=0.2 rtank=253 ctank=1.1p fdrive=3.35e9
.param ltank={1/(39.4784176*fdrive*fdrive*ctank)}

Vdd vcc 0 {vdd}
Idrive inn inp sin(0 {acollector/rtank} {fdrive} 0 0 0)
Rtankp vcc inp {rtank}
Ltankp vcc inp {ltank}
Ctankp inp 0 {ctank}
Rtankn vcc inn {rtank}
Ltankn vcc inn {ltank}
Ctankn inn 0 {ctank}

* VBN from a unit mirror reference on 100 uA
Iref vcc vbn 100u
XMref vbn vbn 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

Xdut vcc 0 inp inn outp outn vbn ilfd3_outbuf

* receiver input: 100 fF and its own 5 kohm bias to 1.0 V
Vrx rxbias 0 1.0
Cloadp outp 0 100f
Cloadn outn 0 100f
Rloadp outp rxbias 5k
Rloadn outn rxbias 5k

.control
save inp inn outp outn
tran 1p 8n
let indiff = v(inp) - v(inn)
let outdiff = v(outp) - v(outn)
meas tran inmax max indiff from=4n to=8n
meas tran inmin min indiff from=4n to=8n
meas tran outmax max outdiff from=4n to=8n
meas tran outmin min outdiff from=4n to=8n
let input_mvpd = (inmax - inmin)/2*1000
let swing_mvpd = (outmax - outmin)/2*1000
echo "input_mvpd = $&input_mvpd"
echo "swing_mvpd = $&swing_mvpd"
.endc

.end
