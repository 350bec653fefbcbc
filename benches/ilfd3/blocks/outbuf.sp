outbuf block bench: ilfd3_outbuf driven from a half's tank, AC coupled into the receiver

* Supplies and bias, one bias block for each instance so that no ripple or AC
* reaches another through VBN
Vdd vcc 0 {vdd}
Irefa vcc irefa 100u
Irefb vcc irefb 100u
Irefc vcc irefc 100u
Xbiasa vcc 0 irefa vbna vrefa ilfd_bias
Xbiasb vcc 0 irefb vbnb vrefb ilfd_bias
Xbiasc vcc 0 irefc vbnc vrefc ilfd_bias

* Large signal: antiphase 0.2 V sines at 3.35 GHz on VCC, the low end of the
* half's collector swing, each through the tank's 200 ohm
Vsigp sigp 0 sin({vdd} 0.2 3.35g 0 0 0)
Vsign sign 0 sin({vdd} 0.2 3.35g 0 0 180)
Rtankp sigp inp 200
Rtankn sign inn 200
Vccs vccs 0 {vdd}
Xswing vccs 0 inp inn outp outn vbna ilfd3_outbuf
Cloadp outp 0 100f
Cloadn outn 0 100f
Rloadp outp vrx 5k
Rloadn outn vrx 5k
Vrx vrx 0 1.0

* Small signal: a 20 mV step on one input, and AC for the input admittance.
* The receiver's bias resistors are 5 Mohm on this instance, so that the coupling
* capacitor holds its charge and the step reads at the output unchanged.
Vstepp stepp 0 dc {vdd} ac 1 pwl(0 {vdd} 2n {vdd} 2.01n {vdd-0.02})
Vstepn stepn 0 {vdd}
Rsteptankp stepp ina 200
Rsteptankn stepn inb 200
Vccb vccb 0 {vdd}
Xstep vccb 0 ina inb outa outb vbnb ilfd3_outbuf
Cloada outa 0 100f
Cloadb outb 0 100f
Rloada outa vrxb 5meg
Rloadb outb vrxb 5meg
Vrxb vrxb 0 1.0

* Emitter level, read through a sink copy on the same VBN: it carries the sinks'
* current when its drain sits at the emitter level
Xlevel dlevel vbnb 0 0 sg13_lv_nmos w=80u l=0.2u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
Vlevel dlevel 0 {vdd-0.88}

.control
save outp outn outa stepp stepn ina vccb#branch vccs#branch vstepp#branch vstepn#branch vlevel#branch
* emitter level first, because the sweep did not converge after the other runs
dc Vlevel 0.02 0.8 1m
let sink_dc = -(vccb#branch + vstepp#branch + vstepn#branch)/2
let level_error = -vlevel#branch - sink_dc
meas dc emitter_v when level_error=0

tran 1p 10n

* swing over the last 4 ns
let outdiff = v(outp) - v(outn)
meas tran diffmax max outdiff from=6n to=10n
meas tran diffmin min outdiff from=6n to=10n
let swing_mvpd = (diffmax - diffmin)/2*1000

* idle before the step
meas tran icollector avg vccb#branch from=1n to=2n
meas tran ibasep avg vstepp#branch from=1n to=2n
meas tran ibasen avg vstepn#branch from=1n to=2n
meas tran out_dc_v avg v(outa) from=1n to=2n
meas tran supply_v avg v(stepn) from=1n to=2n
let sink_ma = -(icollector + ibasep + ibasen)/2*1000
let buffer_mw = 2*sink_ma*supply_v

* overshoot after the step, seen through the coupling capacitor
meas tran settled avg v(outa) from=2.8n to=3n
meas tran lowest min v(outa) from=2n to=3n
let ring_pct = (settled - lowest)/(out_dc_v - settled)*100

echo "swing_mvpd = $&swing_mvpd"
echo "sink_ma = $&sink_ma"
echo "buffer_mw = $&buffer_mw"
echo "ring_pct = $&ring_pct"

ac lin 1 3.35g 3.35g
let yin = (v(stepp) - v(ina))/200/v(ina)
let cin_ff = 1e15*imag(yin)/(2*pi*3.35e9)
let gin_ms = 1e3*real(yin)
echo "cin_ff = $&cin_ff"
echo "gin_ms = $&gin_ms"
.endc

.end
