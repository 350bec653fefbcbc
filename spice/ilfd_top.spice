* ilfd_top
.subckt ilfd_top VCC GND RFIN OUTP OUTN VTUNE IREF BAND3 BAND2 BAND1 BAND0
XCpad RFIN GND cparasitic c=60f $ the kit's bondpad model carries no capacitance

* wires between the drawn blocks, estimated until the top level is drawn
XCwvbn VBN GND cparasitic c=30f $ mirror gate line to the tail, the input sink and both output sinks
XCwinj INJ GND cparasitic c=5f $ the input buffer abuts the core's INJ pin
XCwc1 C1 GND cparasitic c=5f $ tank to the output buffer on TopMetal1
XCwc2 C2 GND cparasitic c=5f
XCwiref IREF GND cparasitic c=10f
XCwvref VREF GND cparasitic c=10f

XIN VCC GND RFIN INJ VBN ilfd_inbuf
XCORE VCC GND C1 C2 B1 B2 E INJ VBN VTUNE VREF BAND3 BAND2 BAND1 BAND0 ilfd_core
XT1 C1 VCC B2 VCC transformer
XT2 C2 VCC B1 VCC transformer
XBIAS VCC GND IREF VBN VREF ilfd_bias
XOUT VCC GND C1 C2 OUTP OUTN VBN ilfd_outbuf
.ends ilfd_top
