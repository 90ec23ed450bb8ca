# Design failures met

Each: symptom, cause, fix. Schematic simulations (kit devices) unless said.

## Bias core

1. **Trip bowed ~70 mV over temperature.** Symptom: with R2 taking 2.5 of the 3.9 uA string
   current, the falling trip of the core alone ran 2.872 / 2.945 / 2.924 V at -40 / 27 / 105 C
   after the tilt was nulled. Cause: the string current at the trip is PTAT while R2 draws the CTAT
   share VEB1/R2, so the multiplier's own current I_E1 = I - VEB1/R2 nearly vanished at -40 C
   (0.03·I) and VEB1 gained a strong extra curvature. Fix: R2 raised from 38 to 48 units (~2.0 uA at
   27 C, I_E1 = 0.77 / 1.90 / 3.27 uA); the bow fell to ~31 mV, with I_R2/I_B1 = 16.4 at 27 C.
2. **Reference never started in a transient.** Symptom: after a 1 us rail step, PG stayed at 3.2 V
   and NB crept up over tens of us; the operating point had hidden it (gmin stepping found the
   running state). Cause: the first assist, an NMOS from PG into NB gated by the multiplier's base
   (~0.9 V), conducted only a few nA against the ~4 pF gate line. Fix: a real assist: SU pulled
   up by a bias-free L=20 stack, pulled down by an NB copy, drives MST (PG to VSS).
3. **BV rose at once at power-up.** Symptom: BV high 1.07 us into a 1 us step, while EP - EN was
   still -1.6 mV off; OKR went high briefly. Cause: the settling delay discharged a node that
   starts at 0 V, so at power-up it was already "done". Fix: the delay node now charges from 0 V
   while valid, so every node at 0 V means BV low.
4. **BV delay timed by the gate line.** Symptom: the delay node charged in 0.2 us. Cause: its
   current came from a PG copy, and PG is pulled to VSS by the assist just before. Fix: a bias-free
   current (eight L=20 PMOS in series with their gates on VSS). The first delay capacitor, an NMOS
   gate with its body at VSS, gave almost no capacitance below its threshold: a PMOS gate
   (inverted while the node is low) replaced it.
5. **NB settled in 5.0 us after a step.** Cause: the gate line PG carried ~4 pF (the W=30 L=20
   mirror pair alone 1,200 um2) behind ~6 uS. Fix: mirror pair W=15 L=10: 3.7 us at tt.
6. **EP/EN charged for ~10 us at -40 C after a slow power-up.** Symptom: with a 20 us rail ramp
   at -40 C the reference started only at ~30 us, the assist let go as soon as NB rose, EP/EN then
   charged on their own 65 nA into ~0.8 pF, and BV (whose replica emitter has little capacitance)
   went valid while EP was still at 1.5 V. Cause: a weak assist pull-up (L=20, gate on a string
   tap) at -40 C, and an assist that ended with NB. Fix: the assist pull-up is bias-free with its
   gate on VSS, and the assist holds for a ~1 us timer after NB is up, so the strong current
   charges EP/EN; BV follows 2 us later.

## Comparator

7. **First cut far too slow.** Symptom: a -10 mV step took ~7 us to OKR, a 1.4 mV/us ramp lagged
   ~14 us. Cause: the mirror output node swung ~1.5 V on ~0.3 pF (L=20 stage-2 gates) with tens of
   nA, and Miller multiplication of the input pair's Cgd behind ~260 kOhm. Fix: second cut, a
   low-gain 5T core (diode-shunted mirror, N1 = D1 at balance), two small low-gain stages and a
   small 5T, then the inverter: step 0.81 us, ramp lag ~1.2 us at tt (still over the release
   budget: open).
8. **Input capacitance far above plan.** Symptom: ~0.7 pF per input whatever the pair's shape.
   Cause: the g5v0d10v5 model gives ~2 fF/um2 of gate capacitance, ~80 % of it gate to source,
   even near weak inversion; the plan assumed small Cgs there. Fix: none inside the cell; the pair
   keeps the area the offset needs (320 um2 a side). Lowering the emitters' source impedance
   (more emitter current) is the open path.
9. **Common-mode ramp turned into lag.** Symptom: ~90 ns more lag on the ramp. Cause: a 20 fF
   difference between EP and EN behind 320 kOhm with a 20 mV/us common-mode ramp. Fix: ~18 fF of
   MOS gate on INN inside the comparator (and the EN balance capacitor in the bias core).
10. **Crowbar at ff_hot.** Symptom: 6.4 uA at ff_hot in the OK state. Cause: the last 5T's output
    only falls to its tail node (~1 V), so a plain inverter after it conducts (F6 again). Fix: the
    inverter is a PMOS on that node with a 200 nA NB sink: 2.2 uA.
11. **Gain resistor between the mirror drains, regenerative third stage.** Symptoms: 2 of 5 seeds
    never flipped within +-5 mV; cross-coupled ratios of 1.15 to 1.6 gave 0.5 to 1.4 mV of input
    hysteresis with no faster release. Cause: too little gain ahead of stages whose mismatch and
    hysteresis then reach the input. Fix: removed; the cross-coupled loads are equal to the
    diodes (K = 1).
12. **Bounce on OKR at the trips at -40 and 105 C.** Symptom: in the slow trip pass OKR crosses
    three times within ~0.4 us (trip bench, chatter = 2). Cause: when the hysteresis switches
    toggle, both emitters and the string taps step by ~30 mV in common mode, and the comparator's
    internal nodes take a differential kick that briefly outruns the regenerative input step.
    Status: open; the deglitch's ~250 ns rejection hides it from OKF and RST_N. With the third
    cut (drain resistor, latch at a ratio of 1.25) the trip bench at ss_cold still counted 6;
    an edge kick into stage 1 of W=1 L=1 gate capacitors (item 31) brought it to 4, one extra
    pair of crossings ~0.28 us apart at each trip, and W=2 L=2 (about 4x the charge) to 0.

31. **Third cut still lags ~0.3 us.** Symptom: cmplag.lag_cmp_ns 285 / 374 / 306 ns at tt /
    ss_cold / ff_hot against a 40 ns aim (lag from the sources 337 / 570 / 347 ns). Cause: the
    first stage settles in about 16 ns per unit of gain (its output node holds ~80 fF: the drain
    resistor's own capacitance, the mirror drains and stage 2's gate), and stage 2's gate has to
    be 36 um2 for its offset to stay under 0.3 mV behind that gain. The latch then needs ~80 ns to
    leave its fold point on a 1.4 mV/us ramp. Status: open. More tail current helps only until the
    pair loses saturation at 2.85 V, -40 C (1.6 uA leaves 0.06 V).
