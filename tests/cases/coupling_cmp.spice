* navdet_cmp, a hand-written extraction for the coupling table
.subckt navdet_cmp VDD33 VSS D1 N1 NT NB BV HTAP MTAP OKR
X0 N1 D1 S4A VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2
C0 OKR N1 0.4f
C1 D1 OKR 0.1e-15
C2 N1 Q4 2.0e-16
C3 Q4 N1 1.0e-16
C4 okb D1 0.25f
C5 D N1 0
C6 N5 VSS 3f
C7 P4 VSS 1f
C8 BVB D1 0.7f
C9 N1 VSS 5f
.ends navdet_cmp
.subckt other N1 OKR
C0 N1 OKR 9f
.ends other
