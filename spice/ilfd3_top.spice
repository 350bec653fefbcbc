* ilfd3_top
.subckt ilfd3_top VCC GND RFIN OUTIP OUTIN OUTQP OUTQN VTUNE IREF BAND3 BAND2 BAND1 BAND0
XCpad RFIN GND cparasitic c=60f $ the kit's bondpad model carries no capacitance

* wires between the blocks, estimated until the variant is drawn
XCwvbn VBN GND cparasitic c=50f $ mirror gate line to four tails, the input tail and six sinks
XCwinp INP GND cparasitic c=5f $ input buffer to the split
XCwinn INN GND cparasitic c=5f
* The split's outputs run to the two halves with equal length, so that I and Q see
* the same load.
XCwip IP GND cparasitic c=10f
XCwin IN GND cparasitic c=10f
XCwqp QP GND cparasitic c=10f
XCwqn QN GND cparasitic c=10f
* coupling bases, each half's bases to the other half's coupling pair
XCwbi1 BI1 GND cparasitic c=10f
XCwbi2 BI2 GND cparasitic c=10f
XCwbq1 BQ1 GND cparasitic c=10f
XCwbq2 BQ2 GND cparasitic c=10f
* tanks to the output buffers on TopMetal1
XCwci1 CI1 GND cparasitic c=5f
XCwci2 CI2 GND cparasitic c=5f
XCwcq1 CQ1 GND cparasitic c=5f
XCwcq2 CQ2 GND cparasitic c=5f
XCwiref IREF GND cparasitic c=10f
XCwvref VREF GND cparasitic c=20f

* input path
XIN VCC GND RFIN INP INN VBN ilfd3_inbuf
XSPLIT GND INP INN IP IN QP QN ilfd3_split

* I half takes Q's bases crossed, Q half takes I's straight
XI VCC GND CI1 CI2 BI1 BI2 EI BQ2 BQ1 IP IN COLDI1 COLDI2 VBN VTUNE VREF BAND3 BAND2 BAND1 BAND0 ilfd3_half
XQ VCC GND CQ1 CQ2 BQ1 BQ2 EQ BI1 BI2 QP QN COLDQ1 COLDQ2 VBN VTUNE VREF BAND3 BAND2 BAND1 BAND0 ilfd3_half

* The secondary driven from C1 feeds B2, so its cold end is the half's COLD2.
XTI1 CI1 VCC BI2 COLDI2 transformer lp=2n ls=0.5n
XTI2 CI2 VCC BI1 COLDI1 transformer lp=2n ls=0.5n
XTQ1 CQ1 VCC BQ2 COLDQ2 transformer lp=2n ls=0.5n
XTQ2 CQ2 VCC BQ1 COLDQ1 transformer lp=2n ls=0.5n

* bias and outputs
XBIAS VCC GND IREF VBN VREF ilfd_bias
XOUTI VCC GND CI1 CI2 OUTIP OUTIN VBN ilfd3_outbuf
XOUTQ VCC GND CQ1 CQ2 OUTQP OUTQN VBN ilfd3_outbuf
.ends ilfd3_top
