* navdet: NAVDET top level (level only, no devices): core -> deglitch -> level shifter -> counter.
* Ports: VDD33 VDD18 VSS CLK RST_N. CLK and RST_N are in the 1.8 V domain.
* Include with it: cells/navdet_core.spice and build/navdet_seq.spice (synthesised, make seq).
.subckt navdet VDD33 VDD18 VSS CLK RST_N
Xcore VDD33 VSS OKR BV navdet_core
Cw_okr OKR VSS 5f   $ wire load, estimated: 50 um from the comparator to the deglitch
Xdg VDD33 VSS OKR OKF navdet_deglitch
Cw_bv BV VSS 10f    $ wire load, estimated: 100 um from the bias core to the level shifter
Xls VDD33 VDD18 VSS OKF BV OK18 navdet_ls
Cw_ok18 OK18 VSS 10f  $ wire load, estimated: 100 um from the level shifter to the counter
Xseq VDD18 VSS CLK OK18 RST_N navdet_seq
.ends navdet
