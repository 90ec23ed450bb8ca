* model blocks: operating-point characterisation of navdet_core and navdet_bias for the trip model
* Included by the deck that model/bench.py writes, after the kit header, the cells and
* .param vrail vta vvm vmb vmt vep (the node voltages at the trip, from the model's last pass)
* and a list variable temps (temperatures to loop over, set in .control). Port order of navdet_core:
* VDD33 VSS PG HTAP TA VM MB EP EN EB DP DN NT; of navdet_bias: VDD33 VSS PG VM MB MTAP EB EN NB BV OKF (OKF low here: not released).

* emitter sources: the reference running at the rail, every PNP held at VEB = 0
* Vdpg lets the bench shift the sources' gate line by 1 mV for their gm/Id.
Vsrail srail 0 {vrail}
Xsbias srail 0 spg 0 0 0 seb sen snb sbv 0 navdet_bias
Vdpg spg spgc 0
Xsrc srail 0 spgc ste ste ste ste sep sen seb 0 0 0 navdet_core
Vste ste 0 {vep}
Vsep sep 0 {vep}
Vsen sen 0 {vep}
Vseb seb 0 {vep}

* a copy of the NB unit at the reference's own gate and drain voltage, for the comparator block
XNBU nbd snb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
Enbu nbe 0 snb 0 1
Vnbu nbe nbd 0

* pair: bases on TA and VM, each side fed with the current its own sources gave above
Vprail prail 0 {vrail}
Xpair prail 0 prail prail pta pvm pvm pep pen pta 0 0 0 navdet_core
Vpta pta 0 {vta}
Vpvm pvm 0 {vvm}
Fpep 0 pep Vsep 1
Fpen 0 pen Vsen 1

* string of the core: every PNP at VEB = 0, each node held at its trip voltage
Vttop ttop 0 {vrail + 0.03}
Vth th 0 {vrail}
Vtta tta 0 {vta}
Vtvm tvm 0 {vvm}
Xstr ttop 0 ttop th tta tvm tvm tta tvm tta 0 0 0 navdet_core

* multiplier resistors of the bias, its supply off
Vbvm bvm 0 {vvm}
Vbmb bmb 0 {vmb}
Vbmt bmt 0 {vmt}
Xres 0 0 0 bvm bmb bmt 0 0 0 0 0 navdet_bias

.options reltol=1e-6 abstol=1e-15 itl1=500
.control
set numdgt=12
foreach t $temps
  option temp=$t
  alter vdpg dc = 0
  op
  let veb_8x = v(pep) - v(pta)
  let veb_1x = v(pen) - v(pvm)
  set fn = blocks_op_t{$t}.txt
  print v(sbv) i(vsep) i(vsen) i(vseb) veb_8x veb_1x i(vttop) i(vth) i(vtvm) i(vbvm) i(vbmb) i(vbmt) i(vnbu) > $fn
  alter vdpg dc = 1m
  op
  let i_sep_pg = i(vsep)
  let i_sen_pg = i(vsen)
  print i_sep_pg i_sen_pg >> $fn
  destroy all
end
echo "blocks done"
.endc
