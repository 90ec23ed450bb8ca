* NAVDET ripple bench: the specification's 200 mVpp 100 MHz square ripple on a 3.15 V rail
.include cells/navdet.spice
.include build/navdet_seq.spice
* 0 -> 3.15 V at 2..3 us, release by 13 us, then from 15 us to 20 us the ripple (0.5 ns edges)
* centred on 3.15 V through 1 ohm. The PWL sits 0.1 V under the mean while the pulse train runs
* and returns to the mean after it, so the rail never rests on the troughs.
.param t18on = 0 tclk = 0
.param vdc = {3.15 + 0}
Vr1 vrail_src r2 PWL(0 0 2u 0 3u {vdc} 15u {vdc} 15.0005u {vdc - 0.1} 20u {vdc - 0.1}
+ 20.0005u {vdc} 22u {vdc})
Vp1 r2 0 PULSE(0 0.2 15u 0.5n 0.5n 4.5n 10n 500)
.include benches/fixture.spi
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(rst_n) v(vdd18)
tran 0.5n 22u 0 5n
wrdata ripple_nom.dat v(vdd33) v(rst_n) v(vdd18)
.endc
.end
