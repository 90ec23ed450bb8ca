* navdet_bias: NAVDET reference, multiplier resistors, start-up assist and bias-valid flag
.subckt navdet_bias VDD33 VSS PG VM MB MTAP EB EN NB BV OKF

* multiplier resistors
* VM = VEB1*(1 + R1/R2) + I_B1*R1 with the four PNP units of navdet_core. R2 takes ~2 uA of the
* string current, which keeps I_R2/I_B1 >= 15 at 27 C and below.
XR2 VM MB VSS sky130_fd_pr__res_high_po w=1.41 l={48*28.7+47*0.247}   $ 48 units
XR1A MB MTAP VSS sky130_fd_pr__res_high_po w=1.41 l={72*28.7+71*0.247}   $ 72 units
XR1S MTAP VSS VSS sky130_fd_pr__res_high_po w=1.41 l={2*28.7+0.247}   $ dR1, CTAT hysteresis slice

* beta-multiplier reference, 200 nA a branch
XMP1 PR PR VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=1.8 as=1.8 pd=6.6 ps=6.6
XMP2 NB PR VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=1.8 as=1.8 pd=6.6 ps=6.6
XMN0 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6   $ NB unit
XMN2 PR NB NRS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.6 as=9.6 pd=32.6 ps=32.6   $ 8x over RS
XRS NRS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=400
Cw_nb NB VSS 20f   $ wire load, estimated

* emitter-source gate line, 1.2 uA
* PG has its own diode and current so that its ~5 pF of matched source gates settle in
* C_PG/gm_PG ~ 0.3 us; the sources (W/L 2.5 a side) then carry 0.6 uA.
XMPG PG PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=10 ad=15 as=15 pd=51.2 ps=51.2   $ W/L 5
XMNG1 PG NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMNG2 PG NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMNG3 PG NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMNG4 PG NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMNG5 PG NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMNG6 PG NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
* PG follows VDD33 under ripple, so the sources' VSG holds
XCPG VDD33 PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=3 as=3 pd=10.6 ps=10.6   $ ~0.2 pF to the rail
Cw_pg PG VSS 20f   $ wire load, estimated

* start-up assist
* SUA (reference not running) is pulled up by a bias-free stack and down by four NB units.
* SU = NAND(A1, TD) holds the assist until the reference runs and then for a short timer, so
* that EP and EN are charged by the sources fully on.
XMU1 U1 VSS VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMU2 U2 VSS U1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMU3 U3 VSS U2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMU4 U4 VSS U3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMU5 U5 VSS U4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMU6 U6 VSS U5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMU7 U7 VSS U6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMU8 SUA VSS U7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMSS SUA NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.8 as=4.8 pd=16.6 ps=16.6   $ four NB units
XA1P A1 SUA VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XA1N A1 SUA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46

* assist timer
XMT1 T1 VSS VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMT2 T2 VSS T1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMT3 T3 VSS T2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMT4 T4 VSS T3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMT5 T5 VSS T4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMT6 T6 VSS T5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMT7 T7 VSS T6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMT8 TS VSS T7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMTP T SUA TS VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMTN T SUA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
XCT VDD33 T VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=1.5 as=1.5 pd=5.6 ps=5.6   $ timer cap, ~50 fF: ~0.8 us assist hold
XT1P TB T VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ slow edge, small crowbar
XT1N TB T VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.46 ps=1.46
XT2P TD TB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XT2N TD TB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XS1P SU A1 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XS2P SU TD VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XS1N SU A1 SN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XS2N SN TD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46

* assist pull-downs: the loop's gate line and the emitter sources' gate line
XMST PR SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.6 as=0.6 pd=2.6 ps=2.6
XMSG PG SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.6 as=0.6 pd=2.6 ps=2.6

* headroom detector on the replica
* The replica (navdet_core) is a 1x unit on TA fed at I_E/8, so EB sits where EP does. MD2
* conducts more than MB2 sinks once EB is within n*VT*ln(20) of the rail (~0.1 V at 27 C).
* XS is kept small: the assist starves the replica, and XS must recover within ~0.3 us after.
XMD1 G1 G1 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.3 as=0.3 pd=2.6 ps=2.6   $ 100 nA diode
XMD2 XS G1 EB VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6   $ 4x, small drain
XMB1 G1 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.6 as=0.6 pd=3.6 ps=3.6
XMB2 XS NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5 ad=0.15 as=0.15 pd=1.6 ps=1.6   $ 20 nA

