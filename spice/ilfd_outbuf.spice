* ilfd_outbuf: emitter followers from the tank to the next divider, AC coupled
.subckt ilfd_outbuf VCC GND INP INN OUTP OUTN VBN

* Followers
* Nx=2 for 2 mA: Nx=1 loses swing at the slow corner, Nx=3 and up add tank capacitance and ringing
XQp VCC INP EP GND npn13G2 Nx=2
XQn VCC INN EN GND npn13G2 Nx=2

* Sinks
* 20 units for 2 mA, so the pull-down covers C w A on about 210 fF at 5 GHz and 0.25 V
XMp EP VBN GND GND sg13_lv_nmos w=160u l=0.2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
XMn EN VBN GND GND sg13_lv_nmos w=160u l=0.2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u

* Output coupling
* The emitters idle near 0.2 V and the receiver wants its base near 1.0 V, so the
* outputs are AC coupled. 0.79 pF keeps 88% of the swing across a 110 fF load.
* The bottom plate (MINUS) goes to the emitter, where its parasitic costs no swing.
XCcp OUTP EP cap_cmim w=23u l=23u
XCcn OUTN EN cap_cmim w=23u l=23u
.ends ilfd_outbuf
