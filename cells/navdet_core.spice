* navdet_core: the matched core of NAVDET, drawn by layout/navdet_core.py
.subckt navdet_core VDD33 VSS PG HTAP TA VM MB EP EN EB DP DN NT

* string, unit segments (res_high_po w=1.41 l=28.7, ~6.9 kOhm)
* R_hys: PTAT slice of the hysteresis, shorted while OK
XRH VDD33 HTAP VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
* R3: bulk of R_A, 44 units and a trim segment that centres the falling trip
XR3_1 HTAP S3_1 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_2 S3_1 S3_2 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_3 S3_2 S3_3 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_4 S3_3 S3_4 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_5 S3_4 S3_5 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_6 S3_5 S3_6 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_7 S3_6 S3_7 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_8 S3_7 S3_8 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_9 S3_8 S3_9 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_10 S3_9 S3_10 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_11 S3_10 S3_11 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_12 S3_11 S3_12 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_13 S3_12 S3_13 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_14 S3_13 S3_14 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_15 S3_14 S3_15 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_16 S3_15 S3_16 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_17 S3_16 S3_17 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_18 S3_17 S3_18 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_19 S3_18 S3_19 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_20 S3_19 S3_20 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_21 S3_20 S3_21 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_22 S3_21 S3_22 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_23 S3_22 S3_23 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_24 S3_23 S3_24 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_25 S3_24 S3_25 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_26 S3_25 S3_26 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_27 S3_26 S3_27 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_28 S3_27 S3_28 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_29 S3_28 S3_29 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_30 S3_29 S3_30 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_31 S3_30 S3_31 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_32 S3_31 S3_32 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_33 S3_32 S3_33 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_34 S3_33 S3_34 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_35 S3_34 S3_35 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_36 S3_35 S3_36 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_37 S3_36 S3_37 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_38 S3_37 S3_38 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_39 S3_38 S3_39 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_40 S3_39 S3_40 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_41 S3_40 S3_41 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_42 S3_41 S3_42 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_43 S3_42 S3_43 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR3_44 S3_43 S3_44 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
* trim segment, 19 um: +10 mV, centres the model's mean error plus 3 sigma at every corner
XR3T S3_44 TA VSS sky130_fd_pr__res_high_po w=1.41 l=19
* R4: I*R4 = VT*ln 8 at the trip
XR4A TA S4 VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XR4B S4 VM VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
* end dummies of the resistor array
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XRD3 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=28.7
XRD4 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=28.7

* 1:8 pair; 8x on TA, 1x on VM (R5 = 0 saves cold headroom)
XQP1 VSS TA EP sky130_fd_pr__pnp_05v5_W3p40L3p40
XQP2 VSS TA EP sky130_fd_pr__pnp_05v5_W3p40L3p40
XQP3 VSS TA EP sky130_fd_pr__pnp_05v5_W3p40L3p40
XQP4 VSS TA EP sky130_fd_pr__pnp_05v5_W3p40L3p40
XQP5 VSS TA EP sky130_fd_pr__pnp_05v5_W3p40L3p40
XQP6 VSS TA EP sky130_fd_pr__pnp_05v5_W3p40L3p40
XQP7 VSS TA EP sky130_fd_pr__pnp_05v5_W3p40L3p40
XQP8 VSS TA EP sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN1 VSS VM EN sky130_fd_pr__pnp_05v5_W3p40L3p40
* VBE multiplier units
XQM1 VSS MB VM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM2 VSS MB VM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM3 VSS MB VM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQM4 VSS MB VM sky130_fd_pr__pnp_05v5_W3p40L3p40
* VM dummies: VM sees nine base junctions, as TA does
XQD1 VSS VM VM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD2 VSS VM VM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD3 VSS VM VM sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD4 VSS VM VM sky130_fd_pr__pnp_05v5_W3p40L3p40
* BV replica at I_E/8: its emitter sits where EP does
XQR VSS TA EB sky130_fd_pr__pnp_05v5_W3p40L3p40
* outer-ring dummies
XQX1 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQX2 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQX3 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQX4 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQX5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQX6 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQX7 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40

* matched emitter sources, two halves a side (common-centroid quad)
XMSP1 EP PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=15 as=15 pd=51.2 ps=51.2
XMSP2 EP PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=15 as=15 pd=51.2 ps=51.2
XMSN1 EN PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=15 as=15 pd=51.2 ps=51.2
XMSN2 EN PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=15 as=15 pd=51.2 ps=51.2
* replica source, 1/8 of a side
XMSR EB PG VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=6.25 l=20 ad=3.75 as=3.75 pd=13.7 ps=13.7

* comparator input pair, two halves a side (common-centroid quad)
* 480 um2 a side, 0.53 mV of offset sigma: the largest term of the trip's spread. Its ~1 pF a side
* behind VT/I_E adds to the emitters' lag on a ramp.
XM1A DP EP NT VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=9 as=9 pd=31.2 ps=31.2
XM1B DP EP NT VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=9 as=9 pd=31.2 ps=31.2
XM2A DN EN NT VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=9 as=9 pd=31.2 ps=31.2
XM2B DN EN NT VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=16 ad=9 as=9 pd=31.2 ps=31.2
.ends navdet_core
