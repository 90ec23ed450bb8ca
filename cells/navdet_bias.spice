* navdet_bias: NAVDET bias core. Resistor string with a one-device VBE multiplier, the 1:8
* substrate-PNP pair on two string taps fed by matched PMOS sources, a PTAT beta-multiplier
* reference (PG, NB) with a start-up assist, and the bias-valid flag BV.
* Units: W, L in um (the kit sets scale=1e-6), ad/as in um2, pd/ps in um.
* Derivation of every string value: doc/design.md. Unit resistor RU: res_high_po w=1.41 l=28.7
* (about 6.9 kOhm, 40 um2, 0.33 % sigma a unit).
*
* Ports: VDD33 VSS EP EN HTAP MTAP NB BV
*   EP   emitter of the 8x device (base on TA), EN emitter of the 1x device (base on VM)
*   HTAP bottom of R_hys (the comparator's PMOS switch shorts VDD33-HTAP while OK)
*   MTAP top of the dR1 slice of R1 (the comparator's NMOS switch shorts MTAP-VSS while OK)
*   NB   NMOS bias: gate of a W=4 L=4 diode carrying ~200 nA at tt
*   BV   bias valid, rail-domain logic: high only while the replica of the pair has headroom
*        and the reference runs and the start-up assist is off, after a ~5 us settling delay;
*        low by default (every node at 0 V means BV low).

.subckt navdet_bias VDD33 VSS PG VM MB MTAP EB NB BV

* ---------------------------------------------------------------- string
* VDD33 -> R_hys -> HTAP -> R3 -> TA -> R4 -> VM -> R5 -> VM -> multiplier -> VSS
* R_hys: one unit; PTAT part of the hysteresis, I*RU = 3.9 uA * 6.9 k = 27 mV at the rail
* R3: bulk of R_A = (Vs - VM)/I; 44 units plus a fine segment (~1.1 unit) that centres the
* falling trip at 2.95 V at tt, 27 C (closed by simulation, doc/design.md)
* R4: two units in series, I*R4 = VT*ln8 at the trip; 80 um2 for 0.23 % sigma
* R5 = 0: the 1x base sits on VM itself (TB = VM), which saves 27 mV of cold headroom (F4)

* ---------------------------------------------------------------- VBE multiplier
* VM = VEB1*(1 + R1/R2) + I_B1*R1. Four W3p40 units in parallel at ~0.37 uA each (low current
* density: lower VEB1, more cold headroom). R2 carries ~2.5 uA, I_R2/I_B1 ~ 25 at 27 C (>= 15, F5).
* R2 across the emitter-base junction: 38 units (~263 k, VEB1/2.5 uA)
XR2 VM MB VSS sky130_fd_pr__res_high_po w=1.41 l={48*28.7+47*0.247}   $ 48 units, ~2.0 uA at the trip
* R1 from base to VSS: 47 units above MTAP plus the 2-unit dR1 slice (CTAT part of the
* hysteresis, dVM = (2/38)*VEB1 = 35 mV)
XR1A MB MTAP VSS sky130_fd_pr__res_high_po w=1.41 l={72*28.7+71*0.247}   $ R1 above MTAP
XR1S MTAP VSS VSS sky130_fd_pr__res_high_po w=1.41 l={2*28.7+0.247}   $ dR1: CTAT hysteresis slice

* ---------------------------------------------------------------- 1:8 pair
* 8x on TA (eight separate W3p40 units), 1x on VM; collectors are the substrate (VSS).
* four dummies on VM, emitter tied to base: with the four multiplier units and the 1x device
* they give VM the same nine base-collector junctions as TA (eight pair units and the BV
* replica), so both bases follow a rail ramp alike
* EN balance: the 8x emitter has seven more emitter-base junctions (to TA) than the 1x; a PMOS
* in accumulation (gate EN, well and S/D on VM) adds ~70 fF from EN to its own base, so EP and
* EN settle alike after a step and follow a ramp alike (review case: start-up with unequal C)

* ---------------------------------------------------------------- matched emitter sources
* I_E = 80 nA each (2 % of the string current: base-current error <= 3 mV). W=12 L=20
* (240 um2, the kit's longest L): moderate inversion, sigma(dI/I) about 1 %, works with 0.15 V.

* ---------------------------------------------------------------- reference (beta multiplier)
* PTAT: I = dVGS(NB diode vs 8x device)/RS. Branch current 200 nA at tt.
* PMOS mirror W=15 L=10: 2.5x the emitter sources' W/L, so they carry ~80 nA; L=10 rather than
* the sources' 20 keeps the gate line PG small (its pole sets how fast NB settles after start-up).
XMP1 PG PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=15 l=10 ad=4.5 as=4.5 pd=15.6 ps=15.6   $ PG diode
XMP2 NB PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=15 l=10 ad=4.5 as=4.5 pd=15.6 ps=15.6   $ mirror into the NB diode
* NB diode: W=4 L=4, the unit every NB mirror copies
XMN0 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6   $ NB diode unit
* 8x device with RS in its source, in the PG branch: sets the PTAT current dVGS/RS
XMN2 PG NB NRS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.6 as=9.6 pd=32.6 ps=32.6   $ 8x partner over RS
XRS NRS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=400   $ ~400 kOhm: sets 200 nA
* gate-line bypass: PG follows VDD33 under ripple, so the sources' VSG stays put (F10)
XCPG VDD33 PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=3 as=3 pd=10.6 ps=10.6   $ PG bypass to VDD33
Cw_pg PG VSS 20f   $ wire load, estimated: 200 um of gate line
Cw_nb NB VSS 20f   $ wire load, estimated: 200 um to the comparator

* ---------------------------------------------------------------- start-up assist
* While SU is high MST pulls the gate line PG to VSS: every PMOS source turns fully on, EP/EN are
* pre-charged (uA into their ~0.8 pF) and NB is driven up through MP2 (F8).
* SU = NAND(A1, TD): high until the reference runs (A1) and then for ~1 us more (TD), so that EP
* and EN are charged by the strong current, not by their own 80 nA (a first assist that let go
* as soon as NB rose left them charging for ~10 us at -40 C: doc/failures.md).
* SUA, "reference not running": pulled up by eight L=20 PMOS in series with their gates on VSS
* (bias-free, ~0.1 uA, ~0.25 uA at ff -40 C), pulled down by MSS, four copies of the NB diode
* (800 nA at tt, ~600 nA at -40 C) once NB is up. With five devices and two copies the pull-up
* won at ff -40 C, and the assist cycled every ~3.7 us (doc/failures.md).
XMU1 U1 VSS VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ bias-free pull-up stack element
XMU2 U2 VSS U1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ bias-free pull-up stack element
XMU3 U3 VSS U2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ bias-free pull-up stack element
XMU4 U4 VSS U3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ bias-free pull-up stack element
XMU5 U5 VSS U4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ bias-free pull-up stack element
XMU6 U6 VSS U5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ bias-free pull-up stack element
XMU7 U7 VSS U6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ bias-free pull-up stack element
XMU8 SUA VSS U7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ bias-free pull-up stack element
XMSS SUA NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.8 as=4.8 pd=16.6 ps=16.6   $ four NB copies: wins over the stack
XA1P A1 SUA VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ minimum inverter
XA1N A1 SUA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ minimum inverter
* assist timer: while A1 is high T charges through a bias-free stack (eight L=20 PMOS, gates on
* VSS, ~0.2 uA) into ~0.12 pF of PMOS gate: ~1 us. SUA high empties T at once.
XMT1 T1 VSS VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ timer stack element: ~0.2 uA
XMT2 T2 VSS T1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ timer stack element: ~0.2 uA
XMT3 T3 VSS T2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ timer stack element: ~0.2 uA
XMT4 T4 VSS T3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ timer stack element: ~0.2 uA
XMT5 T5 VSS T4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ timer stack element: ~0.2 uA
XMT6 T6 VSS T5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ timer stack element: ~0.2 uA
XMT7 T7 VSS T6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ timer stack element: ~0.2 uA
XMT8 TS VSS T7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ timer stack element: ~0.2 uA
XMTP T SUA TS VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ timer switch
XMTN T SUA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6   $ empties T at once
XCT VDD33 T VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=1.8 as=1.8 pd=6.6 ps=6.6   $ ~0.12 pF timer cap
XT1P TB T VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ L=2: slow input edge, small crowbar
XT1N TB T VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ L=2: slow input edge, small crowbar
XT2P TD TB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ minimum inverter
XT2N TD TB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ minimum inverter
* SU = NAND(A1, TD); all nodes start at 0 V, so SU starts high (assist on)
XS1P SU A1 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ NAND pull-up, minimum
XS2P SU TD VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ NAND pull-up, minimum
XS1N SU A1 SN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ NAND pull-down, minimum
XS2N SN TD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ NAND pull-down, minimum
XMST PG SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.6 as=0.6 pd=2.6 ps=2.6   $ assist: pulls PG to VSS, uA

* ---------------------------------------------------------------- bias valid
* Replica of the pair's worst branch: one W3p40 on TA (54 mV less headroom than the 8x, more
* than the 1x) fed by a copy of the emitter source.
* Common-gate headroom detector: MD1 (diode, 50 nA) sets G1 = VDD33 - VSG; MD2 (4x, source on
* EB) conducts > 10 nA only while EB is within n*VT*ln(20) ~ 0.1 V of the rail (starved).
XMD1 G1 G1 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6   $ detector diode, 50 nA
XMD2 XS G1 EB VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.8 as=4.8 pd=16.6 ps=16.6   $ 4x detector: flags ~0.1 V of headroom
XMB1 G1 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.3 as=0.3 pd=2.6 ps=2.6   $ 1/4 NB copy: 50 nA
XMB2 XS NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ small sink ~10 nA
* alive: a PG copy (2x) against an NB copy (1x) pulls AL high only while the reference runs
XMA1 AL PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.8 as=1.8 pd=6.6 ps=6.6   $ PG copy, ~2x the NB copy below
XMA2 AL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6   $ NB copy, ~1/2 of MA1
* V1 = NOT XS (valid headroom). DN3 = NAND3(V1, AL, SUB): low = valid, where SUB = NOT SU
* (the start-up assist is off). Power-up state: every node starts at 0 V, so C = 0, BV = 0.
XI1P V1 XS VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ minimum inverter
XI1N V1 XS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ minimum inverter
XI2P SUB SU VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ minimum inverter
XI2N SUB SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ minimum inverter
XD1P D V1 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ NAND3 pull-up, minimum
XD2P D AL VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ NAND3 pull-up, minimum
XD3P D SUB VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ NAND3 pull-up, minimum
XD1N D V1 DN1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ NAND3 pull-down, minimum
XD2N DN1 AL DN2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ NAND3 pull-down, minimum
XD3N DN2 SUB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ NAND3 pull-down, minimum
* settling delay: while valid (D low) C charges through a bias-free source, eight PMOS of
* L=20 in series with their gates on VSS (~0.2 uA; the gate line PG is still far from its bias
* just after the assist, so no PG copy may time this), and the switch MCP, into ~0.7 pF (a PMOS
* gate, inverted while C is low): BV rises ~5 us after a step, once EP/EN and the comparator's own
* bias have settled (review case 2). Not valid (D high): MCN empties C at once, BV falls.
XMC1 K1 VSS VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ delay stack element: bias-free ~0.2 uA
XMC2 K2 VSS K1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ delay stack element: bias-free ~0.2 uA
XMC3 K3 VSS K2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ delay stack element: bias-free ~0.2 uA
XMC4 K4 VSS K3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ delay stack element: bias-free ~0.2 uA
XMC5 K5 VSS K4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ delay stack element: bias-free ~0.2 uA
XMC6 K6 VSS K5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ delay stack element: bias-free ~0.2 uA
XMC7 K7 VSS K6 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ delay stack element: bias-free ~0.2 uA
XMC8 CS VSS K7 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ delay stack element: bias-free ~0.2 uA
XMCP C D CS VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ delay switch
XMCN C D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6   $ empties C at once
XCC VDD33 C VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=15 l=15 ad=4.5 as=4.5 pd=15.6 ps=15.6   $ ~0.7 pF delay cap
* two inverters restore the slow edge: BV = C
XJ1P J1 C VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ L=2: slow input edge, small crowbar
XJ1N J1 C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.46 ps=1.46   $ L=2: slow input edge, small crowbar
XJ2P BV J1 VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6   $ drives BV (two loads)
XJ2N BV J1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6   $ drives BV (two loads)
.ends navdet_bias
