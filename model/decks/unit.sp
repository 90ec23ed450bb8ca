* model blocks: one W3p40 unit's VEB and base current against emitter current
* Included after the kit header, the cells, .param vmb (the multiplier's base at the trip) and a
* list variable temps. Every core node sits on uvm but MB, so only the four multiplier units
* conduct; their collectors are VSS and their bases sit at the trip's MB voltage.
Vumb umb 0 {vmb}
Vueb uvm umb 0.6
Xunit uvm 0 uvm uvm uvm uvm umb uvm uvm uvm 0 0 0 navdet_core

.options reltol=1e-6 abstol=1e-15
.control
set wr_singlescale
set wr_vecnames
foreach t $temps
  option temp=$t
  dc vueb 0.35 0.95 0.002
  set fn = unit_t{$t}.dat
  wrdata $fn i(vueb) i(vumb)
  destroy all
end
echo "unit done"
.endc
