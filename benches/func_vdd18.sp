* NAVDET function bench: VDD18 arriving last and dipping (review case 1)
* Whole circuit with the counter. VDD33 rises first (0 -> vdd in 10 us); VDD18 and CLK stay at
* 0 until 12 us, VDD18 then rises to vdd18 in 20 us, and dips to 0.9 V at 38..48 us with the
* rail up. Reset must stay low until the 64th edge after OK18 rises, both times.
* Post: navmeas.py func_vdd18 prints sequence_ok, failed_checks and a 0/1 figure a check.
.include cells/navdet.spice
.include build/navdet_seq.spice
Vrail vrail_src 0 PWL(0 0 10u {vdd} 56u {vdd})
Rrail vrail_src VDD33 1
Vdd18 vdd18_src 0 PWL(0 0 12u 0 32u {vdd18} 38u {vdd18} 40u {0.9 + 0} 42u {0.9 + 0}
+ 48u {vdd18} 56u {vdd18})
Rdd18 vdd18_src VDD18 1
Vclk clk_src 0 PULSE(0 {vdd18} 12u 1n 1n 49n 100n)
Rclk clk_src CLK 50
Xdut VDD33 VDD18 0 CLK RST_N navdet
Crst RST_N 0 20f
Xload RST_N 0 0 VDD18 VDD18 rst_load sky130_fd_sc_hd__inv_1
.options method=gear klu trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
tran 1n 56u 0 5n
wrdata func_vdd18.dat v(vdd33) v(rst_n) v(vdd18) v(xdut.ok18) v(clk)
.endc
.end
