* NAVDET bench fixture, included by the top-level decks (not a deck itself).
* The deck defines the rail source "Vrail vrail_src 0 ..." and ".param t18on" (VDD18 ramp start).
* Rail through the specification's 1 ohm; VDD18 through 1 ohm, ramping from 0 V in 2 us;
* CLK from a 1.8 V-domain driver through 50 ohm with 1 ns edges (started by .param tclk; a deck
* that holds CLK low sets tclk past its end); RST_N drives 20 fF and an hd inverter.
Rrail vrail_src VDD33 1
Vdd18 vdd18_src 0 PWL(0 0 {t18on} 0 {t18on + 2u} {vdd18})
Rdd18 vdd18_src VDD18 1
Vclk clk_src 0 PULSE(0 {vdd18} {tclk} 1n 1n 49n 100n)
Rclk clk_src CLK 50
Xdut VDD33 VDD18 0 CLK RST_N navdet
Crst RST_N 0 20f
Xload RST_N 0 0 VDD18 VDD18 rst_load sky130_fd_sc_hd__inv_1