* headroom valid, V1 = NOT XS with a slow rise
* A valid replica must stay valid for ~0.4 us before BV follows, so that EP and EN have left the
* starved state when the comparator's preset lets go; a starved replica drops V1 at once.
* The W=1.5 L=6 copies of PR (XV1S, XRI, XCLB, XRU1/2, XMA1) have a quarter of XMP1's W, but
* the narrow device carries about half of XMP1's current, not a quarter: XRI reads 99 / 86 /
* 118 nA against XMP1's 210 / 156 / 283 nA at tt / ss_cold / ff_hot (device probes on a copy of
* the short brown-out bench at 13.9 us). Their ratios to each other are what the blocks use.
XV1S VP PR VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6 ad=0.45 as=0.45 pd=3.6 ps=3.6   $ ~100 nA, a PR copy
XV1P V1 XS VP VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XV1N V1 XS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XCV1 VSS V1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 ad=0.9 as=0.9 pd=3.6 ps=3.6   $ delay cap: V1 rises 0.41 to 0.50 us after RISE ends (same probes)
XW1P W1 V1 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ slow edge, small crowbar
XW1N W1 V1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.46 ps=1.46

* rail-rise blank
* While the rail rises fast and the part is not released (NREL high), RISEB falls and RISE
* empties V1, so BV drops and comes back through V1's delay once the rise has ended. A 20 us
* power-up (0.15 V/us) sets it, the 100 us ramp (36 mV/us) does not. The comparator's first
* stage follows the rail through its mirror, and for about 0.5 us after a fast rise stops it errs
* by several mV towards OK, so a rise that stops inside the hysteresis band is decided only after
* that. A released part (OKF and BV high) ignores the rise: it is far above its falling trip,
* and an error towards OK changes nothing there.
* RFLT is the rail through ~20 ns, which keeps the 100 MHz ripple off RSEN.
XRF VDD33 RFLT VSS sky130_fd_pr__res_high_po w=0.35 l=220   $ ~0.2 MOhm
XCF VSS RFLT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.8 as=1.8 pd=6.6 ps=6.6   $ ~0.1 pF
XCR RSEN RFLT RSEN VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=4.8 as=4.8 pd=16.6 ps=16.6   $ sense cap, ~0.8 pF: 0.4 pF missed a 0.15 V/us rise
XRI RSEN PR VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6 ad=0.45 as=0.45 pd=3.6 ps=3.6   $ ~100 nA, a PR copy
XRD RSEN RSEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6   $ diode, the NB unit's size, weak inversion at ~100 nA
* fall clamp: a fast fall pulls RSEN down through XCR. On XRI alone it would reach -0.35 V
* (its junction) and come back at about 0.07 V/us, and a return within about 2 us would spend
* its coupled charge on getting back to rest and not be seen. XCLF, a follower from the rail,
* sources the fall's current instead (0.9 uA in a 1.8 V/us fall), so RSEN stays within about
* 0.3 V of its rest (0.5 V at ss_cold, where VCL needs more than a 1.5 V rail) and any return
* starts near it. VCL is a copy of XRD's rest plus XCLF's own VGS, less n*VT*ln(8) from XCL2's
* 8x width: XCLF carries about 4 % of the diode's current at rest (4.4 / 3.5 / 5.5 nA at tt /
* ss_cold / ff_hot), which moves the rise threshold by as much. (Currents and RSEN levels: the
* device probes named above.)
XCLB VCL PR VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6 ad=0.45 as=0.45 pd=3.6 ps=3.6   $ as XRI, so VCL's diodes copy XRD's bias
XCL1 VCL VCL CLM VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6   $ replica of XCLF, same body bias
XCL2 CLM CLM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.6 as=9.6 pd=32.6 ps=32.6   $ 8x XRD: CLM sits ~75 mV under RSEN's rest
XCLF VDD33 VCL RSEN VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6   $ XRD's size, so its rest current tracks the diode's
XRO RISEB RSEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6   $ 1:1 copy of the diode
* pull-ups at twice the diode's bias: RISEB falls once the sense current exceeds XRI's (~100 nA)
XRU1 RISEB PR VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6 ad=0.45 as=0.45 pd=3.6 ps=3.6   $ as XRI
XRU2 RISEB PR VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6 ad=0.45 as=0.45 pd=3.6 ps=3.6   $ as XRI
* RISE = NOT RISEB, skewed (strong short PMOS, weak long NMOS) so that it flips about 1 V under
* the rail; a plain inverter missed a partial fall of RISEB at ff_hot
XRIP RISE RISEB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
XRIN RISE RISEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.13 as=0.13 pd=1.46 ps=1.46
XRV V1 RISE RVS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ empties V1 while rising, far above XV1S's ~100 nA
XRG RVS NREL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ in series: only a part that is not released; both together still ~uA against ~100 nA
* NREL = NAND(OKF, BV): not released. OKF is the deglitched OK, so a dip shorter than the
* deglitch, which leaves the part released, does not arm the blank for the return either.
* Smallest 5 V devices: full-swing static inputs, no static current, ~1 fF more on OKF and BV.
XNLP1 NREL OKF VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XNLP2 NREL BV VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XNLN1 NREL OKF NLM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XNLN2 NLM BV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46

