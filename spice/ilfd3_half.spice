* ilfd3_half: one of the two quadrature oscillators of the divide-by-three variant
.subckt ilfd3_half VCC GND C1 C2 B1 B2 E XB1 XB2 INJP INJN COLD1 COLD2 VBN VTUNE VREF BAND3 BAND2 BAND1 BAND0

* switching pair, each side split in two halves for the common centroid
XQ1A C1 B1 E GND npn13G2 Nx=2 $ half of Q1, 1 mA peak per half at the 2 mA tail
XQ1B C1 B1 E GND npn13G2 Nx=2 $ other half of Q1
XQ2A C2 B2 E GND npn13G2 Nx=2 $ half of Q2
XQ2B C2 B2 E GND npn13G2 Nx=2 $ other half of Q2

* core tail
XRG G VBN GND rppd w=0.5u l=2.0u $ about 1 kohm, keeps E's 2 f0 off the shared VBN line
XMT E G GND GND sg13_lv_nmos w=160u l=0.2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u $ 20 units of the mirror, 2.0 mA

* base injection at the secondaries' cold ends
* INJP drives COLD1, the cold end of the secondary that feeds B1, so the input reaches
* the Q1 side (collector C1) and INJN the Q2 side. The pair then mixes the input with
* its own switching. Keep the resistor near 500 ohm. The cold end's impedance at f0
* sits in series with the bases, and with 1 kohm or more the halves did not start from
* rest with the input present at 0 dBm.
XRK1 COLD1 VCC GND rppd w=1u l=1.9u $ 500 ohm, little impedance at f0 in series with the base
XRK2 COLD2 VCC GND rppd w=1u l=1.9u
XCK1 INJP COLD1 cap_cmim w=25.8u l=25.8u $ 1 pF locked wider than 0.5 pF, and 2 pF no wider
XCK2 INJN COLD2 cap_cmim w=25.8u l=25.8u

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
XCS1 C1 VA1 cap_cmim w=42u l=42u $ 2.6 pF, four times the junction, keeps most of its tuning
XRV1 VA1 VREF GND rppd w=0.5u l=15.4u $ 8 kohm, far above the junction's reactance
XV1_1 VT VA1 VT GND npn13G2 Nx=2 $ 96 Nx=2 with a 10% draw each, 1.0% a side, about 0.63 pF at zero bias
XV1_2 VT VA1 VT GND npn13G2 Nx=2
XV1_3 VT VA1 VT GND npn13G2 Nx=2
XV1_4 VT VA1 VT GND npn13G2 Nx=2
XV1_5 VT VA1 VT GND npn13G2 Nx=2
XV1_6 VT VA1 VT GND npn13G2 Nx=2
XV1_7 VT VA1 VT GND npn13G2 Nx=2
XV1_8 VT VA1 VT GND npn13G2 Nx=2
XV1_9 VT VA1 VT GND npn13G2 Nx=2
XV1_10 VT VA1 VT GND npn13G2 Nx=2
XV1_11 VT VA1 VT GND npn13G2 Nx=2
XV1_12 VT VA1 VT GND npn13G2 Nx=2
XV1_13 VT VA1 VT GND npn13G2 Nx=2
XV1_14 VT VA1 VT GND npn13G2 Nx=2
XV1_15 VT VA1 VT GND npn13G2 Nx=2
XV1_16 VT VA1 VT GND npn13G2 Nx=2
XV1_17 VT VA1 VT GND npn13G2 Nx=2
XV1_18 VT VA1 VT GND npn13G2 Nx=2
XV1_19 VT VA1 VT GND npn13G2 Nx=2
XV1_20 VT VA1 VT GND npn13G2 Nx=2
XV1_21 VT VA1 VT GND npn13G2 Nx=2
XV1_22 VT VA1 VT GND npn13G2 Nx=2
XV1_23 VT VA1 VT GND npn13G2 Nx=2
XV1_24 VT VA1 VT GND npn13G2 Nx=2
XV1_25 VT VA1 VT GND npn13G2 Nx=2
XV1_26 VT VA1 VT GND npn13G2 Nx=2
XV1_27 VT VA1 VT GND npn13G2 Nx=2
XV1_28 VT VA1 VT GND npn13G2 Nx=2
XV1_29 VT VA1 VT GND npn13G2 Nx=2
XV1_30 VT VA1 VT GND npn13G2 Nx=2
XV1_31 VT VA1 VT GND npn13G2 Nx=2
XV1_32 VT VA1 VT GND npn13G2 Nx=2
XV1_33 VT VA1 VT GND npn13G2 Nx=2
XV1_34 VT VA1 VT GND npn13G2 Nx=2
XV1_35 VT VA1 VT GND npn13G2 Nx=2
XV1_36 VT VA1 VT GND npn13G2 Nx=2
XV1_37 VT VA1 VT GND npn13G2 Nx=2
XV1_38 VT VA1 VT GND npn13G2 Nx=2
XV1_39 VT VA1 VT GND npn13G2 Nx=2
XV1_40 VT VA1 VT GND npn13G2 Nx=2
XV1_41 VT VA1 VT GND npn13G2 Nx=2
XV1_42 VT VA1 VT GND npn13G2 Nx=2
XV1_43 VT VA1 VT GND npn13G2 Nx=2
XV1_44 VT VA1 VT GND npn13G2 Nx=2
XV1_45 VT VA1 VT GND npn13G2 Nx=2
XV1_46 VT VA1 VT GND npn13G2 Nx=2
XV1_47 VT VA1 VT GND npn13G2 Nx=2
XV1_48 VT VA1 VT GND npn13G2 Nx=2
XV1_49 VT VA1 VT GND npn13G2 Nx=2
XV1_50 VT VA1 VT GND npn13G2 Nx=2
XV1_51 VT VA1 VT GND npn13G2 Nx=2
XV1_52 VT VA1 VT GND npn13G2 Nx=2
XV1_53 VT VA1 VT GND npn13G2 Nx=2
XV1_54 VT VA1 VT GND npn13G2 Nx=2
XV1_55 VT VA1 VT GND npn13G2 Nx=2
XV1_56 VT VA1 VT GND npn13G2 Nx=2
XV1_57 VT VA1 VT GND npn13G2 Nx=2
XV1_58 VT VA1 VT GND npn13G2 Nx=2
XV1_59 VT VA1 VT GND npn13G2 Nx=2
XV1_60 VT VA1 VT GND npn13G2 Nx=2
XV1_61 VT VA1 VT GND npn13G2 Nx=2
XV1_62 VT VA1 VT GND npn13G2 Nx=2
XV1_63 VT VA1 VT GND npn13G2 Nx=2
XV1_64 VT VA1 VT GND npn13G2 Nx=2
XV1_65 VT VA1 VT GND npn13G2 Nx=2
XV1_66 VT VA1 VT GND npn13G2 Nx=2
XV1_67 VT VA1 VT GND npn13G2 Nx=2
XV1_68 VT VA1 VT GND npn13G2 Nx=2
XV1_69 VT VA1 VT GND npn13G2 Nx=2
XV1_70 VT VA1 VT GND npn13G2 Nx=2
XV1_71 VT VA1 VT GND npn13G2 Nx=2
XV1_72 VT VA1 VT GND npn13G2 Nx=2
XV1_73 VT VA1 VT GND npn13G2 Nx=2
XV1_74 VT VA1 VT GND npn13G2 Nx=2
XV1_75 VT VA1 VT GND npn13G2 Nx=2
XV1_76 VT VA1 VT GND npn13G2 Nx=2
XV1_77 VT VA1 VT GND npn13G2 Nx=2
XV1_78 VT VA1 VT GND npn13G2 Nx=2
XV1_79 VT VA1 VT GND npn13G2 Nx=2
XV1_80 VT VA1 VT GND npn13G2 Nx=2
XV1_81 VT VA1 VT GND npn13G2 Nx=2
XV1_82 VT VA1 VT GND npn13G2 Nx=2
XV1_83 VT VA1 VT GND npn13G2 Nx=2
XV1_84 VT VA1 VT GND npn13G2 Nx=2
XV1_85 VT VA1 VT GND npn13G2 Nx=2
XV1_86 VT VA1 VT GND npn13G2 Nx=2
XV1_87 VT VA1 VT GND npn13G2 Nx=2
XV1_88 VT VA1 VT GND npn13G2 Nx=2
XV1_89 VT VA1 VT GND npn13G2 Nx=2
XV1_90 VT VA1 VT GND npn13G2 Nx=2
XV1_91 VT VA1 VT GND npn13G2 Nx=2
XV1_92 VT VA1 VT GND npn13G2 Nx=2
XV1_93 VT VA1 VT GND npn13G2 Nx=2
XV1_94 VT VA1 VT GND npn13G2 Nx=2
XV1_95 VT VA1 VT GND npn13G2 Nx=2
XV1_96 VT VA1 VT GND npn13G2 Nx=2
XCS2 C2 VA2 cap_cmim w=42u l=42u $ 2.6 pF, four times the junction, keeps most of its tuning
XRV2 VA2 VREF GND rppd w=0.5u l=15.4u $ 8 kohm, far above the junction's reactance
XV2_1 VT VA2 VT GND npn13G2 Nx=2 $ 96 Nx=2 with a 10% draw each, 1.0% a side, about 0.63 pF at zero bias
XV2_2 VT VA2 VT GND npn13G2 Nx=2
XV2_3 VT VA2 VT GND npn13G2 Nx=2
XV2_4 VT VA2 VT GND npn13G2 Nx=2
XV2_5 VT VA2 VT GND npn13G2 Nx=2
XV2_6 VT VA2 VT GND npn13G2 Nx=2
XV2_7 VT VA2 VT GND npn13G2 Nx=2
XV2_8 VT VA2 VT GND npn13G2 Nx=2
XV2_9 VT VA2 VT GND npn13G2 Nx=2
XV2_10 VT VA2 VT GND npn13G2 Nx=2
XV2_11 VT VA2 VT GND npn13G2 Nx=2
XV2_12 VT VA2 VT GND npn13G2 Nx=2
XV2_13 VT VA2 VT GND npn13G2 Nx=2
XV2_14 VT VA2 VT GND npn13G2 Nx=2
XV2_15 VT VA2 VT GND npn13G2 Nx=2
XV2_16 VT VA2 VT GND npn13G2 Nx=2
XV2_17 VT VA2 VT GND npn13G2 Nx=2
XV2_18 VT VA2 VT GND npn13G2 Nx=2
XV2_19 VT VA2 VT GND npn13G2 Nx=2
XV2_20 VT VA2 VT GND npn13G2 Nx=2
XV2_21 VT VA2 VT GND npn13G2 Nx=2
XV2_22 VT VA2 VT GND npn13G2 Nx=2
XV2_23 VT VA2 VT GND npn13G2 Nx=2
XV2_24 VT VA2 VT GND npn13G2 Nx=2
XV2_25 VT VA2 VT GND npn13G2 Nx=2
XV2_26 VT VA2 VT GND npn13G2 Nx=2
XV2_27 VT VA2 VT GND npn13G2 Nx=2
XV2_28 VT VA2 VT GND npn13G2 Nx=2
XV2_29 VT VA2 VT GND npn13G2 Nx=2
XV2_30 VT VA2 VT GND npn13G2 Nx=2
XV2_31 VT VA2 VT GND npn13G2 Nx=2
XV2_32 VT VA2 VT GND npn13G2 Nx=2
XV2_33 VT VA2 VT GND npn13G2 Nx=2
XV2_34 VT VA2 VT GND npn13G2 Nx=2
XV2_35 VT VA2 VT GND npn13G2 Nx=2
XV2_36 VT VA2 VT GND npn13G2 Nx=2
XV2_37 VT VA2 VT GND npn13G2 Nx=2
XV2_38 VT VA2 VT GND npn13G2 Nx=2
XV2_39 VT VA2 VT GND npn13G2 Nx=2
XV2_40 VT VA2 VT GND npn13G2 Nx=2
XV2_41 VT VA2 VT GND npn13G2 Nx=2
XV2_42 VT VA2 VT GND npn13G2 Nx=2
XV2_43 VT VA2 VT GND npn13G2 Nx=2
XV2_44 VT VA2 VT GND npn13G2 Nx=2
XV2_45 VT VA2 VT GND npn13G2 Nx=2
XV2_46 VT VA2 VT GND npn13G2 Nx=2
XV2_47 VT VA2 VT GND npn13G2 Nx=2
XV2_48 VT VA2 VT GND npn13G2 Nx=2
XV2_49 VT VA2 VT GND npn13G2 Nx=2
XV2_50 VT VA2 VT GND npn13G2 Nx=2
XV2_51 VT VA2 VT GND npn13G2 Nx=2
XV2_52 VT VA2 VT GND npn13G2 Nx=2
XV2_53 VT VA2 VT GND npn13G2 Nx=2
XV2_54 VT VA2 VT GND npn13G2 Nx=2
XV2_55 VT VA2 VT GND npn13G2 Nx=2
XV2_56 VT VA2 VT GND npn13G2 Nx=2
XV2_57 VT VA2 VT GND npn13G2 Nx=2
XV2_58 VT VA2 VT GND npn13G2 Nx=2
XV2_59 VT VA2 VT GND npn13G2 Nx=2
XV2_60 VT VA2 VT GND npn13G2 Nx=2
XV2_61 VT VA2 VT GND npn13G2 Nx=2
XV2_62 VT VA2 VT GND npn13G2 Nx=2
XV2_63 VT VA2 VT GND npn13G2 Nx=2
XV2_64 VT VA2 VT GND npn13G2 Nx=2
XV2_65 VT VA2 VT GND npn13G2 Nx=2
XV2_66 VT VA2 VT GND npn13G2 Nx=2
XV2_67 VT VA2 VT GND npn13G2 Nx=2
XV2_68 VT VA2 VT GND npn13G2 Nx=2
XV2_69 VT VA2 VT GND npn13G2 Nx=2
XV2_70 VT VA2 VT GND npn13G2 Nx=2
XV2_71 VT VA2 VT GND npn13G2 Nx=2
XV2_72 VT VA2 VT GND npn13G2 Nx=2
XV2_73 VT VA2 VT GND npn13G2 Nx=2
XV2_74 VT VA2 VT GND npn13G2 Nx=2
XV2_75 VT VA2 VT GND npn13G2 Nx=2
XV2_76 VT VA2 VT GND npn13G2 Nx=2
XV2_77 VT VA2 VT GND npn13G2 Nx=2
XV2_78 VT VA2 VT GND npn13G2 Nx=2
XV2_79 VT VA2 VT GND npn13G2 Nx=2
XV2_80 VT VA2 VT GND npn13G2 Nx=2
XV2_81 VT VA2 VT GND npn13G2 Nx=2
XV2_82 VT VA2 VT GND npn13G2 Nx=2
XV2_83 VT VA2 VT GND npn13G2 Nx=2
XV2_84 VT VA2 VT GND npn13G2 Nx=2
XV2_85 VT VA2 VT GND npn13G2 Nx=2
XV2_86 VT VA2 VT GND npn13G2 Nx=2
XV2_87 VT VA2 VT GND npn13G2 Nx=2
XV2_88 VT VA2 VT GND npn13G2 Nx=2
XV2_89 VT VA2 VT GND npn13G2 Nx=2
XV2_90 VT VA2 VT GND npn13G2 Nx=2
XV2_91 VT VA2 VT GND npn13G2 Nx=2
XV2_92 VT VA2 VT GND npn13G2 Nx=2
XV2_93 VT VA2 VT GND npn13G2 Nx=2
XV2_94 VT VA2 VT GND npn13G2 Nx=2
XV2_95 VT VA2 VT GND npn13G2 Nx=2
XV2_96 VT VA2 VT GND npn13G2 Nx=2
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

* fixed tank capacitance
XCF1 C1 GND cap_cmim w=6.3u l=6.3u $ 60 fF, puts band 8 at VTUNE 0.6 V near 3.35 GHz
XCF2 C2 GND cap_cmim w=6.3u l=6.3u

* estimated wire loads until drawn
XWC1 C1 GND cparasitic c=35f $ collector trunks, as the drawn divider core measured
XWC2 C2 GND cparasitic c=35f
XWB1 B1 GND cparasitic c=6f
XWB2 B2 GND cparasitic c=6f
XWXB1 XB1 GND cparasitic c=10f $ coupling inputs, up to the half's edge
XWXB2 XB2 GND cparasitic c=10f
XWE E GND cparasitic c=30f
XWEC EC GND cparasitic c=10f
XWK1 COLD1 GND cparasitic c=5f $ cold-end stubs to the transformers
XWK2 COLD2 GND cparasitic c=5f

.ends ilfd3_half
