* ilfd_bias: mirror reference for VBN and the varactor reference VREF
.subckt ilfd_bias VCC GND IREF VBN VREF

* Mirror reference
* The copies idle at VCC - Vbe, well below a plain diode's VGS, and the unit's current
* moves by about 20% per 0.2 V of drain. Mshift holds the reference drain near the
* copies' level at low supply and cold, where they lose most: its gate sits at 3/4 VCC,
* so at the slow corner it works as a follower and puts DREF at 0.21 V. At typical and
* fast it falls into triode and DREF sits 0.15 and 0.04 V below the gate.
* one unit, the mirror ratio of every copy is its finger count
XMref DREF IREF GND GND sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* one unit, so it matches the reference in layout
XMshift IREF VR1 DREF GND sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* VBN filter
* Rfilter carries no DC and sits outside the reference loop, so the large cap
* adds no second pole to that loop.
* 0.55 kohm, keeps the power-up time constant near 1 ns
XRfilter IREF VBN GND rppd w=2u l=4u b=0 ps=0.18u
* 2 pF, shunts the 5 and 10 GHz coupled in through the copies' Cgd
XCvbn VBN GND cap_cmim w=37u l=37u

* Varactor reference
* Four equal segments hold the ratio at exactly 1/4 at every resistor corner. The tap
* at 3/4 VCC (VR1) drives the gate of Mshift and carries no DC.
* 18.6 kohm each, 16 uA at 1.2 V and under 20 uA at the fast corner
XRtop1 VCC VR1 GND rppd w=1u l=72u b=0 ps=0.18u
XRtop2 VR1 VR2 GND rppd w=1u l=72u b=0 ps=0.18u
XRtop3 VR2 VREF GND rppd w=1u l=72u b=0 ps=0.18u
XRbottom VREF GND GND rppd w=1u l=72u b=0 ps=0.18u
* 1 pF, holds VREF against RF leaking back through the varactor bias resistors
XCvref VREF GND cap_cmim w=26u l=26u
.ends ilfd_bias
