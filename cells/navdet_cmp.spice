* navdet_cmp: NAVDET trip comparator
*
* OKR is high when EP > EN (D1 is the EP side, N1 the EN side) and BV is high. The pair itself is
* in navdet_core; this cell holds its tail, its mirror and everything after it. Chain: the 5T core
* with a resistor between the mirror drains, two resistor-loaded pairs, a regenerative pair, a
* small 5T to single ended, then the gated inverters. Polarity for EP rising: N1 up, X2 up,
* X3 up, P4 up, N5 down, D up, OKB down, OKR up.

.subckt navdet_cmp VDD33 VSS D1 N1 NT NB BV HTAP MTAP OKR

* stage 1 tail, eight NB units (1.6 uA at tt)
* More current would speed stage 1 but costs the pair's drain headroom at -40 C.
XMT1 NT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 m=8   ; tail units

* mirror, two units a side
* Wide, short units sit in weak inversion with a low VSG, and the headroom that frees at 2.85 V,
* -40 C goes into degeneration, which cuts the units' gm and so their share of the offset. The gate
* area stays that of W = L = 8: with W = L = 20 the gate line lagged a fast rail rise, and when the
* rise stopped 20 mV short of the rising trip stage 1 recovered past zero and set OK.
XM3A D1 D1 S3A VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 ad=9.6 as=9.6 pd=32.6 ps=32.6   ; diode unit, 64 um2
XM3B D1 D1 S3B VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 ad=9.6 as=9.6 pd=32.6 ps=32.6   ; diode unit
XM4A N1 D1 S4A VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 ad=9.6 as=9.6 pd=32.6 ps=32.6   ; mirror output unit
XM4B N1 D1 S4B VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 ad=9.6 as=9.6 pd=32.6 ps=32.6   ; mirror output unit
* degeneration, 0.45 MOhm a unit (180 mV): ten 49 um segments each, interleaved in the layout
XR3A_1 VDD33 R3A_1 VSS sky130_fd_pr__res_high_po w=0.35 l=49   ; diode unit's
XR3A_2 R3A_1 R3A_2 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3A_3 R3A_2 R3A_3 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3A_4 R3A_3 R3A_4 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3A_5 R3A_4 R3A_5 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3A_6 R3A_5 R3A_6 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3A_7 R3A_6 R3A_7 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3A_8 R3A_7 R3A_8 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3A_9 R3A_8 R3A_9 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3A_10 R3A_9 S3A VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3B_1 VDD33 R3B_1 VSS sky130_fd_pr__res_high_po w=0.35 l=49   ; diode unit's
XR3B_2 R3B_1 R3B_2 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3B_3 R3B_2 R3B_3 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3B_4 R3B_3 R3B_4 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3B_5 R3B_4 R3B_5 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3B_6 R3B_5 R3B_6 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3B_7 R3B_6 R3B_7 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3B_8 R3B_7 R3B_8 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3B_9 R3B_8 R3B_9 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR3B_10 R3B_9 S3B VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4A_1 VDD33 R4A_1 VSS sky130_fd_pr__res_high_po w=0.35 l=49   ; output unit's
XR4A_2 R4A_1 R4A_2 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4A_3 R4A_2 R4A_3 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4A_4 R4A_3 R4A_4 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4A_5 R4A_4 R4A_5 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4A_6 R4A_5 R4A_6 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4A_7 R4A_6 R4A_7 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4A_8 R4A_7 R4A_8 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4A_9 R4A_8 R4A_9 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4A_10 R4A_9 S4A VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4B_1 VDD33 R4B_1 VSS sky130_fd_pr__res_high_po w=0.35 l=49   ; output unit's
XR4B_2 R4B_1 R4B_2 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4B_3 R4B_2 R4B_3 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4B_4 R4B_3 R4B_4 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4B_5 R4B_4 R4B_5 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4B_6 R4B_5 R4B_6 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4B_7 R4B_6 R4B_7 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4B_8 R4B_7 R4B_8 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4B_9 R4B_8 R4B_9 VSS sky130_fd_pr__res_high_po w=0.35 l=49
XR4B_10 R4B_9 S4B VSS sky130_fd_pr__res_high_po w=0.35 l=49

