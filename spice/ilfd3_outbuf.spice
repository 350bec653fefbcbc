* ilfd3_outbuf: emitter followers from one half's tank to the receiver, AC coupled, 3.35 GHz
.subckt ilfd3_outbuf VCC GND INP INN OUTP OUTN VBN

* followers
* Nx=1 for the least load on the tank; about 1 mA covers the falling edge at 3.35 GHz
XQp VCC INP EP GND npn13G2 Nx=1
XQn VCC INN EN GND npn13G2 Nx=1

* sinks, 10 units of the VBN mirror
XMp EP VBN GND GND sg13_lv_nmos w=80u l=0.2u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
XMn EN VBN GND GND sg13_lv_nmos w=80u l=0.2u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u

* output coupling
* 0.5 pF keeps about 80% of the emitter swing across the 110 fF load and adds less
* to the falling edge than the divider's 0.79 pF. Bottom plate (MINUS) on the emitter.
XCcp OUTP EP cap_cmim w=18u l=18u
XCcn OUTN EN cap_cmim w=18u l=18u
.ends ilfd3_outbuf
