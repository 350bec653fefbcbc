* ilfd3_half: one of the two quadrature oscillators of the divide-by-three variant
.subckt ilfd3_half VCC GND C1 C2 B1 B2 E XB1 XB2 INJP INJN COLD1 COLD2 VBN VTUNE VREF BAND3 BAND2 BAND1 BAND0

* switching pair, each side split in two halves for the common centroid
XQ1A C1 B1 E GND npn13G2 Nx=2 $ half of Q1, 1 mA peak per half at the 2 mA tail
XQ1B C1 B1 E GND npn13G2 Nx=2 $ other half of Q1
XQ2A C2 B2 E GND npn13G2 Nx=2 $ half of Q2
XQ2B C2 B2 E GND npn13G2 Nx=2 $ other half of Q2

* core tail
XRG G VBN GND rppd w=0.5u l=2.0u $ about 1 kohm, keeps E's 2 f0 off the shared VBN line
XMT E G GND GND sg13_lv_nmos w=184u l=0.2u ng=46 as=36.16p ad=34.96p ps=210.08u pd=201.48u $ 23 units of the mirror, 2.3 mA, keeps the swing against the tank shunt

* base injection at the secondaries' cold ends
* INJP drives COLD1, the cold end of the secondary that feeds B1, so the input reaches
* the Q1 side (collector C1) and INJN the Q2 side. The pair then mixes the input with
* its own switching. Keep the resistor near 500 ohm. The cold end's impedance at f0
* sits in series with the bases, and with 1 kohm or more the halves did not start from
* rest with the input present at 0 dBm.
XRK1 COLD1 VCC GND rppd w=1u l=1.9u $ 500 ohm, little impedance at f0 in series with the base
XRK2 COLD2 VCC GND rppd w=1u l=1.9u $ matches XRK1
XCK1 INJP COLD1 cap_cmim w=25.8u l=25.8u $ 1 pF locked wider than 0.5 pF, and 2 pF no wider
XCK2 INJN COLD2 cap_cmim w=25.8u l=25.8u $ matches XCK1

