* NAVDET drift bench: falling trip of the whole circuit (navdet, CLK low) at seven temperatures
* from -40 to 105 C in one deck. At each temperature one transient: the rail ramps 0 -> vdd in
* 20 us, holds, goes to 3.1 V in 5 us (above every trip) and then falls at 1 mV/us to 2.70 V; the
* falling trip is the rail at OKR's fall. At 1 mV/us the comparator's lag moves the trip by well
* under 0.2 mV (the trip bench prints the difference to its 0.1 mV/us pass as rate_shift_mv).
* Post: navmeas.py drift prints trip_drift_mv (highest minus lowest) and each temperature's trip.
.include cells/navdet.spice
.include build/navdet_seq.spice
.param t18on = 0 tclk = 1
.csparam tstop = 440u
Vrail vrail_src 0 PWL(0 0 20u {vdd} 30u {vdd} 35u {3.1 + 0} 435u {2.7 + 0} 440u {2.7 + 0})
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
foreach t -40 -15 10 27 50 80 105
  option temp=$t
  save v(vdd33) v(xdut.okr)
  tran 0.1u $&tstop 0 1u
  set fn = drift_t$t
  wrdata $fn v(vdd33) v(xdut.okr)
  destroy all
end
.endc
.end
