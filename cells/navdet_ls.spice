* navdet_ls: OKF and BV to OK18 in the VDD18 domain, with a VDD18 power-on clear
* The pull-down stack must sink less than the pull-up while its gates sit at a collapsed rail
* (~1 V), at every corner, so its W/L is small (F3).
.subckt navdet_ls VDD33 VDD18 VSS IN BV OUT
*** VDD18 detector (VDD33 domain), ~0.3 uA from VDD33 while VDD18 is up, 0 while it is down
XMPD1 VDD33 VSS PD1 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-up chain, 6 x L=20 (kit's longest bin): ~0.3 uA at VSG = 3.3 V
XMPD2 PD1 VSS PD2 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ chain
XMPD3 PD2 VSS PD3 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ chain
XMPD4 PD3 VSS PD4 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ chain
XMPD5 PD4 VSS PD5 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ chain
XMPD6 PD5 VSS D VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ chain
XMD1 D VDD18 DM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ detector, W/L = 0.75/40 in two: trips at VDD18 ~ 1.45 V with ~0.3 uA, near the zero-TC current density
XMD2 DM VDD18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=20 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ second half of the detector
* Schmitt on D (VDD33), D high -> PG low
* L = 1 limits the crowbar while D crosses slowly.
XQN1 QNM D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small: D is a 0.3 uA node
XQN2 PG D QNM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series pair
XQN3 VDD33 PG QNM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback: hysteresis
XQP1 QPM D VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small
XQP2 PG D QPM VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series pair
XQP3 VSS PG QPM VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback: hysteresis
* PGB = not PG (VDD33 logic) drives an NMOS clamp on OUT: while VDD18 is below the detector's threshold
* the 1.8 V-domain stages have < Vt of supply (5 V devices, ss_cold) and cannot hold OUT at 0 on their own
XGN1 PGB PG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small: drives one gate
XGP1 PGB PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small
XMCL OUT PGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp: full 3.3 V gate drive, out-sinks XBP2 at VDD18 < 1.4 V
*** VDD33 absent (VDD18 up first): the VDD33-domain clamp above has no supply, and the 1.8 V stages
*** of 5 V devices are unsure at VDD18 ~1 V; two devices hold OUT low from the VDD18 side
* MXR: holds X at VDD18 while VDD33 < VDD18 - |Vtp| (X starts at 0 V and the L=40 pull-up is
* nearly off at VDD18 ~1 V); off with the rail up, no static current
XMXR X VDD33 VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small: only fights X's own capacitance
* ZA = NOT VDD33 in the VDD18 domain, gating a second clamp on OUT; no static current either way
XZAP ZA VDD33 VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ on while VDD33 is absent
XZAN ZA VDD33 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ on once VDD33 is up
XMCL2 OUT ZA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp while VDD33 is absent, as MCL
*** level shifter node X (VDD18 domain)
* CX: X's power-up default. A PMOS gate from X to VDD18, inverted while X is low, couples X up with
* VDD18 when both supplies rise together and neither clamp has supply yet (OK18 rose to ~1 V in
* the function bench's power-up without it); ~12 fF, a few ns more on the release edge
XCX VDD18 X VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate on X
XMPU1 VDD18 VSS PU1 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-up, 2 x L=20: ~0.2 uA at ff_hot (VDD18 = 1.98 V), ~70 nA at ss_cold (1.62 V)
XMPU2 PU1 VSS X VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ chain
XMN1 X IN S1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of 3 x L=8 (W/L ~ 1/57): with its gates at a collapsed rail (<= ~1.1 V) it sinks less than the pull-up (F3); longer L would add channel transit time to the release
XMN2 S1 BV S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ BV in series: bypasses the deglitch (F2, F3)
XMN3 S2 PG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ VDD18-good in series: power-on clear
* Schmitt on X (VDD18): small input (X is charged by <= 0.3 uA), feedback gives the snap
XSN1 SNM X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small: ~1 fF gate on X
XSN2 S X SNM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series pair
XSN3 VDD18 S SNM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak feedback (L=2): keeps VT+ low so the 70 nA pull-up at ss_cold reaches it sooner
XSP1 SPM X VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS for mobility
XSP2 S X SPM VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
XSP3 VSS S SPM VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback
* regenerative pull-up on X: once X passes VT+ and S falls, MFB snaps X to VDD18 (no runt at ss_cold,
* where the 6T Schmitt alone has little loop gain at 1.62 V); off in the OK state (S high), and no
* static current in the not-OK state (stack off). The stack at >= 2.7 V of drive out-sinks it.
XMFB X S VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak (L=16, ~0.05-0.3 uA): with L=4 it out-sank the stack at ff_hot and latched OUT low
* buffer: S -> XB -> OUT (OUT = not X), tapered x4 to drive ~30 fF + wire in < 5 ns at 1.62 V ss
XBN1 XB S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 1
XBP1 XB S VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x: PMOS weak at 1.62 V
XBN2 OUT XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stage 2, x4
XBP2 OUT XB VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ x4: < 5 ns rise into 40 fF at ss_cold
.ends navdet_ls