* coupling pair, driven from the other half's bases through a lag
* The lag puts the coupling current behind the other half's voltage, which favours the
* sense with Q lagging I for the wiring of the top level (the I half takes the Q half's
* bases crossed, the Q half takes the I half's straight).
XQC1 C1 XC1 EC GND npn13G2 Nx=1 $ one Nx a side keeps its collector load on the tank small
XQC2 C2 XC2 EC GND npn13G2 Nx=1
XRC1 XB1 XC1 GND rppd w=0.5u l=1.9u $ about 1 kohm into the shunt MIM, 52 degrees of lag at 3.35 GHz before the base adds its own
XRC2 XB2 XC2 GND rppd w=0.5u l=1.9u
XCC1 XC1 VCC cap_cmim w=6.3u l=6.3u $ 60 fF to VCC, holds the lag against the base's own capacitance
XCC2 XC2 VCC cap_cmim w=6.3u l=6.3u
XRGC GC VBN GND rppd w=0.5u l=2.0u
XMTC EC GC GND GND sg13_lv_nmos w=56u l=0.2u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u $ 7 units, 0.7 mA, 0.35 of the core tail

* varactors: base at VREF, emitter and collector at VTUNE
XCS1 C1 VA1 cap_cmim w=28.1u l=28.1u $ 1.2 pF passes about half of the junctions' tuning and of their draw's spread
XRV1 VA1 VREF GND rppd w=0.5u l=15.4u $ 8 kohm, far above the junction's reactance
XV1_1 VT VA1 VT GND npn13G2 Nx=10 $ twenty Nx=10 junctions, about 0.64 pF at zero bias
XV1_2 VT VA1 VT GND npn13G2 Nx=10
XV1_3 VT VA1 VT GND npn13G2 Nx=10
XV1_4 VT VA1 VT GND npn13G2 Nx=10
XV1_5 VT VA1 VT GND npn13G2 Nx=10
XV1_6 VT VA1 VT GND npn13G2 Nx=10
XV1_7 VT VA1 VT GND npn13G2 Nx=10
XV1_8 VT VA1 VT GND npn13G2 Nx=10
XV1_9 VT VA1 VT GND npn13G2 Nx=10
XV1_10 VT VA1 VT GND npn13G2 Nx=10
XV1_11 VT VA1 VT GND npn13G2 Nx=10
XV1_12 VT VA1 VT GND npn13G2 Nx=10
XV1_13 VT VA1 VT GND npn13G2 Nx=10
XV1_14 VT VA1 VT GND npn13G2 Nx=10
XV1_15 VT VA1 VT GND npn13G2 Nx=10
XV1_16 VT VA1 VT GND npn13G2 Nx=10
XV1_17 VT VA1 VT GND npn13G2 Nx=10
XV1_18 VT VA1 VT GND npn13G2 Nx=10
XV1_19 VT VA1 VT GND npn13G2 Nx=10
XV1_20 VT VA1 VT GND npn13G2 Nx=10
XCS2 C2 VA2 cap_cmim w=28.1u l=28.1u $ 1.2 pF passes about half of the junctions' tuning and of their draw's spread
XRV2 VA2 VREF GND rppd w=0.5u l=15.4u $ 8 kohm, far above the junction's reactance
XV2_1 VT VA2 VT GND npn13G2 Nx=10 $ twenty Nx=10 junctions, about 0.64 pF at zero bias
XV2_2 VT VA2 VT GND npn13G2 Nx=10
XV2_3 VT VA2 VT GND npn13G2 Nx=10
XV2_4 VT VA2 VT GND npn13G2 Nx=10
XV2_5 VT VA2 VT GND npn13G2 Nx=10
XV2_6 VT VA2 VT GND npn13G2 Nx=10
XV2_7 VT VA2 VT GND npn13G2 Nx=10
XV2_8 VT VA2 VT GND npn13G2 Nx=10
XV2_9 VT VA2 VT GND npn13G2 Nx=10
XV2_10 VT VA2 VT GND npn13G2 Nx=10
XV2_11 VT VA2 VT GND npn13G2 Nx=10
XV2_12 VT VA2 VT GND npn13G2 Nx=10
XV2_13 VT VA2 VT GND npn13G2 Nx=10
XV2_14 VT VA2 VT GND npn13G2 Nx=10
XV2_15 VT VA2 VT GND npn13G2 Nx=10
XV2_16 VT VA2 VT GND npn13G2 Nx=10
XV2_17 VT VA2 VT GND npn13G2 Nx=10
XV2_18 VT VA2 VT GND npn13G2 Nx=10
XV2_19 VT VA2 VT GND npn13G2 Nx=10
XV2_20 VT VA2 VT GND npn13G2 Nx=10
XRT VTUNE VT GND rppd w=0.5u l=3.9u $ 2 kohm isolates the common point from the pin
XCT VT GND cap_cmim w=26u l=26u $ 1 pF holds the common point quiet at 2 f0

* switched MIM bank, binary weighted, differential switch in the middle
XCB0P C1 X0 cap_cmim w=5.2u l=5.2u $ 41 fF, bit 0
XCB0N C2 Y0 cap_cmim w=5.2u l=5.2u
XSW0 X0 SG0 Y0 GND sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ Ron well below the caps' reactance
XRG0 BAND0 SG0 GND rppd w=0.5u l=19.2u $ 10 kohm gate feed
XRX0 X0 GND GND rppd w=0.5u l=38.5u $ 20 kohm holds the plate at ground
XRY0 Y0 GND GND rppd w=0.5u l=38.5u
XCB1P C1 X1 cap_cmim w=7.4u l=7.4u $ 82 fF, bit 1
XCB1N C2 Y1 cap_cmim w=7.4u l=7.4u
XSW1 X1 SG1 Y1 GND sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u $ Ron well below the caps' reactance
XRG1 BAND1 SG1 GND rppd w=0.5u l=19.2u $ 10 kohm gate feed
XRX1 X1 GND GND rppd w=0.5u l=38.5u $ 20 kohm holds the plate at ground
XRY1 Y1 GND GND rppd w=0.5u l=38.5u
XCB2P C1 X2 cap_cmim w=10.5u l=10.5u $ 165 fF, bit 2
XCB2N C2 Y2 cap_cmim w=10.5u l=10.5u
XSW2 X2 SG2 Y2 GND sg13_lv_nmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u $ Ron well below the caps' reactance
XRG2 BAND2 SG2 GND rppd w=0.5u l=19.2u $ 10 kohm gate feed
XRX2 X2 GND GND rppd w=0.5u l=38.5u $ 20 kohm holds the plate at ground
XRY2 Y2 GND GND rppd w=0.5u l=38.5u
XCB3P C1 X3 cap_cmim w=14.8u l=14.8u $ 329 fF, bit 3
XCB3N C2 Y3 cap_cmim w=14.8u l=14.8u
XSW3 X3 SG3 Y3 GND sg13_lv_nmos w=96u l=0.13u ng=32 as=19.14p ad=18.24p ps=114.8u pd=108.2u $ Ron well below the caps' reactance
XRG3 BAND3 SG3 GND rppd w=0.5u l=19.2u $ 10 kohm gate feed
XRX3 X3 GND GND rppd w=0.5u l=38.5u $ 20 kohm holds the plate at ground
XRY3 Y3 GND GND rppd w=0.5u l=38.5u

* tank shunt
* The shunt lowers the loaded Q from about 7, which widens the lock range for the same
* base drive. The drive cannot grow instead, because above about half the base swing
* the input stalls the start from rest.
XRSH C1 C2 GND rppd w=0.5u l=7.7u $ 4 kohm across the tank, loaded Q down by about an eighth

* fixed tank capacitance
XCF1 C1 GND cap_cmim w=11.9u l=11.9u $ 214 fF, puts band 8 at VTUNE 0.6 V near 3.34 GHz
XCF2 C2 GND cap_cmim w=11.9u l=11.9u $ matches XCF1

.ends ilfd3_half
