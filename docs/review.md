# NAVDET review table

Each serious finding of the plan review (F1 to F10) and of the second review (cases 1 to 4,
doc/design_review.rst), with the bench and figure that shows it and its status now. Figures are
from the schematic (kit devices, junction areas, estimated wire loads), from the `make test` run
named in the README's results table, except the coeffs figures (`signoff sim
signoff/navdet.toml coeffs --corner tt`) and the offset bench's single tt figures (`signoff sim
signoff/navdet.toml offset --corner tt --samples 0`); nothing is extracted yet. "met" means shown at the corners named,
not over mismatch unless said.

| # | finding | bench: figure | status now |
|---|---|---|---|
| F1 | release comes late | ramp: lag_ns, release_us (row ramp_release) | **missed**: lag 1.10 us (tt), 2.30 us (ss_cold), 0.92 us (ff_hot); release_us 7.50 / 8.70 / 7.32 us against 6.3 to 6.5. The comparator's input RC (~0.7 pF per input behind ~320 kOhm) and its integrating third stage take the time (docs/failures.md 7, 8). Pending. |
| F2 | a starved pair reads OK at a partial rail | func: plateaus_low (1.0, 1.5, 2.0, 2.4, 2.7 V, CLK running); row function | met at tt, ss_cold, ff_hot; BV holds OKR low until the replica has headroom (~1.95 V at tt) |
| F3 | a fast deep dip freezes OK | func: fall12_assert, fall10_assert (1 us falls to 1.2 and 1.0 V) | met at tt, ss_cold, ff_hot (assert within 5 us); BV in series with the level shifter's pull-down. The level shifter's hand-over point is ~1.05 V of gate drive, not the planned 2.3 V (a square-law stack cannot lose at 2.3 V at ff_hot and win at 2.85 V at ss_cold); the deep falls rely on BV |
| F4 | no headroom at -40 C | trip: headroom_v (project row cold_headroom, >= 0.15 V) | met: 0.22 V at -40 C (tt and ss_cold) at the part's own falling trip (~2.93 V); at the lowest legal trip, 2.85 V, it would be ~0.15 V |
| F5 | multiplier base current moves the trip across process | coeffs: ib1r1_mv, ir2_over_ib1; trip at ss_cold / ff_hot, 27 C, against tt | met: I_R2/I_B1 = 16.4 at 27 C (30.7 at -40, 10.9 at 105 C); falling trip at 27 C: 2.952 (ss_cold) / 2.958 (tt) / 2.964 V (ff_hot), inside +-20 mV |
| F6 | the 5T output cannot drive a plain inverter | offset: vos_mv (systematic), iq_ua | met at tt: vos -0.003 mV without mismatch, 2.2 uA; the 5T is followed by gain stages and a PMOS-on-sink inverter |
| F7 | hysteresis margin, switch sense, partial snap | trip: hysteresis_mv at -40 / 27 / 105 C (row hysteresis); trip: chatter; trip: rate_shift_mv | hysteresis met: 53.7 / 55.0 / 55.8 mV (tt); switch sense right. **Open**: OKR bounces within ~1 us of each trip (chatter 2 to 6 extra crossings) and the two ramp rates differ by 2 to 3.5 mV (the comparator's lag at 1 mV/us), not the 1 mV asked |
| F8 | start-up slewed by sub-uA currents | startup: settle_us (row startup) | **missed**: 6.9 / 7.3 / 6.8 us (tt / ss_cold / ff_hot) against 5 us. The analog nodes settle by ~4.5 us; BV then withholds OK until the comparator's own bias has settled (case 2), which sets the figure. Pending |
| F9 | runt pulses on OK18 at the deglitch edge | func: dip200ns..dip320ns_clean, no_runt_ok18, no_runt_rst_n | met at tt, ss_cold, ff_hot: each dip either rejected or a clean assert and a release on the 64th edge |
| F10 | the ripple bench cannot see a legal +100 mV part | ripple: at_trip_min_pct (project row ripple_at_own_trip) | met: 99.99 % (tt, ss_cold, ff_hot) |
| 1 | VDD18 after the rail | func: vdd18_last_low, vdd18_dip_low (project rows vdd18_last, vdd18_dip) | met at tt, ss_cold, ff_hot |
| 2 | a start-up error latches OK between the trips | func: midway_from_zero_low, midway_after_brownout_low (project rows) | met at tt, ss_cold, ff_hot after two fixes: the assist now holds ~1 us, and BV waits ~5 us and presets the comparator to "not OK" (the first run failed: docs/failures.md 22) |
| 3 | release judged at one clock phase | ramp: release_us = the phase extreme farthest from 6.4 us | measurement fixed; the row is missed (F1) |
| 4 | acceptance rows never on the extracted core | — | not built yet: the core is not drawn (signoff/pending: core_extracted_rows) |

Other things seen and left open: trip drift 32.5 mV of curvature (tt), inside the 60 mV row and
outside the 30 mV stretch row; noise.trip_jitter_est_mv 4.5 mV rms (tt; 2.5 ss_cold, 5.2 ff_hot),
an estimate from .noise without the comparator's own noise, whose operating point signoff notes
as converged by the transient fallback.
The falling trip over the 30-sample mismatch run (tt) spans 2.876 to 3.030 V with a sigma of
33 mV, inside the row but twice the 16 mV budget: the comparator's 0.90 mV offset sigma, scaled by
the string ratio (~25), is most of it.
