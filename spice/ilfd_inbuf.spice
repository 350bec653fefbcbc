* ilfd_inbuf: 50 ohm input match and the emitter follower that drives the tail gate coupling
.subckt ilfd_inbuf VCC GND RFIN INJ VBN

* shunt match
XRsh RFIN GND GND rppd w=10u l=1.5u b=0 ps=0.18u $ 46 ohm, under 50 to balance the input capacitance; 10 um wide for +3 dBm

* coupling and base bias
XCser RFIN base cap_cmim w=8u l=8u $ 96 fF, large against the base node so most of the pad swing reaches the base
XRb VCC base GND rppd w=0.5u l=20u b=0 ps=0.18u $ 10 kohm, small base current drop, negligible load at 10 GHz

* follower and sink
XQf VCC base INJ GND npn13G2 Nx=1 $ smallest emitter keeps the input capacitance low
XMs INJ VBN GND GND sg13_lv_nmos w=120u l=0.2u ng=30 as=24e-12 ad=22.8e-12 ps=140u pd=131.4u $ 15 units of the VBN mirror
.ends ilfd_inbuf
