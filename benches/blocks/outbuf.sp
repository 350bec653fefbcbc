outbuf block bench: ilfd_outbuf driven from the tank, AC coupled into the next divider

* Supplies and bias
Vdd vcc 0 {vdd}
Irefa vcc irefa 100u
Irefb vcc irefb 100u
Irefc vcc irefc 100u
Xbiasa vcc 0 irefa vbna vrefa ilfd_bias
Xbiasb vcc 0 irefb vbnb vrefb ilfd_bias
Xbiasc vcc 0 irefc vbnc vrefc ilfd_bias

* Large signal: antiphase sines from the tank
Vsigp sigp 0 sin({vdd} 0.25 5.025g 0 0 0)
Vsign sign 0 sin({vdd} 0.25 5.025g 0 0 180)
Rtankp sigp inp 200
Rtankn sign inn 200
Xswing vcc 0 inp inn outp outn vbna ilfd_outbuf
Cloadp outp 0 100f
Cloadn outn 0 100f
Rloadp outp vrx 5k
Rloadn outn vrx 5k
Vrx vrx 0 1.0

* Small signal: step on one input, AC for the input admittance
* Every instance has its own bias, so that no ripple or AC reaches another
* through VBN. The idle current is taken from this instance's own supply,
* because ngspice ties a node named GND to ground and the GND pin cannot be probed.
Vstepp stepp 0 dc {vdd} ac 1 pwl(0 {vdd} 2n {vdd} 2.01n {vdd-0.02})
Vstepn stepn 0 {vdd}
Rsteptankp stepp ina 200
Rsteptankn stepn inb 200
Vccb vccb 0 {vdd}
Xstep vccb 0 ina inb outa outb vbnb ilfd_outbuf
Cloada outa 0 100f
Cloadb outb 0 100f
* The receiver's bias resistors are 5 Mohm on this instance alone, so that the
* coupling capacitor holds its charge and the step reads at the output unchanged.
Rloada outa vrxb 5meg
Rloadb outb vrxb 5meg
Vrxb vrxb 0 1.0

* Emitter level, read from outside
* The extracted block keeps no name for the emitter. A sink copy on the same VBN
* carries the sinks' current when its drain sits at the emitter level, so a DC
* sweep of its drain finds that level.
Xlevel dlevel vbnb 0 0 sg13_lv_nmos w=160u l=0.2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
Vlevel dlevel 0 {vdd-0.88}

* One sink alone at the emitter level, for the slew budget
Xsinkcopy dsink vbnc 0 0 sg13_lv_nmos w=160u l=0.2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
Vsink dsink 0 dc {vdd-0.88} ac 1

.control
save outp outn outa stepp ina vccb#branch vstepp#branch vstepn#branch vsink#branch vlevel#branch
* Emitter level. The sweep runs first, because after the transient and AC runs
* its first point did not converge.
dc Vlevel 0.05 0.8 1m
let sink_dc = -(vccb#branch + vstepp#branch + vstepn#branch)/2
let level_error = -vlevel#branch - sink_dc
meas dc emitter_v when level_error=0

tran 1p 8n

* Swing over the last 4 ns
let outdiff = v(outp) - v(outn)
meas tran diffmax max outdiff from=4n to=8n
meas tran diffmin min outdiff from=4n to=8n
let swing_mvpd = (diffmax - diffmin)/2*1000

* Idle before the step
meas tran icollector avg vccb#branch from=1n to=2n
meas tran ibasep avg vstepp#branch from=1n to=2n
meas tran ibasen avg vstepn#branch from=1n to=2n
meas tran out_dc_v avg v(outa) from=1n to=2n
let sink_ma = -(icollector + ibasep + ibasen)/2*1000

* Overshoot after the 20 mV step, seen through the coupling capacitor
meas tran settled avg v(outa) from=2.8n to=3n
meas tran lowest min v(outa) from=2n to=3n
let ring_pct = (settled - lowest)/(out_dc_v - settled)*100

echo "swing_mvpd = $&swing_mvpd"
echo "sink_ma = $&sink_ma"
echo "ring_pct = $&ring_pct"

ac lin 1 5g 5g
let yin = (v(stepp) - v(ina))/200/v(ina)
let cin = imag(yin)/(2*pi*5e9)
let cin_ff = cin*1e15
let gin = real(yin)
let gin_ms = gin*1e3
let csink = imag(-i(vsink))/(2*pi*5e9)
let sink_cd_ff = csink*1e15

echo "cin_ff = $&cin_ff"
echo "gin_ms = $&gin_ms"
echo "sink_cd_ff = $&sink_cd_ff"

.endc

.end
