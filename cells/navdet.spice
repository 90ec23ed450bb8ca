* navdet: NAVDET top level
.subckt navdet VDD33 VDD18 VSS CLK RST_N
Xcore VDD33 VSS PG HTAP TA VM MB EP EN EB DP DN NT navdet_core
Xbias VDD33 VSS PG VM MB MTAP EB EN NB BV OKF navdet_bias
Xcmp VDD33 VSS DP DN NT NB BV HTAP MTAP OKR navdet_cmp
Cw_dp DP VSS 2f     $ wire load, estimated: 20 um, pair to mirror
Cw_dn DN VSS 2f     $ wire load, estimated: 20 um, pair to mirror
Cw_htap HTAP VSS 5f $ wire load, estimated: 50 um, switch to the string
Cw_mtap MTAP VSS 5f $ wire load, estimated: 50 um, switch to the multiplier
Cw_okr OKR VSS 5f   $ wire load, estimated: 50 um
Xdg VDD33 VSS OKR OKF navdet_deglitch
Cw_bv BV VSS 10f    $ wire load, estimated: 100 um
Xls VDD33 VDD18 VSS OKF BV OK18 navdet_ls
Cw_ok18 OK18 VSS 10f  $ wire load, estimated: 100 um
Xseq VDD18 VSS CLK OK18 RST_N navdet_seq
.ends navdet