32. **Input Miller at -40 C.** Symptom: input RC of 196 ns at ss_cold against 53 ns at tt. Cause:
    with the common mode 0.22 V below the rail the pair's drains sit only ~0.13 V above
    saturation, where the kit's Cgd is ~150 fF a half, multiplied by the first stage's gain.
    Status: open. A cascode on the pair's drains would hold them still but needs ~0.1 V that the
    2.85 V, -40 C case does not have.
33. **Kick into N1 alone oscillated.** Symptom: in the lag bench at ff_hot OKR toggled every
    ~0.3 us. Cause: the kick's charge leaked through the drain resistor into D1 and the mirror's
    slow common mode then pulled N1 the wrong way for longer than the kick lasted. Fix: the
    opposite charge goes into D1 from OKB.

34. **Integrating chain started from its rails.** Symptom: with a folded cascode on the pair's
    drains into a degenerated NMOS mirror, two minimum 5T stages and a PMOS common-source stage,
    cmplag.lag_cmp_ns was 927 ns at tt and cmplag.hyst_mv 0.68. Cause: high-gain stages rest at
    their limits before the crossing (Z at 0.43 V with the mirror output in triode, O2 at 0 V, O3
    at the rail). After the crossing each must travel about 1 V on the few nA of a sub-mV input,
    so none starts from its balance point as the t^(n+1) estimate assumes. Fix: the folded
    front end kept, into a gain-setting load (note 36); every stage needs a limited swing
    around balance, and then the lag is the sum of the stages' time constants again.
35. **Resistor-loaded folded stage no faster.** Symptom: the same folded cascode with 1.5 MOhm
    loads into a shared NMOS diode had a gain of 19 but crossed zero ~245 ns after the gates on
    the ramp, and cmplag.lag_cmp_ns was 393 ns at tt. Cause: res_high_po lumps half of its body
    capacitance (0.106 fF/um2) at each end, so 1.5 MOhm at w = 0.35 puts 30 fF on the output and
    its own R·C/2 is already 45 ns (it grows with R squared). Stage 2's 16 um2 gates, which its
    offset behind a gain of 19 needs, add the rest. Tried without effect: the resistor under a
    W=2 L=4 diode (398 ns, its end follows the output, so its capacitance stays in the signal),
    and 0.2 pF on PB and PC against a 0.6 MHz peaking of the folding bias (400 ns). Fix: the
    third cut's scheme on the folded outputs instead, a mirror with the resistor between its
    drains, where one end of the resistor stays still (note 36).
36. **Fourth cut still lags ~0.3 us.** Symptom: with the folded cascode in front of the third
    cut's chain (a degenerated NMOS mirror, 1.4 MOhm between its drains), cmplag.lag_cmp_ns is
    291 / 264 / 271 ns at tt / ss_cold / ff_hot against the 40 ns aim. With W=10 L=20 mirror
    units and a latch ratio of 1.25, stage 1 took ~110 ns at tt, stages 2 and 3 27 and 15 ns,
    the latch 129 ns and the rest 15 ns. Cause: stage 1's output holds ~120 fF (stage 2's
    36 um2 gate, the end of RG, the kick capacitor, the mirror drain) behind only gm/2 of the
    pair, and the latch needs ~13 mV at its input, which arrives at 0.1 mV/ns. Tried: latch
    ratios of 1.1, 1.0 and 0.9 left the total at 296, 295 and 294 ns, because a lower ratio
    moves the static threshold and the lag shifts into stage 1. At 0.6 OKR oscillated with a
    ~0.35 us period through both slow ramps and pulsed high for 0.42 us when BV rose (the edge
    kick with no latch to hold it). On the final cut at tt, stage 2 inputs of W=4 L=4 gave
    258 ns (offset and chatter not rechecked), and edge-kick capacitors of W=1 L=1 289 ns.
    Status: open. This cut was not adopted: after a 1 us rise from 0 V to 2.99 V at tt, and
    after a 20 us rise that stops 10 mV short of the rising trip, it set OK between the trips
    (the third cut with a W = L = 8 mirror, which does not, stays).
37. **OKR pulsed high when BV rose.** Symptom: in cmplag, with the input at -1.5 mV, OKR was high
    from 8.05 to 8.39 us and from 8.78 to 9.10 us at tt (W=10 L=20 mirror units), and from 8.01
    to 8.84 us at ss_cold with W=4 L=10 units. Cause: stage 1 settles slowly after the rail.
    The mirror diode's gate is charged by the 0.4 uA cascode current while Z rises at once, so
    Z - G reads "OK", and PB (1.4 pF of source gates) was pulled down by a 0.4 uA branch. Fix:
    mirror units of W=4 L=10 (160 fF in all) and a 0.8 uA bias branch. OKR now crosses exactly
    four times in cmplag at tt, ss_cold and ff_hot.
38. **Third cut oscillated in cmplag's slow falling ramp.** Symptom: at tt OKR toggled every
    ~0.35 us from 56 to 70 us (input -0.1 to -1.4 mV), unseen in the figures, which take the
    first crossing. Cause: the edge kick relaxes against the mirror's slow common mode (note 33)
    when nothing holds the input past the trip, as in this bench, which has no hysteresis
    slices. Fix: none in the third cut. The fourth cut, with its smaller mirror, shows none at
    the three corners.
39. **Latch hysteresis at ff_hot.** Symptom: cmplag.hyst_mv 0.42 at ff_hot with the latch ratio at
    1.25 behind the folded stage (0.12 at tt, and 0.28 at ff_hot with W=10 L=20 mirror units).
    Cause: the latch's own hysteresis, ~13 mV at its input at a ratio of 1.25, divides by only
    ~70 of gain ahead of it. Fix: ratio 1.1, giving 0.06 / 0.06 / 0.18 mV at tt / ss_cold /
    ff_hot with the lag unchanged to within 17 ns.