* drain-to-drain load, 1.4 MOhm
* The difference current flows through RG and D1 stays put, so the slow mirror pole (about 0.5 pF
* of gate) leaves the signal path and the stage settles in RG times the N1 load. No current flows
* in RG at balance, so it adds no offset.
* thirty 50 um segments, gain ~9 at tt
XRG_1 D1 RG_1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_2 RG_1 RG_2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_3 RG_2 RG_3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_4 RG_3 RG_4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_5 RG_4 RG_5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_6 RG_5 RG_6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_7 RG_6 RG_7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_8 RG_7 RG_8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_9 RG_8 RG_9 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_10 RG_9 RG_10 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_11 RG_10 RG_11 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_12 RG_11 RG_12 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_13 RG_12 RG_13 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_14 RG_13 RG_14 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_15 RG_14 RG_15 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_16 RG_15 RG_16 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_17 RG_16 RG_17 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_18 RG_17 RG_18 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_19 RG_18 RG_19 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_20 RG_19 RG_20 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_21 RG_20 RG_21 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_22 RG_21 RG_22 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_23 RG_22 RG_23 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_24 RG_23 RG_24 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_25 RG_24 RG_25 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_26 RG_25 RG_26 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_27 RG_26 RG_27 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_28 RG_27 RG_28 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_29 RG_28 RG_29 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRG_30 RG_29 N1 VSS sky130_fd_pr__res_high_po w=0.35 l=50

* stage 2, 1 uA
XMT2 NT2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 m=5   ; tail units
XM7A Y2 N1 NT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 ad=1.5 as=1.5 pd=7 ps=7   ; 36 um2 a side in two halves, offset over stage 1's gain
XM7B Y2 N1 NT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 ad=1.5 as=1.5 pd=7 ps=7   ; halves in common centroid with XM8's
XM8A X2 D1 NT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 ad=1.5 as=1.5 pd=7 ps=7
XM8B X2 D1 NT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 ad=1.5 as=1.5 pd=7 ps=7
* loads, 0.45 MOhm each in ten 48 um segments, gain ~4
XRL2X_1 VDD33 RL2X_1 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2X_2 RL2X_1 RL2X_2 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2X_3 RL2X_2 RL2X_3 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2X_4 RL2X_3 RL2X_4 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2X_5 RL2X_4 RL2X_5 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2X_6 RL2X_5 RL2X_6 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2X_7 RL2X_6 RL2X_7 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2X_8 RL2X_7 RL2X_8 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2X_9 RL2X_8 RL2X_9 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2X_10 RL2X_9 X2 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2Y_1 VDD33 RL2Y_1 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2Y_2 RL2Y_1 RL2Y_2 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2Y_3 RL2Y_2 RL2Y_3 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2Y_4 RL2Y_3 RL2Y_4 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2Y_5 RL2Y_4 RL2Y_5 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2Y_6 RL2Y_5 RL2Y_6 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2Y_7 RL2Y_6 RL2Y_7 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2Y_8 RL2Y_7 RL2Y_8 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2Y_9 RL2Y_8 RL2Y_9 VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRL2Y_10 RL2Y_9 Y2 VSS sky130_fd_pr__res_high_po w=0.35 l=48

