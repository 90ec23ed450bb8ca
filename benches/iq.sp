* NAVDET iq bench (navdet + counter on kit cells, CLK at 10 MHz): the rail ramps 0 -> vdd at
* 2..3 us, reset releases by 13 us, and the rail and VDD18 currents are averaged over 20 to 30 us
* (a whole number of clock periods, 7 us after release). Figures: rail_ua (from the 3.3 V rail)
* and vdd18_ua (1.8 V domain with the clock running; reported, not locked).
.include cells/navdet.spice
.include build/navdet_seq.spice
.param t18on = 0 tclk = 0
Vrail vrail_src 0 PWL(0 0 2u 0 3u {vdd} 30u {vdd})
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
save v(rst_n) i(vrail) i(vdd18)
tran 1n 30u 0 5n
meas tran trel when v(rst_n)=0.9 rise=1
meas tran irail avg i(vrail) from=20u to=30u
meas tran i18 avg i(vdd18) from=20u to=30u
let rail_ua = -1e6*irail
let vdd18_ua = -1e6*i18
* no figure unless reset had released well before the averaging window
if trel < 15u
  echo "rail_ua = $&rail_ua"
  echo "vdd18_ua = $&vdd18_ua"
else
  echo "iq: reset released at $&trel s, too late for the averaging window"
end
.endc
.end