40. **Whole-circuit current above the README's figure.** Symptom: iq at tt (3.3 V, 27 C) is
    17.0 uA on the rail with the fourth cut, against the 8.63 uA listed with the third. Cause:
    in that run the comparator itself draws 7.5 uA (folding sources 2 x 1.32, bias 0.89, tails
    of stages 2 to 5 1.10, 0.89, 1.12 and 0.66, INV1 0.23), about 2 uA more than the third cut.
    The rest likely predates this cut (the emitter sources went to 0.8 uA after the README's
    figure was taken), but the third cut was not rerun to confirm it. Status: open (the
    row's limit of 20 uA is met).

## Deglitch and level shifter

13. **Slow level-shifter release.** Symptom: 174 ns at tt. Cause: a pull-down stack of 6 x L=20
    (transit time grows with L²). Fix: 3 x L=8: 20 ns.
14. **Runt on OK18 at ss_cold.** Symptom: a 100 ns OKF pulse left OUT at 82 % of VDD18. Cause: a
    6T Schmitt of 5 V devices has too little loop gain at 1.62 V, -40 C. Fix: a regenerative PMOS
    on X and a weaker feedback NMOS (L=2).
15. **OUT latched low at ff_hot.** Cause: that regenerative PMOS (L=4) out-sank the stack at
    1.98 V. Fix: L=16.
16. **OUT not held low below the VDD18 threshold at ss_cold.** Symptom: 0.61 V on OUT with VDD18
    low, and OUT followed VDD18 down on a dropout. Cause: the 1.8 V-domain stages are below
    threshold there. Fix: a clamp NMOS on OUT driven from the 3.3 V domain by the VDD18 detector.
17. **Deglitch edge marginal at ff_hot.** Symptom: ~1 ns of margin on the 200 ns rejection. Cause:
    RF·CF too short. Fix: a tenth resistor segment (~23 ns of margin).

## Logic and synthesis

18. **Power-gating cells in the counter.** Symptom: ABC used lpflow_isobufsrc_1. Cause: Yosys read
    the dont_use list as one pattern. Fix: one -dont_use per pattern.
19. **check -assert on a driven net.** Symptom: "rst_n is used but has no driver". Cause: no pin
    directions for the kit cells. Fix: read_liberty -lib before synthesis.

## Benches

20. **Trip dragged out of a fast segment.** Symptom: a rising trip 18 mV high at 27 C with the
    first comparator. Cause: the coarse pass (1 mV/us) was 15 mV late, so the fine window began
    above the true trip and the comparator flipped during the fast segment before it. Fix: the
    post-processing refuses any trip whose rail moved faster than the window's rate in the 40 us
    ahead of it.
21. **Slope check tripped by the circuit's own current step.** Symptom: rising trips refused at
    0.116 mV/us. Cause: the decision's current step moves the pin voltage through the 1 ohm source
    right at the event. Fix: the slope windows leave out 1 us either side of the event.

## Found in the whole-circuit benches

22. **OK latched at a level between the trips after a fall to 0 V.** Symptom: func at tt, rail
    3.3 V -> 0 V, 4 us, then a 1 us rise to (f + r)/2: OK18 rose 3 us later and reset released
    while the rail sat below the rising trip (review case 2). Cause: BV rose 2 us after the assist
    ended, while the comparator's first stage was still recovering from the start-up overdrive
    (its mirror nodes climbed from ~0 V through 0.84 MOhm source resistors); with the inputs
    -0.6 mV apart it drifted to OK and the switches then held it. Fix: BV's delay capacitor
    doubled (BV ~5 us after the step), and while BV is low the comparator's third stage is
    preset to "not OK" (MBV0 takes its tail current on the P3 side).
23. **Counter miscounted in simulation.** Symptom: release 4.3 to 11.5 us after OK18 instead of
    6.32 us, changing with the time-step settings; a flop took D on the falling clock edge.
    Cause: coarse time steps (gear or trap with 1 to 20 ns maximum steps) mis-resolve the kit
    flop's internal clock phases; the helper bench with 0.2 ns steps had been right. A clock
    buffer in front of the flops did not help. Fix: every clocked bench runs gear with trtol=1 and
    at most 5 ns a step (release 6.32 us, checked against the 0.2 ns run); the function bench's
    64-edge checks catch a relapse.
24. **OK18 rose to ~1.4 V at power-up with VDD18 first.** Symptom: in the ramp bench OK18 went
    high for 0.4 us while VDD18 ramped (0.98 -> 1.38 V) and the rail was ~0.04 V. Cause: the VDD18
    detector's clamp lives in the rail domain, and X starts at 0 V with a nearly-off L=40 pull-up.
    Fix: X pulled to VDD18 while VDD33 is absent (PMOS gated by VDD33), a second OUT clamp driven
    by NOT VDD33 in the 1.8 V domain, and a gate capacitor from X to VDD18; what remains is a bump
    of 0.25 to 0.42 V while VDD18 is below ~1 V, which the function bench does not count as a runt
    (the flops do not work yet there, and OK18 is then held low for tens of us).
25. **Slow switch drives did not stop the bounce.** Symptom: OKR still bounced with the switch
    gates driven by six-device L=20 stacks. Cause: the long devices' gate capacitance kicked the
    switch gates above the rail at each edge. Fix: reverted; the bounce is open (item 12).
26. **Start-up assist cycling at ff, -40 C.** Symptom: OKR toggled every ~3.7 us at the top of the
    rail in the trip bench at ff_hot with -40 C. Cause: SUA's bias-free pull-up (five L=20 PMOS)
    out-drove its pull-down (two NB copies, ~300 nA there): "reference not running" came back
    each time the assist ended and NB relaxed. Fix: eight devices in the pull-up and four NB
    copies in the pull-down.
27. **Ripple started before the release at ss_cold.** Symptom: ripple bench, "reset had not
    released by 29.9 us". Cause: BV's longer delay (item 22) and a ~2 us lag put the release at
    ~31 us. Fix: the ripple passes start at 40 and 60 us.
28. **A late release credited to the wrong event (bench).** Symptom: func at ss_cold failed the
    200 ns dip, and the power-up release check had passed although reset only released 31 us
    later. Cause: after an event that drops BV, the release needs BV's ~6.5 us delay, ~2.3 us of
    lag and 64 edges (~16 us at ss_cold), longer than the sequence allowed, and the check took the
    first release after the event whenever it came. Fix: such events are 17 us apart, each
    release must come before the next event, and a dip is judged only if reset was high when it
    came.

## Layout (navdet_core)

29. **Floating bases in the top rows of the PNP array.** Symptom: LVS found five pnp_05v5 with
    their base on a net of its own, all dummies or VM dummies in the two top rows. Cause: a
    column's met2 track started at the first via of its net from the top, which for a unit whose
    emitter and base share the net was the emitter via, below the base strap. Fix: each track
    starts at the highest via of its net in the column.
30. **Via enclosures.** Symptom: KLayout via.5a and m2.4_a, Magic met2.5 and via.5a on the first
    full cut. Cause: single vias on 0.29 um met1 columns and half-covered by stubs that started at
    the via's centre. Fix: every via1 gets its own 0.4 um met1 and met2 squares.

## Second step: bias core, string and release

41. **BV late after the start-up assist at ss_cold.** Symptom: startup bench at ss_cold, BV at
    4.87 us against 3.0 us at tt and ff_hot. Cause: the assist drives PG to VSS, so the replica runs
    at many times its current and the headroom detector flags it; its output node XS (the 16 um
    wide detector's drain) then discharged through 10 nA for ~3 us. Fix: detector at a quarter of
    the width, its diode at 100 nA and the sink at 20 nA (same threshold ratio, ~8x faster); BV at
    3.04 us at ss_cold.

42. **Emitter lag of 64 ns with 0.54 uA an emitter.** Symptom: ramp bench at tt, emitter_lag_ns
    64 ns against a 40 ns budget. Cause: VT/I_E of ~48 kOhm behind ~0.8 pF, and part of the
    rail's common-mode ramp at EP and EN turning into a difference. Fix tried: 0.8 uA an emitter
    (PG line at 1.6 uA), undone by item 43. The emitters run at 0.6 uA; their lag is in the
    README's table.

43. **Sources out of saturation at 2.85 V, -40 C.** Symptom: op bench at -40 C, source margin
    -7.6 mV at a 2.85 V rail with W = 20 halves at 0.8 uA, and still -4 / -1 / -9 mV (tt /
    ss_cold / ff_hot) with W = 25 halves. Cause: the higher current density raises VDSAT and
    VEB. W = 30 and W = 27 halves failed Magic's LU.3 (P-diffusion more than 15 um from an
    N-tap inside the quad's ring). Fix: W = 25 halves at 0.6 uA (PG line at 1.2 uA): +14 / +17
    / +9 mV.

44. **Trim segment off its strap with an odd R3.** Symptom: LVS, 4 resistors in the layout against
    3 in the schematic, two unmatched resistor ends. Cause: with 43 R3 units the chain's last strap
    falls on the top end, where a shorter trim segment does not reach. Fix: the script puts the TA
    pad on the trim segment's free end for either parity, and R3 stays at an even count (44).

45. **Cold headroom lost to a flatter trip.** Symptom: trip bench at tt, -40 C, headroom_v
    0.143 V against the 0.15 V project row, with R3 cut to 43.5 units and R1 raised to 74.3 units,
    which made the trip flat (2.937 / 2.964 / 2.939 V). Cause: the headroom at the trip is
    (R_A/R4 - 1) * dVBE - VEB of the 1x device, so every unit taken out of R3 costs ~21 mV at
    -40 C. Fix: R3 = 44 units and a 16.7 um trim, R1 unchanged: 2.923 / 2.961 / 2.951 V, headroom
    0.166 V. The tilt is left (drift ~38 mV at three temperatures).

46. **OK set by start-up at a rail between the trips.** Symptom: 1 us rise from 0 V to 2.99 V at
    tt (between the part's own 2.961 and 3.015 V trips): OKR latched high, with the first cut's
    comparator and with the new one. Cause: during the assist both sources run fully on and EP - EN
    sat at +20 mV, and the comparator came out of that state reading OK after BV rose 1.2 us after
    the assist. Fix: while BV is low a PG copy lifts EN by about I_E (EP - EN about -13 mV), so every
    start-up and starved state errs to not OK, and BV's power-on delay is ~2 us (BV at 3.8 to 4.1 us
    after a step; startup settles in 4.2 us).

47. **Release lag, three attempts.** The row ramp_release (6.3 to 6.5 us) is still missed.
    Attempt 1, bias: BV's settling delay taken off the release path and 0.54 uA an emitter;
    with the first cut's comparator the lag fell from 2.30 to 1.35 us at ss_cold and from 1.10
    to 0.88 us at tt. Attempt 2, the third comparator cut (items 31 to 33) with its mirror at
    W = L = 8 and the emitters at 0.6 uA (items 42, 43): in the sign-off run the lag is 351 /
    620 / 324 ns and the release 6.75 / 7.02 / 6.72 us (tt / ss_cold / ff_hot), the best of the
    three; the emitters take 47 / 134 / 42 ns of it. Attempt 3, the fourth cut (items 34 to 39):
    264 to 291 ns on the comparator's own bench, not adopted because it set OK between the trips
    after fast rises. What is left is the comparator: stage 1's output node (~80 to 120 fF
    behind half the pair's gm) and the latch's ~13 mV of input against a 1.4 mV/us ramp, and at
    -40 C the pair's gate-drain capacitance multiplied at EN. The release window needs the whole
    chain under ~60 ns.

48. **Ripple bench rested the rail on the troughs (bench).** Symptom: sign-off run,
    ripple.at_trip_min_pct -0.02 % at tt and -0.04 % at ff_hot (reset asserted) while the
    nominal pass stayed at 99.99 %. Cause: the ripple was a 0 to 0.2 V pulse train added to a DC
    of f, so after the 600 pulses the rail sat on the part's own falling trip f, and the
    comparator, now fast enough, tripped within the 2 us window that follows the train. Fix:
    the DC steps back to the ripple's mean (f + 0.1 V, and 3.15 V in the nominal pass) when the
    train ends.

49. **Gate netlist kept RST_N high after a sub-ns OK18 low (logic bench).** Symptom: with
    unrestricted random OK18 the gate netlist failed 63 times and the RTL never. After a low
    shorter than 1 ns that ended less than 1 ns before a rising clock edge, RST_N came back high
    at once instead of after 64 edges. Cause: the flops were still clearing when clocked (1 ns in
    the unit-delay model; the Liberty asks 0.18 to 2.5 ns of RESET_B pulse plus recovery), so
    done reloaded its own 1 and sync2 took sync1's old 1. Fix: none in the counter, because
    OKR's lows reach OK18 through the deglitch. The class runs as its own group in the logic
    bench (narrow_low_misses), outside logic.failures (review row L1).

50. **Runt on RST_N after a very short OK18 low (logic bench).** RST_N = OK AND done, so when OK
    returns before done has cleared, RST_N goes high for the clear time less the pulse width,
    then low for the 64 edges. Seen in the gate-level run, under 1 ns. Not fixed (review row L2).

51. **Logic bench sampled 9 ps after an edge (bench).** Symptom: false gate failures reported as
    "after ok rise". Cause: Icarus gives every forked copy of an automatic task the last call's
    variables. Fix: one sampler with a due time replaced the fork per edge.

52. **Model bench readings rounded to 5 digits (bench).** Symptom: the first model runs printed
    currents such as -0.00081 for -8.1000007e-4 A, which would have put tens of microvolts of
    error into ΔVBE. Cause: ngspice's `echo $&vector` formats with few digits whatever numdgt
    says. Fix: the decks write their readings with `print ... > file` after `set numdgt=12`.

53. **Model bench took minutes a corner (bench).** Symptom: the first record run spent over a
    minute a temperature in the block deck. Cause: the unit's 300-point DC sweep sat in the deck
    with every other block, so each point solved the bias and four cores. Fix: the unit sweep is
    its own deck (model/decks/unit.sp); the whole model bench now takes about 15 s a corner and
    the record 74 s for three corners.

54. **Flow timed another netlist than the one simulated (flow).** Symptom: the routed counter
    held cells (ha_1, a21oi_1) that build/navdet_seq.v does not. Cause: the flow ran its own
    synthesis of the RTL, while the logic bench and the transistor runs use the project's Yosys
    netlist. Fix: the flow places build/navdet_seq.v (SYNTH_NETLIST_FILES), proves its routed
    netlist equal to it with yosys-abc's dsec and runs the logic benches on it (review row L3).

55. **Delay gates read as latches (logic bench).** Symptom: the logic bench refused the routed
    netlist with "storage other than dfrtp: dlygate4sd3_1". Cause: the storage pattern took every
    cell whose name starts with dl, and the flow's hold repair puts in dlygate4sd3_1. Fix: dly
    cells are left out of the pattern (the kit's latches are dlx, dlr and dlclkp).

56. **Noise bench at ff_hot on a transient operating point (bench).** Symptom: the run log at
    ff_hot showed Newton, gmin and source stepping failing and "Transient op started", and at
    ss_cold source stepping. A transient point is not a DC solution: at tt without guesses it
    gave 3.06 mV of jitter against 3.04 mV on the DC solution. Cause: the fixed guesses were taken at tt, and at ff_hot the
    emitters sit 0.6 V lower, so Newton's method lost the comparator's high-impedance nodes
    (stage 4's tail went to thousands of volts). Source stepping cannot help, because it has to
    cross the rising trip, where the hysteresis folds the DC curve. Fix: the deck powers the
    circuit up in a 20 us transient, takes every net between the blocks and every comparator net
    from its end as the guess, rebuilds the circuit with them (alterparam, reset) and turns the
    transient fallback off (optran). Newton converges at once at tt, ss_cold and ff_hot. On copies
    of the comparator with twice its current, or with switched tail units added, it still did;
    a copy with a whole extra stage needed that stage's nets in the list.

57. **Model hysteresis 5.6 mV high at ff_hot (model bench).** Symptom: 64.1 mV from the model
    against 58.5 mV on the trip bench, within 1.2 mV at tt and ss_cold. Cause: the comparator
    block fed NB from a fixed 200 nA, while the reference gives 290 nA at ff and 105 C. The stage
    currents follow NB, so the block read 0.35 mV of internal hysteresis at its input instead of
    0.15 mV. Fix: blocks.sp reads the reference's NB unit current through a copy of the unit, and
    the comparator block uses it; the model now reads 58.7 mV, and its falling trip moved 1.8 mV
    towards the transistors.

58. **Model's mismatch draws: one term twice, one left out (model bench).** Symptom: the σ terms
    of the plan added to 15.3 mV, the model's draws to 25 to 28 mV, and no term of the model
    accounted for the difference. Cause: the model drew the nfet threshold twice (0.89 mV of input
    pair offset instead of the kit's 0.65 mV, checked over 900 seeds) and left out the comparator's
    mirror and later stages, and the two errors nearly cancelled. Fix: one draw, a mismatch table
    by term, and a referral run for each comparator device. The mirror is 16 mV of trip at tt.

## Fourth step: release latency, attempt 4

59. **Release lag, attempt 4: current while reset is asserted, and source followers.** The row
    ramp_release is still missed, and neither lever was adopted. Every figure here is from the
    schematic core (kit devices), run with scratch decks that were not kept: one derived from
    benches/cmplag.sp (each emitter a 43 kOhm source, 1.4 mV/us), and a whole-monitor deck that
    finds the static rising trip on a 1 mV/us pass and then ramps the rail from 2.6 to 3.2 V at
    33 mV/us, giving L from the rail at that trip to OK18. With today's comparator that deck
    reads L = 365 / 621 / 293 ns (tt / ss_cold / ff_hot).
    - Scaling every comparator stage by four (tails x4, loads /4) cut the comparator's own lag
      at tt from 289 to 73 ns, but its input hysteresis rose from 0.12 to 1.2 mV, because the
      stages left weak inversion and their gains fell from 11 / 3.6 / 3.1 to 5 / 2.3 / 2.0. At
      ss_cold the lag grew from 384 to 643 ns: the pair's drains sat 0.165 V from triode.
    - A switched boost held the gains within 10 % between the two states. It had tails switched
      by OKB, parallel loads switched with them, a stage-1 load of W = 25, L = 2.5 for cold
      headroom, a symmetric stage-1 load (the drain resistor split, its centre on the load
      gates), a full-swing stage 5 and a latch ratio of 1.0. The whole monitor read L = 163 /
      260 / 156 ns, but OKR oscillated at both trips: 392 crossings on the trip bench's slow pass
      at tt, -40 C. Cause: switching stage 1's tail steps the pair's source by the change in VGS.
      The pair's 0.64 pF of gate capacitance couples that step onto EP and EN (80 to 450 mV).
      The emitters' unequal capacitance (eight emitters on EP, one on EN) then turns the
      recovery into a differential error larger than the 2.4 mV of hysteresis at the input.
    - Boosting only stages 3 to 5 gave L = 247 / 387 / 251 ns, with stage 1 fixed at 3.2 uA and
      its load degeneration doubled to hold the offset (sigma 0.87 mV over 30 samples at tt;
      1.04 mV with the wider load alone). On a slow pass OKR still crossed 100 to 130 times at
      -40 C at every corner and 4 times at 27 C.
    - Source followers between EP/EN and the pair (NMOS W = 160, L = 4 a side, 2 uA) took the
      input lag at ss_cold from 163 to 55 ns (emitters and followers), because the pair's
      drains gain about a volt. But the followers' gain is 0.79 (body effect, measured on the
      common-mode ramp), so every offset behind them grows by 1.27. The comparator's 0.87 mV
      would become 1.10 mV before the followers' own mismatch. Holding the 1 mV row would need
      the pair and the followers at about 1,000 um2 a side, four times today's pair.
    Cause of the miss: the offset budget fixes stage 1 (the pair's area, the load's
    degeneration, stage 2's size), which leaves about 50 ns in stage 1 even at 3.2 uA. The input
    stages cannot change current at the decision without disturbing the emitters. The level
    shifter and deglitch add 32 ns against a 10 ns budget. The best figures stay those of
    attempt 2 (item 47).

60. **Clocked benches over their CPU budget (bench).** Symptom: the clean-clone CI took about 345
    CPU-min and three function runs timed out at 12 minutes. Cause: every microsecond with CLK
    running costs 650 to 900 accepted time points (about 20 at each clock edge under gear with
    trtol=1), whatever the rail does, and the function benches spaced their events 17 us apart for a
    BV delay that a brown-out no longer restarts. Looser integration was tried on a 34 us power-up
    and 2.7 V dip at tt and dropped: a 20 ns step limit released the dip 14 edges late, bypass=1
    moved the power-up release by 8 edges, and clock edges shaped by a tanh source released on the
    wrong edges and dropped RST_N with no rail event. A 10 ns limit and trtol=2 counted right but
    saved 1 % and 12 %. Fix: the settings stay (gear, trtol=1, 5 ns). The benches simulate only what
    their checks need: power-up at 2..3 us, each event 1.5 to 2.5 us after the slowest corner's
    release, 3 us plateaus, the power-down below 2.4 V in 8 us, a 5 us ripple train and trip passes
    inside 2.8 to 3.1 V. The main sequence also checks OK18 on the plateaus and in the power-down,
    where a false OK shorter than 64 edges would not reach RST_N. Left: in the clean-clone runs of
    5fa9ffd (8 cores, 167.6 CPU-min) and fbe256f (2 cores, 175.9 CPU-min) the function runs take up
    to 6.3 min against 5 a run and the ramp 25.8 CPU-min against 21 (README, CI time); the total
    stays under 180.

61. **OK for 3.8 us at a rail between the trips after a fall to 0 V, ss_cold.** Symptom:
    func_midway at ss_cold, rail 4 us at 0 V and then 1 us up to (f + r)/2: OKR and BV rose
    together 2.4 us after the rail settled and OK18 stayed high for 3.8 us. RST_N stayed low
    only because 64 edges take 6.4 us, so a rise past the rising trip during that time would
    release early. tt and ff_hot are clean. Cause: the 4 us at 0 V leave NB at 0.76 V, so the
    reference reads alive at once and the assist does not run, and PG takes about 5 us to come
    down (2.5 V when BV rose, 1.69 V 5 us later). With PG still high the replica draws no
    current, its emitter is far from the rail, and the headroom detector reads valid. BV then
    gates a comparator that reads OK until the emitters settle. Fix: a third input to BV's
    power-on delay, AG, a PG copy at 60 nA against a 25 nA NB copy, so the delay starts only once
    the emitter sources run. func_midway now also requires OK18 low on both plateaus: at
    ss_cold it fails with the old bias (midway_from_zero_ok18_low = 0) and passes with the new
    one, which leaves start-up at 4.20 / 4.32 / 4.28 us (tt / ss_cold / ff_hot).

## Fifth step: the ramp to 3.6 V

62. **VDD18 detector bench refused at tt, 3.135 V (bench).** Symptom: the first tt run of
    benches/vdd18det.sp stopped in its post with "PG switches 4 times" at VDD33 = 3.135 V, while
    3.3 to 3.6 V and the other corners read one rise and one fall. Cause: PG pulsed high for
    0.33 us at 5.0 us, with VDD33 at about 1.6 V on its 10 us rise and VDD18 still at 0 V, so the
    pulse came before the sweep and was not a threshold. Fix: the post measures the thresholds
    from the moment VDD18 passes 50 mV and prints the earlier PG rises as pg_pulses_*
    (1 at tt, 3.135 V, else 0). The 1.8 V stages that PG enables have no supply at that moment.
    The pulse itself was left as it is.

63. **Trip bench hardly cheaper with shorter passes (bench).** Symptom: with fine windows of ±10 mV
    and the coarse pass at 5 mV/us the simulated time fell from about 1,415 to 640 us, yet a run at
    ss_cold still took about 22 s against 21 s with the old deck. Cause: the time goes to the
    events, not the ramps. Stopped at nine points of a run at ss_cold, -40 C, ngspice had spent
    about 6 s on the 0 → vdd power-up (1,140 time points, rejected ones included, in the first 20
    us), about 2 s on each OKR decision and almost nothing on the ramps between them. The old deck
    powered up twice. A second hazard was found when trip_at was read for the faster pass: at 5
    mV/us trip_at's default window ahead of the crossing (4 mV's worth) was shorter than the 1 us it
    leaves out, so the coarse slope check compared a reversed interval and always passed. Fix: one
    transient. The coarse pass stops at 3.2 V, the rail's PWL is altered from the coarse trips and
    the run resumes into the fine pass, so the power-up is paid once. Run beside the old deck under
    the same load, a run takes 0.57 to 0.70 of the old CPU time. The coarse check has its own 3 us
    window, and trip_at refuses a window of 1.5 us or less. Note that ngspice-45 does not take the
    corners of an altered PWL as breakpoints, so the fine pass starts on a corner that the first PWL
    already holds.

## Fifth step: the trip over mismatch at every corner

64. **Lowest of the 30 seeds under 2.85 V at ss_cold.** Symptom: with the locked mismatch row
    at every corner, sample 23 read 2.8458 V at ss_cold (30 seeds, σ 28.5 mV), and the model's
    mean error plus 3σ missed the low edge there by 14.5 mV. Cause: the comparator's offset,
    0.90 mV in the model at about 28 mV of trip a millivolt, of which the input pair gave 0.65 mV
    and the PMOS mirror 0.59 mV. A first try with the mirror units at W = 16, L = 4 (the same
    gate area, so the same threshold spread and gate-line capacitance) and the old 150 kOhm
    raised the mirror's term from 16.2 to 19.0 mV of trip at tt: the units moved towards weak
    inversion, where gm/Id is higher. The headroom that the lower VSG frees has to go into
    degeneration. Fix: mirror units W = 32, L = 2 with 0.45 MOhm each (180 mV instead of 60 mV);
    at a 2.85 V rail, -40 C the input pair's saturation margin still rose from 54 / 35 / 72 mV to
    59 / 39 / 83 mV (tt / ss_cold / ff_hot, make op, with the larger pair below). Input pair halves W = 10 to W = 15 (480 um²
    a side), DRC and LVS clean at the same core area. The trim segment from 8 to 19 um, +10 mV.
    Model (make model-record): offset σ 0.90 to 0.64 mV at tt, trip σ 26.0 / 27.6 / 27.0 to
    19.1 / 20.5 / 19.7 mV, and mean error plus 3σ inside 2.85 to 3.05 V at -40, 27 and 105 C at
    every corner with 13.5 mV to spare (ff_hot, -40 C). Transistors: the 90 seeds span 2.884 to
    3.001 V (signoff sim ... trip --corner tt,ss_cold,ff_hot --samples 30), the offset bench reads
    0.59 mV over 30 samples. What it cost, on the ramp bench (`signoff sim signoff/navdet.toml
    ramp --corner C --samples 0`, the new 0 to 3.6 V ramp before and after): the pair's extra
    0.3 pF a side behind VT/I_E raised the emitters' lag from 47 / 134 / 42 ns to 63 / 213 /
    59 ns and the lag to OK18 from 350 / 616 / 324 ns to 418 / 796 / 383 ns, so the release
    moved from 6.75 / 7.02 / 6.72 us to 6.82 / 7.20 / 6.78 us (tt / ss_cold / ff_hot). The
    start-up bench's EP - EN settling at ss_cold went from 4.32 to 4.75 us, inside the 5 us row,
    and at the ff_hot_low crossing from 4.83 to 4.93 us (make crossings), 70 ns from the limit.
    The trim raised the trip by 10 mV at 27 C and 7.7 mV at -40 C, and the drift at tt went from
    37.8 to 40.6 mV.

65. **Release counted from an edge just before OK18's mid-level (bench).** Symptom: func_midway
    at ss_cold with the new mirror, recovery1_release_64 = 0: RST_N rose on the 63rd edge after
    OK18 crossed half of VDD18. Cause: a clock edge fell 0.16 ns before that crossing. The flops
    leave reset lower on OK18's edge and counted it. The check allowed such a coincidence only
    with the edge just after OK18 (64 or 65 edges). Fix: an edge within 1 ns before OK18's
    crossing allows 63 or 64 edges, as one within 1 ns after allows 64 or 65 (tests in
    tests/test_navmeas.py). The circuit is unchanged.

## Sixth step: the comparator drawn

66. **Comparator 220 ns slower once drawn.** Symptom: on the lag bench with the first drawing of
    navdet_cmp extracted, lag_cmp_ns read 546 / 618 / 577 ns at tt / ss_cold / ff_hot against
    325 / 418 / 317 ns on the schematic, lag_fall_ns 830 ns against 451 ns at tt, and the input
    hysteresis doubled (0.13 to 0.26 mV at tt). DRC and LVS were clean. Cause: every net ran in a
    long met3 bus of a shared channel, with the halves of each differential pair on neighbouring
    tracks and N1 and D1 between close supply shields. The extraction put 49 fF on N1, 69 fF on
    D1, 44 fF on X3 and Y3 (16.5 fF between them), 26 fF on P4 and 18 fF on D, against the
    schematic's 2 fF on N1 and D1 and nothing elsewhere. The schematic's estimated wire loads had
    covered only the nets between blocks. Adding the extracted capacitances to the schematic in
    groups (lag bench at tt) gave 70 ns for P4 and Q4, 37 ns for the stage outputs, 30 to 40 ns for
    N1 and D1, and most of the falling decision's extra for D, which a 200 nA unit pulls down.
    Fix: two layout passes (doc/design.md, section 14): the latch drawn as one cluster with P4, Q4
    and D joined on short met1 tracks, the latch moved next to stage 3, no differential pair on
    neighbouring tracks, short narrow buses for N1, D1 and the stage outputs, and the mirror's
    contacts kept to the channel end. N1 / D1 / X3 / P4 / D now carry 22.7 / 22.7 / 10.0 / 7.3 /
    4.5 fF, and lag_cmp_ns at tt is 413 ns (lag_fall_ns 572 ns). The remaining 88 ns over the
    schematic come from the wiring left and from the drawn junctions: the mirror units' drains
    and sources are 0.6·W deep as drawn, where the schematic gives 0.3·W. After the first pass
    the schematic with every extracted capacitance added read 470 ns against the extraction's
    490 ns, so the junctions and the unnamed nets were worth about 20 ns there.

67. **OK set 10 mV below the rising trip after a fast power-up.** Symptom: the clean-clone
    sign-off run with the reworked comparator layout failed the ramp bench at tt: its static
    pass powers the rail up to 10 mV below the coarse rising trip in 20 us, and OKR was already
    high there (navmeas: no rise crossing after 40 us). The schematic comparator stays low there
    and sets OK only when the rise stops 5 mV short; the drawn one set it at 10 mV and not at
    15 mV. Cause: 10 mV at the rail is only 0.35 mV at the comparator's input. When the rail
    stops rising, the common-mode slew of the pair's drains stops too, and D1, with 3.9 fF more
    wiring than N1 (22.7 against 18.8 fF), had been charged by more current; the difference
    flows through RG as a step of a few millivolts at stage 1's output, which crossed zero and
    the edge kick and the hysteresis slices then held OK. On the schematic, 5 fF added to D1 set
    OK at 10 mV short, 5 fF added to N1 did not; on the extraction, 4 fF added to N1 cleared it.
    Fix: N1's bus carried 45 um further, away from Y3, so that N1 and D1 both carry 22.7 fF
    (doc/design.md, section 14). A 20 us rise to 10 mV below the rising trip now leaves OKR low
    at tt, ss_cold and ff_hot (scratch deck of the ramp bench's power-up), and the lag bench at tt
    moved from 410 to 413 ns. The hysteresis fault (tests/faults/hysteresis_switch_gate.patch)
    now patches the layout script as well as the schematic, because the sign-off benches
    simulate the drawn comparator.

68. **Reset released between the trips after a dip that leaves the reference running.** Symptom:
    from the released state, a 5 us dip to 1.5, 2.0 or 2.5 V with a 1 us return to midway
    between the part's own trips, or to 15 mV under its rising trip, set OK on the plateau and
    released reset 64 clocks later. The new return bench (benches/func_return.sp) read OK18 at
    100 % of VDD18 in five of its six cases at tt, core and comparator extracted. Cause: the
    comparator's first stage follows the rail through its PMOS mirror. While the rail rises, the
    mirror's gate line lags, and when the rise stops the lag unwinds through the mirror into N1.
    With the pair's inputs held at -0.5 mV by ideal sources, stage 1 swung to +47 mV (about
    +5 mV at the input) within 0.2 us of the end of a 0.5 V/us rise, and OKR set (scratch lag
    deck, schematic comparator). After the deep dips the replica's headroom flag held BV low, but
    BV rose 0.03 us after the rail arrived, while stage 1 was still recovering from its starved
    state. After the 2.5 V dip BV never fell. A larger V1 delay cap alone held the deep dips and
    not the 2.5 V one. Fix: a rail-rise detector in navdet_bias (a sense cap from the filtered
    rail into a 50 nA diode, mirrored against 100 nA) empties V1 while the rail rises fast, so
    BV drops and returns through V1's delay after the rise. The first cut, with a 0.4 pF sense
    cap pulling the replica's XS flag, held all 18 cases of the return bench, but the clean-clone
    run then failed the ramp bench at tt: its 20 us power-up to 10 mV under the rising trip
    (0.15 V/us) was too slow for the detector and OK set at the end of the rise (the case of
    item 67, which the old bias also failed in a scratch run with finer time steps). The sense
    cap went to 0.8 pF, and RISE now empties V1 directly, because XS falls through only 20 nA
    and its recovery made the release after a fast recovery 2.4 us late; func_midway's record
    was extended from 61 to 63 us so that the last release falls inside it. All 18 cases hold at
    tt, ss_cold and ff_hot, and the 20 us power-up leaves OKR low at every corner.

69. **A released part reset when its rail rose fast inside its range.** Symptom: from the
    released state, with the rail never leaving 3.135 to 3.465 V, a rise of about 150 mV or more
    in 0.1 to 2 us cleared OK18 for about 1 us, and with the clock running RST_N then stays low until 64 clocks
    after OK18 returns (about 7.3 us in all). The new rise bench (benches/rise.sp, five rises from 3.2 -> 3.4 V in 0.5 us
    to 3.3 -> 3.465 V in 0.1 us) read OK18 at 0 % of VDD18 in all five cases at tt and
    ss_cold and in three at ff_hot (core and comparator extracted). Cause: the rail-rise blank
    of item 68 emptied V1 on every fast rise, whatever state the part was in; V1 low dropped
    BV, which cleared OK18 in the level shifter and preset the comparator. Every fast rise in
    the function benches started below the falling trip, where reset is due anyway, and the
    ripple bench's 5 ns halves do not pass RFLT. Fix: the blank is armed only while the part is
    not released. NREL = NAND(OKF, BV) drives an NMOS in series with XRV, so a part with OKF
    and BV high ignores the rise. OKF (after the deglitch) and not OKR arms it, so that a dip
    below the falling trip that is shorter than the deglitch, which leaves the part released,
    does not arm the blank for its return either. navdet_bias takes OKF as a new port; the
    benches that run the bias without the deglitch tie it low, which arms the blank as before.
    All five rises leave OK18 at 100 % at tt, ss_cold and ff_hot, and at the crossing corners
    ff_hot_low, ss_res_low and ff_res_high (`signoff sim signoff/navdet.toml rise --corner C
    --samples 0`, and benches/crossings.toml for the crossings). One release moved: the
    recovery from midway to the full rail in func_midway (0.32 V/us) sets OK on the rising edge,
    once the rail is past the rising trip, and the late blank used to clear it 0.15 to 0.76 us
    later, so that OK18 rose again 1.45 to 1.62 us after the rail arrived; now OK18 stays up
    from its first rise (0.15 to 0.53 us before the rail arrives) and reset releases 5.8 to
    6.2 us after the rail arrives instead of 7.8 to 8.0 us. The recovery from 2.5 V in func
    (OK18 1.80 to 2.21 us after the rail arrives) and the return bench did not move. On the
    100 us ramp, RST_N releases at the same time to 1 ns at every corner (90.801 / 90.002 /
    90.801 us), and the release figures read 6.9158 / 7.2956 / 6.8641 us before and 6.9157 /
    7.2957 / 6.8650 us after: the static rising trip they count from came out lower at ff_hot
    (3.0248 -> 3.0247 V as printed), which moves the figure by 0.9 ns; with 1 ns steps on the
    release pass it was 6.8648 -> 6.8656 us (scratch copies of the ramp deck).

70. **Reset released with the rail in the hysteresis band after a brown-out whose bottom lasted
    under about 2 us.** Symptom: from the released state, a 1 us fall to 1.5 or 2.0 V, a short
    bottom and a 1 us return to midway between the part's own trips cleared OK18 in the dip and
    set it again 0.5 to 1.8 us after the rail arrived, with the rail still in the band. The new
    short brown-out bench (benches/func_short.sp, bottoms of 0, 0.6, 1.0, 1.5 and 2.0 us) read
    OK18 at 100 % of VDD18 in four cases at tt (1.5 V with 0.6, 1.0 and 1.5 us, 2.0 V with
    1.5 us), two at ss_cold (1.5 V with 0.6 and 1.0 us) and three at ff_hot (2.0 V with 1.0, 1.5
    and 2.0 us), core and comparator extracted. Cause: the fall coupled the rail-rise detector's
    sense node RSEN through XCR from its 0.77 V rest down to -0.35 V, where its junction stopped
    it, and XRI's bias brought it back at about 0.07 V/us. A return that came sooner spent its
    coupled charge on lifting RSEN back to rest, RISE stayed at 0 V, and V1 and BV came back
    with the rail, since the reference stays alive at 1.5 to 2.0 V; the comparator's early OK
    was then taken. The arming gate of item 69 was not the cause: the bias before it gave the
    same in all seven cases run on it. The return bench held its bottom for 5 us, long enough
    for RSEN to recover, and the dip-width bench returns to the full rail. Fix: a fall clamp on
    RSEN. XCLF, an NMOS follower from the rail of the diode's size, has its gate VCL at a replica
    of RSEN's rest plus its own VGS, less n·VT·ln 8 from an 8x-wide bottom diode (XCLB, XCL1,
    XCL2); it sources the fall's current (0.9 uA in a 1.8 V/us fall) and holds RSEN within
    about 0.3 V of rest (0.5 V at ss_cold on a 1.5 V bottom, where VCL lacks headroom), so
    every return fires RISE. At rest it carries 4.4 / 3.5 / 5.5 nA (tt / ss_cold / ff_hot),
    about 4 % of the diode's current. The bench's highest OK18 from the return on went from
    100.008 / 100.011 / 100.012 % to 0.00002 / 0.00002 / 0.0002 % (`signoff sim
    signoff/navdet.toml func_short --corner C --samples 0`), and it reads at most 0.0003 % at
    ff_hot_low, ss_res_low and ff_res_high (benches/crossings.toml). In the clean-clone run of
    87c3c22 every other row held where it held before; the 100 us ramp's release read 6.916 /
    7.2955 / 6.8644 us (6.9157 / 7.2957 / 6.8650 us before), start-up 4.2968 / 4.9768 /
    4.3631 us (4.2964 / 4.9757 / 4.3611), and after a 1 us recovery from 2.5 V to the full rail
    OK18 rose 1.94 / 2.25 / 1.86 us after the rail arrived (1.89 / 2.21 / 1.80 before); those
    50 ns were not traced to a node.
