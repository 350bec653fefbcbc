* ilfd3_split: first-order RC-CR polyphase split of the differential input into I and Q
.subckt ilfd3_split GND INP INN IP IN QP QN

* Every R and every C is the same device, so V(QP)/V(IP) = j w R C with any equal
* load on the four outputs. R = 253 ohm and C = 63 fF put the crossover at 10.05 GHz.
* The impedance is set against the base injection load, a little over 40 fF an output
* with its wiring. A lower R keeps more at the outputs but loses it again in the followers.

* lagging sections to I
XRip INP IP GND rppd w=1.5u l=1.21u b=0 ps=0.18u $ 253 ohm, input near 180 ohm at crossover
XCip IP GND cap_cmim w=6.39u l=6.39u $ 63 fF, sets the crossover with R
XRin INN IN GND rppd w=1.5u l=1.21u b=0 ps=0.18u $ matches XRip
XCin IN GND cap_cmim w=6.39u l=6.39u $ matches XCip

* leading sections to Q
XCqp INP QP cap_cmim w=6.39u l=6.39u $ matches XCip
XRqp QP GND GND rppd w=1.5u l=1.21u b=0 ps=0.18u $ matches XRip
XCqn INN QN cap_cmim w=6.39u l=6.39u $ matches XCip
XRqn QN GND GND rppd w=1.5u l=1.21u b=0 ps=0.18u $ matches XRip

.ends ilfd3_split
