* NAVDET noise bench (navdet_core): trip-point jitter, an estimate from .noise, not a transient
* noise run (ngspice's devices are silent in transient). At the rail {vdd}, above the rising
* trip, the core's operating point is unique (OK state, switches closed as at the falling trip);
* .noise refers the noise at the comparator's inputs (EP - EN: string resistors, the PNP pair,
* the emitter sources and the reference) to the rail source, integrated from 10 Hz to 10 MHz
* (above the comparator's bandwidth). Taken at vdd, not at the trip itself: the gain from the
* rail to EP - EN is the string ratio in both places. Not in this figure: the comparator's own
* input noise. KLU is not used here (it breaks .noise).
* Figure: trip_jitter_est_mv (rms, rail-referred).
Vrail rail 0 dc {vdd} ac 1 pwl(0 0 5u {vdd})
Rrail rail VDD33 1
Xcore VDD33 0 pg htap ta vm mb ep en eb dp dn nt navdet_core
Xbias VDD33 0 pg vm mb mtap eb en nb bv 0 navdet_bias   $ OKF low: not released, the rise blank armed as at power-up
Xcmp VDD33 0 dp dn nt nb bv htap mtap okr navdet_cmp
Cw_dp dp 0 2f      $ wire loads between the blocks, estimated as in cells/navdet.spice
Cw_dn dn 0 2f
Cw_htap htap 0 5f
Cw_mtap mtap 0 5f
Cl okr 0 5f   $ deglitch input and wire, estimated

* operating-point guesses, filled in from the power-up below
* Newton's method converges from a guess on every net of the comparator's chain and on the nets
* between the blocks. A guess that is left out, or taken from another corner, sends the chain's
* high-impedance nodes astray, and ngspice then settles on a transient operating point that is
* not a DC solution. A comparator net not in the cmp list starts from ngspice's default; one that
* no longer exists fails the run where its guess is read.
.param g_pg=0 g_htap=0 g_ta=0 g_vm=0 g_mb=0 g_ep=0 g_en=0 g_eb=0 g_dp=0 g_dn=0 g_nt=0 g_nb=0
+ g_bv=0 g_mtap=0 g_okr=0
.param c_s3a=0 c_s3b=0 c_s4a=0 c_s4b=0 c_nt2=0 c_y2=0 c_x2=0 c_nt3=0 c_y3=0 c_x3=0 c_nt4=0
+ c_p4=0 c_q4=0 c_bvb=0 c_nt5=0 c_d5=0 c_n5=0 c_d=0 c_okb=0 c_nx=0
.nodeset v(pg)={g_pg} v(htap)={g_htap} v(ta)={g_ta} v(vm)={g_vm} v(mb)={g_mb} v(ep)={g_ep}
+ v(en)={g_en} v(eb)={g_eb} v(dp)={g_dp} v(dn)={g_dn} v(nt)={g_nt} v(nb)={g_nb} v(bv)={g_bv}
+ v(mtap)={g_mtap} v(okr)={g_okr}
.nodeset v(xcmp.s3a)={c_s3a} v(xcmp.s3b)={c_s3b} v(xcmp.s4a)={c_s4a} v(xcmp.s4b)={c_s4b}
+ v(xcmp.nt2)={c_nt2} v(xcmp.y2)={c_y2} v(xcmp.x2)={c_x2} v(xcmp.nt3)={c_nt3} v(xcmp.y3)={c_y3}
+ v(xcmp.x3)={c_x3} v(xcmp.nt4)={c_nt4} v(xcmp.p4)={c_p4} v(xcmp.q4)={c_q4}
+ v(xcmp.bvb)={c_bvb} v(xcmp.nt5)={c_nt5} v(xcmp.d5)={c_d5} v(xcmp.n5)={c_n5} v(xcmp.d)={c_d}
+ v(xcmp.okb)={c_okb} v(xcmp.nx)={c_nx}
.options itl1=500
.control
set deck_nets = ( pg htap ta vm mb ep en eb dp dn nt nb bv mtap okr )
set cmp_nets = ( s3a s3b s4a s4b nt2 y2 x2 nt3 y3 x3 nt4 p4 q4 bvb nt5 d5 n5 d okb nx )

* power-up: rail 0 to vdd in 5 us, then 15 us for start-up, BV and the timers
tran 10n 20u
let last = length(time) - 1
foreach net $deck_nets
  let guess = v($net)[last]
  alterparam g_$net = $&guess
end
foreach net $cmp_nets
  let guess = v(xcmp.$net)[last]
  alterparam c_$net = $&guess
end
destroy all

* DC operating point from those guesses
* reset rebuilds the circuit with the new guesses and drops optran's settings, so optran comes
* after it. optran 1 1 1 0 0 0 keeps Newton, gmin and source stepping and turns the transient
* fallback off: a failed operating point ends the run without a figure.
reset
optran 1 1 1 0 0 0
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
