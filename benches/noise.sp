* NAVDET noise bench (navdet_core): trip-point jitter, an estimate from .noise, not a transient
* noise run (ngspice's devices are silent in transient). At the rail {vdd}, above the rising
* trip, the core's operating point is unique (OK state, switches closed as at the falling trip);
* .noise refers the noise at the comparator's inputs (EP - EN: string resistors, the PNP pair,
* the emitter sources and the reference) to the rail source, integrated from 10 Hz to 10 MHz
* (above the comparator's bandwidth). Taken at vdd, not at the trip itself: the gain from the
* rail to EP - EN is the string ratio in both places. Not in this figure: the comparator's own
* input noise. KLU is not used here (it breaks .noise).
* Figure: trip_jitter_est_mv (rms, rail-referred).
Vrail rail 0 dc {vdd} ac 1
Rrail rail VDD33 1
Xcore VDD33 0 pg htap ta vm mb ep en eb dp dn nt navdet_core
Xbias VDD33 0 pg vm mb mtap eb nb bv navdet_bias
Xcmp VDD33 0 dp dn nt nb bv htap mtap okr navdet_cmp
Cl okr 0 5f   $ deglitch input and wire, estimated
.nodeset v(okr)={vdd} v(bv)={vdd}
.control
op
let okr_v = v(okr)
let bv_v = v(bv)
* the figure only from the OK state with BV high
if okr_v > 1.5
  if bv_v > 1.5
    noise v(ep,en) Vrail dec 20 10 10meg
    setplot noise2
    let jit = 1000*inoise_total
    echo "trip_jitter_est_mv = $&jit"
  end
end
.endc
.end
