* ilfd_core
.subckt ilfd_core VCC GND C1 C2 B1 B2 E INJ VBN VTUNE VREF BAND3 BAND2 BAND1 BAND0

* switching pair, each side split in two halves for the common centroid
XQ1A C1 B1 E GND npn13G2 Nx=2 $ half of Q1, 1 mA peak per half keeps well under ikf
XQ1B C1 B1 E GND npn13G2 Nx=2 $ other half of Q1
XQ2A C2 B2 E GND npn13G2 Nx=2 $ half of Q2
XQ2B C2 B2 E GND npn13G2 Nx=2 $ other half of Q2

* tail and injection
XMT E G GND GND sg13_lv_nmos w=120u l=0.2u ng=30 as=24p ad=22.8p ps=140u pd=131.4u $ 15 units of the mirror, 1.5 mA, one more than the tank Rp asks at typical for start-up margin at the slow corner
XCC INJ G cap_cmim w=15u l=18.2u $ 410 fF, about twice Cgg, so under 0.1 V still reaches the gate at 0 dBm
XRG G VBN GND rppd w=0.5u l=2.0u $ about 1.2 kohm, so the tail gate settles within 1 ns of power-up

* varactors: base at VREF, emitter and collector at VTUNE
* Self-heating stays on, as the extracted netlist gives these devices. Every bench
* converges with it at the three corners, bands 0 and 15 and VTUNE 0 and 1.2 V.
XCS1 C1 VA1 cap_cmim w=42u l=42u $ 2.6 pF, four times the junction, keeps most of its tuning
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
XCS2 C2 VA2 cap_cmim w=42u l=42u $ 2.6 pF, four times the junction, keeps most of its tuning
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

.ends ilfd_core
