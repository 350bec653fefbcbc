* ilfd_inbuf: 50 ohm input match and the emitter follower that drives the tail gate coupling
.subckt ilfd_inbuf VCC GND RFIN INJ VBN

* pad and shunt match
XCpad RFIN GND cparasitic c=60f $ pad estimate until the pad is drawn
XRsh RFIN GND GND rppd w=10u l=1.5u b=0 ps=0.18u $ 46 ohm, under 50 to balance the input capacitance; 10 um wide for +3 dBm
XCwrf RFIN GND cparasitic c=5f $ wire from pad to shunt and coupling cap

* coupling and base bias
XCser RFIN base cap_cmim w=8u l=8u $ 96 fF, large against the base node so most of the pad swing reaches the base
XRb VCC base GND rppd w=0.5u l=20u b=0 ps=0.18u $ 10 kohm, small base current drop, negligible load at 10 GHz
XCwb base GND cparasitic c=5f $ wire and MIM bottom plate

* follower and sink
XQf VCC base INJ GND npn13G2 Nx=1 $ smallest emitter keeps the input capacitance low
XMs INJ VBN GND GND sg13_lv_nmos w=120u l=0.2u ng=30 as=24e-12 ad=22.8e-12 ps=140u pd=131.4u $ 15 units of the VBN mirror
XCwinj INJ GND cparasitic c=10f $ wire to the coupling cap in the core
XCwbias VBN GND cparasitic c=5f $ bias wire from the mirror
.ends ilfd_inbuf