* stage 3, 0.8 uA
XMT3 NT3 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 m=4   ; tail units
XM9 Y3 X2 NT3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=5 ps=5    ; input
XM10 X3 Y2 NT3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=5 ps=5   ; input
* loads, 0.42 MOhm each in ten 45 um segments, gain ~3
XRL3X_1 VDD33 RL3X_1 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3X_2 RL3X_1 RL3X_2 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3X_3 RL3X_2 RL3X_3 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3X_4 RL3X_3 RL3X_4 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3X_5 RL3X_4 RL3X_5 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3X_6 RL3X_5 RL3X_6 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3X_7 RL3X_6 RL3X_7 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3X_8 RL3X_7 RL3X_8 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3X_9 RL3X_8 RL3X_9 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3X_10 RL3X_9 X3 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3Y_1 VDD33 RL3Y_1 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3Y_2 RL3Y_1 RL3Y_2 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3Y_3 RL3Y_2 RL3Y_3 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3Y_4 RL3Y_3 RL3Y_4 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3Y_5 RL3Y_4 RL3Y_5 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3Y_6 RL3Y_5 RL3Y_6 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3Y_7 RL3Y_6 RL3Y_7 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3Y_8 RL3Y_7 RL3Y_8 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3Y_9 RL3Y_8 RL3Y_9 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRL3Y_10 RL3Y_9 Y3 VSS sky130_fd_pr__res_high_po w=0.35 l=45

* stage 4, regenerative, 1 uA
* Cross-coupled loads at 1.25 times the diodes: 0.1 to 0.3 mV of hysteresis at the input, which is
* part of the static trips.
XMT4 NT4 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 m=5   ; tail units
XM11 P4 Y3 NT4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5   ; input
XM12 Q4 X3 NT4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5   ; input
XM13 P4 P4 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3       ; diode load
XM14 Q4 Q4 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3       ; diode load
XM15 P4 Q4 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=2 ad=0.63 as=0.63 pd=3.3 ps=3.3 ; cross-coupled
XM16 Q4 P4 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=2 ad=0.63 as=0.63 pd=3.3 ps=3.3 ; cross-coupled

* BV preset
* While BV is low, XMBV0 takes stage 4's tail on the P4 side, so the latch holds "not OK" and a
* real positive input is needed to leave it when BV rises.
XMBV0 P4 BVB NT4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5   ; steals the tail
XMBV1 Q4 VSS NT4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5   ; off, balances XMBV0's drain
XMBVIP BVB BV VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84   ; BVB = NOT BV
XMBVIN BVB BV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84       ; BVB = NOT BV

* stage 5, 5T to single ended, 0.6 uA
XMT5 NT5 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 m=3   ; tail units
XM17 D5 Q4 NT5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3       ; input
XM18 N5 P4 NT5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3       ; input
XM19 D5 D5 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3   ; mirror diode
XM20 N5 D5 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3   ; mirror output

* INV1, current-starved
* N5 only falls to stage 5's tail node (~1 V), so a plain inverter would crowbar: the pull-down is
* one NB unit.
XMI1P D N5 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3   ; pull-up
XMI1N D NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9           ; NB sink, 200 nA

* NAND(D, BV) to OKB: BV low holds OK low and both switches open
XMNAP1 OKB D VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMNAP2 OKB BV VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMNAN1 OKB D NX VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMNAN2 NX BV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* INV2 drives OKR
XMI2P OKR OKB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMI2N OKR OKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* hysteresis switches, closed while OK
XSWP HTAP OKB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33   ; shorts R_hys, ~0.45 kOhm at ss -40 C, 2.8 V
XSWN MTAP OKR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13       ; shorts dR1, ~0.4 kOhm at ss -40 C, 2.8 V

* edge kick into stage 1
* Each OKR edge puts ~10 fC onto N1 in the new direction and the same charge of the other sign
* onto D1, so that the mirror's slow common mode is left alone; the kick decays with stage 1
* (~0.1 us) and outlasts the wrong-way transient that the switched slices put on EP - EN, which
* made OKR bounce. It carries no DC, so the static trips do not move.
XMK N1 OKR N1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5    ; gate capacitor
XMKB D1 OKB D1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5   ; gate capacitor, other sign

* end dummies of the three resistor arrays
XRDD1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=49
XRDD2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=49
XRDD3 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=49
XRDD4 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=49
XRDL1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRDL2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRDL3 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRDL4 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRDG1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRDG2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRDG3 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRDG4 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50

.ends navdet_cmp
