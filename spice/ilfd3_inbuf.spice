* ilfd3_inbuf: 50 ohm input match, single-ended to differential pair and followers into the split
.subckt ilfd3_inbuf VCC GND RFIN INP INN VBN

* shunt match
XRsh RFIN GND GND rppd w=10u l=1.5u b=0 ps=0.18u $ 46 ohm as in the divider; 10 um wide for +3 dBm

* coupling and base bias
XCin RFIN B1 cap_cmim w=6u l=6u $ about 55 fF; the divider's 96 fF drove the pair deeper into saturation at +3 dBm
XRb1 VCC B1 GND rppd w=0.5u l=20u b=0 ps=0.18u $ 10 kohm, small base current drop
XRb2 VCC B2 GND rppd w=0.5u l=20u b=0 ps=0.18u $ equal to XRb1, so both bases sit at the same bias
XCb2 B2 GND cap_cmim w=26u l=26u $ 1 pF, AC ground for the second base

* pair and tail
* With one base driven the tail node swings at the input frequency, and its capacitance
* draws a common-mode current through the collectors. XCx feeds that current from the
* driven base instead, which holds the P/N antiphase error near zero at 0 dBm.
XCx B1 TAIL cap_cmim w=5.8u l=5.8u $ about 51 fF, sets the antiphase error against the drawn tail's capacitance
XQ1 CN B1 TAIL GND npn13G2 Nx=1 $ smallest emitter, least load on the match
XQ2 CP B2 TAIL GND npn13G2 Nx=1 $ matches XQ1
XMt TAIL VBN GND GND sg13_lv_nmos w=160u l=0.2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u $ 20 units, 2.0 mA for collector swing

* collector loads
XRcp VCC CP GND rppd w=2u l=2.8u b=0 ps=0.18u $ about 400 ohm; longer loads gain swing but saturate the on side at +3 dBm
XRcn VCC CN GND rppd w=2u l=2.8u b=0 ps=0.18u $ matches XRcp

* followers and sinks
* The follower bases are AC coupled and biased from VCC, so the emitters idle one Vbe
* below VCC rather than one Vbe below the loaded collectors, which leaves the sinks
* about 0.16 V at the slow corner instead of none.
XCfp CP FP cap_cmim w=16.3u l=16.3u $ about 400 fF, keeps more of the collector swing than 220 fF
XCfn CN FN cap_cmim w=16.3u l=16.3u $ matches XCfp
XRfp VCC FP GND rppd w=0.5u l=20u b=0 ps=0.18u $ 10 kohm, small base current drop
XRfn VCC FN GND rppd w=0.5u l=20u b=0 ps=0.18u $ matches XRfp
XQfp VCC FP INP GND npn13G2 Nx=4 $ Nx=4 lowers Vbe and drives the split better than Nx=2
XQfn VCC FN INN GND npn13G2 Nx=4 $ matches XQfp
XMsp INP VBN GND GND sg13_lv_nmos w=160u l=0.2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u $ 20 units, covers the split's and the drain's peak current
XMsn INN VBN GND GND sg13_lv_nmos w=160u l=0.2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u $ matches XMsp

.ends ilfd3_inbuf
