* ilfd3_top
.subckt ilfd3_top VCC GND RFIN OUTIP OUTIN OUTQP OUTQN VTUNE IREF BAND3 BAND2 BAND1 BAND0
XCpad RFIN GND cparasitic c=60f $ the kit's bondpad model carries no capacitance

* wires between the blocks, estimated until the top level is drawn
* The halves (263 by 158 um) are placed one above the other, mirrored about the axis
* between them, with their base and coupling pins facing it. The transformers sit at
* the outer edges beside each half's collector and cold-end pins, and the input path
* on the axis at the side. Wires are counted at about 0.07 fF/um, a 1 um line on
* Metal5 or TopMetal1 over the substrate with its fringe.
XCwvbn VBN GND cparasitic c=50f $ mirror gate line to four tails, the input tail and six sinks
XCwinp INP GND cparasitic c=5f $ input buffer to the split, side by side
XCwinn INN GND cparasitic c=5f $ matches XCwinp
* The split's outputs run from the axis to each half's outer edge, where the injection
* pins are, so each is about 220 um long. I and Q routes are mirror images.
XCwip IP GND cparasitic c=15f $ 220 um
XCwin IN GND cparasitic c=15f $ matches XCwip
XCwqp QP GND cparasitic c=15f $ matches XCwip
XCwqn QN GND cparasitic c=15f $ matches XCwip
* Each base net runs from its transformer at the outer edge across the half (160 um)
* and over the axis to the other half's coupling pin. The straight links to Q are
* about 30 um across the axis and the crossed links to I are padded to the same length.
XCwbi1 BI1 GND cparasitic c=13f $ 190 um
XCwbi2 BI2 GND cparasitic c=13f $ matches XCwbi1
XCwbq1 BQ1 GND cparasitic c=13f $ matches XCwbi1
XCwbq2 BQ2 GND cparasitic c=13f $ matches XCwbi1
XCwci1 CI1 GND cparasitic c=5f $ collector pin to transformer and output buffer, about 70 um
XCwci2 CI2 GND cparasitic c=5f $ matches XCwci1
XCwcq1 CQ1 GND cparasitic c=5f $ matches XCwci1
XCwcq2 CQ2 GND cparasitic c=5f $ matches XCwci1
XCwki1 COLDI1 GND cparasitic c=2f $ cold-end pin to its transformer, about 30 um
XCwki2 COLDI2 GND cparasitic c=2f $ matches XCwki1
XCwkq1 COLDQ1 GND cparasitic c=2f $ matches XCwki1
XCwkq2 COLDQ2 GND cparasitic c=2f $ matches XCwki1
XCwiref IREF GND cparasitic c=10f $ pin to the bias block
XCwvref VREF GND cparasitic c=20f $ bias block to both halves' varactor feeds

* input path
XIN VCC GND RFIN INP INN VBN ilfd3_inbuf
XSPLIT GND INP INN IP IN QP QN ilfd3_split

* I half takes Q's bases crossed, Q half takes I's straight
XI VCC GND CI1 CI2 BI1 BI2 EI BQ2 BQ1 IP IN COLDI1 COLDI2 VBN VTUNE VREF BAND3 BAND2 BAND1 BAND0 ilfd3_half
XQ VCC GND CQ1 CQ2 BQ1 BQ2 EQ BI1 BI2 QP QN COLDQ1 COLDQ2 VBN VTUNE VREF BAND3 BAND2 BAND1 BAND0 ilfd3_half

* The secondary driven from C1 feeds B2, so its cold end is the half's COLD2. Lp is
* 1.87 nH, retuned for the drawn half's varactor plate wiring, with Ls kept at a quarter of Lp.
XTI1 CI1 VCC BI2 COLDI2 transformer lp=1.87n ls=0.4675n
XTI2 CI2 VCC BI1 COLDI1 transformer lp=1.87n ls=0.4675n
XTQ1 CQ1 VCC BQ2 COLDQ2 transformer lp=1.87n ls=0.4675n
XTQ2 CQ2 VCC BQ1 COLDQ1 transformer lp=1.87n ls=0.4675n

* bias and outputs
XBIAS VCC GND IREF VBN VREF ilfd_bias
XOUTI VCC GND CI1 CI2 OUTIP OUTIN VBN ilfd3_outbuf
XOUTQ VCC GND CQ1 CQ2 OUTQP OUTQN VBN ilfd3_outbuf
.ends ilfd3_top
