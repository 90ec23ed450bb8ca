* NAVDET vdd18det bench: the level shifter's VDD18 detector thresholds against VDD33
* navdet_ls alone, IN and BV high. VDD33 comes up first and holds, then VDD18 sweeps 0 -> 2 -> 0 V
* through 1 ohm at 10 mV/us; the thresholds are VDD18 where PG (the detector's Schmitt output)
* rises and falls. One transient for each VDD33 from 3.135 to 3.6 V.
.param v33 = {3.3 + 0}
.csparam tstop = 440u

Vrail vrail_src 0 PWL(0 0 10u {v33})
Rrail vrail_src VDD33 1
Vdd18 vdd18_src 0 PWL(0 0 20u 0 220u {2.0 + 0} 420u 0 440u 0)
Rdd18 vdd18_src VDD18 1
Xdut VDD33 VDD18 0 VDD33 VDD33 OUT navdet_ls
Cout OUT 0 20f

.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
foreach v 3.135 3.3 3.465 3.6
  alterparam v33 = $v
  reset
  save v(vdd33) v(vdd18) v(xdut.pg)
  tran 0.1u $&tstop 0 0.1u
  set fn = vdd18det_$v
  wrdata $fn v(vdd33) v(vdd18) v(xdut.pg)
  destroy all
end
.endc
.end
