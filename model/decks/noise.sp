* model blocks: the rms noise at EP - EN of bias, core and comparator at vdd, from .noise
* Included after the kit header and the cells. The operating point and its guess are those of
* benches/noise.sp (the OK state, switches closed as at the falling trip). The model refers this
* noise to the rail through its own dVs/dVos: an estimate from .noise, not a transient run.
Vrail rail 0 dc {vdd} ac 1
Rrail rail VDD33 1
Xcore VDD33 0 pg htap ta vm mb ep en eb dp dn nt navdet_core
Xbias VDD33 0 pg vm mb mtap eb en nb bv navdet_bias
Xcmp VDD33 0 dp dn nt nb bv htap mtap okr navdet_cmp
Cl okr 0 5f   $ deglitch input and wire, estimated
* the OK state with the reference running, the assist off and BV's logic settled, from a
* transient at tt: a guess close enough that Newton's method converges without the transient
* fallback
.nodeset v(xcmp.bvb)=0 v(xcmp.d)={vdd} v(xcmp.d5)={vdd - 1.022} v(xcmp.n5)=0.908
+ v(xcmp.nt2)=0.927 v(xcmp.nt3)={vdd - 1.508} v(xcmp.nt4)={vdd - 1.463} v(xcmp.nt5)=0.905
+ v(xcmp.nx)=0 v(xcmp.okb)=0 v(xcmp.p4)={vdd} v(xcmp.q4)={vdd - 1.270}
+ v(xcmp.s3a)={vdd - 0.071} v(xcmp.s3b)={vdd - 0.071} v(xcmp.s4a)={vdd - 0.071}
+ v(xcmp.s4b)={vdd - 0.071} v(xcmp.x2)={vdd - 0.067} v(xcmp.x3)={vdd} v(xcmp.y2)={vdd - 0.462}
+ v(xcmp.y3)={vdd - 0.401} v(dp)={vdd - 1.262} v(dn)={vdd - 1.145} v(nt)=1.164
+ v(xbias.pr)={vdd - 1.104} v(pg)={vdd - 1.130} v(ep)={vdd - 0.855} v(en)={vdd - 0.867}
+ v(eb)={vdd - 0.854} v(nb)=0.816 v(ta)=1.831 v(vm)=1.764 v(mb)=1.094 v(htap)={vdd} v(mtap)=0
+ v(xbias.g1)={vdd - 1.081} v(xbias.xs)=0 v(xbias.v1)={vdd} v(xbias.w1)=0 v(xbias.c)={vdd}
+ v(xbias.j1)=0 v(xbias.t)={vdd} v(xbias.td)={vdd} v(xbias.su)=0 v(xbias.sua)=0.011
+ v(xbias.a1)={vdd} v(xbias.al)={vdd - 0.027} v(xbias.d)=0 v(xbias.sub)={vdd}
+ v(xbias.enl)={vdd} v(okr)={vdd} v(bv)={vdd}
* more Newton iterations from the guess, and a 1 TOhm shunt on every node: with both the
* operating point converges without the transient fallback (3 pA of leakage at most)
.options itl1=500 rshunt=1e12
.control
set numdgt=12
op
let okr_v = v(okr)
let bv_v = v(bv)
* the figure only from the OK state with BV high
if okr_v > 1.5
  if bv_v > 1.5
    noise v(ep,en) Vrail dec 20 10 10meg
    setplot noise2
    let noise_ep_en = onoise_total
    let noise_rail = inoise_total
    print noise_ep_en noise_rail > noise.txt
  end
end
.endc
