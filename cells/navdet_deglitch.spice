* navdet_deglitch: OK-low glitch filter, RC and Schmitt in the VDD33 domain
* With IN high from power-up, OUT follows the rail high; BV gates the level shifter, so OK18 stays low.
.subckt navdet_deglitch VDD33 VSS IN OUT
* input inverter: restores OKR's edge and drives the two switches (~20 fF of gate)
XM1 INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min L; 1 um: drives 20 fF in ~1 ns
XM2 INB IN VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS for a balanced edge
* fast charge: IN rising -> INB low -> CF to VDD33 in a few ns (release path)
XMPC CF INB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ~0.3 mA at tt: 1.2 pF to the Schmitt threshold in < 10 ns
* slow discharge: IN falling -> INB high -> CF discharges through RF (the switch's Ron << RF)
XMND RB INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron ~ 5 kohm << RF
* RF: res_high_po, w = 0.69 um, ten unit segments, total ~ 240 kohm (tau with CF sets the rejection edge)
XR1 CF R1 VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ unit segment, w=0.69 (less CD spread than 0.35), 50 um: ~24 kohm
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ unit segment
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ unit segment
XR4 R3 R4 VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ unit segment
XR5 R4 R5 VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ unit segment
XR6 R5 R6 VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ unit segment
XR7 R6 R7 VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ unit segment
XR8 R7 R8 VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ unit segment
XR9 R8 R9 VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ unit segment
XR10 R9 RB VSS sky130_fd_pr__res_high_po w=0.69 l=50 $ unit segment (10th: moves ff_hot's edge ~20 ns above 200 ns)
* CF: NMOS gate capacitor, in inversion over the whole discharge (CF > Vt down to the threshold)
XMC1 VSS CF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 400 um2 of gate (~1.2 pF est.): sets the edge with RF (measured 245-260 ns at tt)
* Schmitt trigger on CF (6T): hysteresis keeps the slow ramp from chattering; the PMOS feedback
* (XP3) is weak so that VT- stays high (a short discharge time per unit tau; edge set with RF)
XN1 NM CF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min L; with N3 sets VT+
XN2 SB CF NM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair of the Schmitt
XN3 VDD33 SB NM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback, sets VT+ above mid-rail
XP1 PM CF VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x NMOS for mobility
XP2 SB CF PM VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair of the Schmitt
XP3 VSS SB PM VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak feedback: VT- stays high
* output inverter: OUT = not SB, drives the level shifter's input gate and ~20 um of wire
XN4 OUT SB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF load: ~1 ns edges
XP4 OUT SB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x NMOS for mobility
.ends navdet_deglitch