* reference alive: a PR copy (~100 nA) against an NB copy of about a quarter of that
XMA1 AL PR VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6 ad=0.45 as=0.45 pd=3.6 ps=3.6   $ ~100 nA, a PR copy
XMA2 AL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6   $ 25 nA

* emitter sources alive: a PG copy at 1/5 of a source half against less than half of that from NB
* A rail that drops to 0 V for a few us leaves NB charged, so the reference reads alive at once,
* the assist does not run and PG takes ~5 us to come down; without this flag BV rose on a
* replica that drew no current, and at ss_cold OK was read at a rail between the trips.
XMAG1 AG PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.5 as=1.5 pd=11.2 ps=11.2   $ 60 nA with PG settled
XMAG2 AG NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6   $ 25 nA: empties AG quickly after the rail couples it up

* power-on delay: D = NAND(AL, AG, SUB), low once the reference and the sources run and the
* assist is off
* The inverter and the three-input NAND use the smallest 5 V devices (w = 0.42, l = 1): their
* inputs move over microseconds, so only a small load on AL, AG and SU counts, not their speed.
XI2P SUB SU VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XI2N SUB SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XD2P D AL VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XD3P D SUB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XD2N D AL DN2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XD3N DN2 SUB DN3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XD4P D AG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XD4N DN3 AG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
* While D is low, C charges through a bias-free stack: the delay belongs to power-on only and
* is not restarted by a loss of headroom. D high empties C at once.
XMC1 K1 VSS VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMC2 K2 VSS K1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMC3 K3 VSS K2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMC4 K4 VSS K3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMC5 K5 VSS K4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMC6 K6 VSS K5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMC7 K7 VSS K6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMC8 CS VSS K7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMCP C D CS VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMCN C D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
XCC VDD33 C VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=3 as=3 pd=10.6 ps=10.6   $ delay cap, ~0.2 pF: ~2 us power-on delay
XJ1P J1 C VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ slow edge, small crowbar
XJ1N J1 C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.46 ps=1.46

* EN lift while BV is low
* A PG copy adds about I_E to EN until BV rises, so that EN sits ~18 mV above EP through every
* start-up and starved state: the comparator then leaves those states from the not-OK side.
* Without it EP - EN was +20 mV during the assist, and the comparator came out of it reading OK
* at a rail between the trips.
XMLS ENL PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=25 l=10 ad=15 as=15 pd=51.2 ps=51.2
XMLW EN BV ENL VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6

* BV = NOR(J1, W1): powered on, headroom valid and the rail not rising fast
XBVP1 BVM J1 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
XBVP2 BV W1 BVM VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
XBVN1 BV J1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
XBVN2 BV W1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends navdet_bias
