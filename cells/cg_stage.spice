* cg_stage
.subckt cg_stage outp rfin vb1 icg vss
xm1 outp vb1 rfin vss sg13_lv_nmos w=100u l=0.2u ng=20 rfmode=1 ; gm1' about 16 mS at 1 mA, l=0.2u for output resistance
xrb rfin vss vss rppd w=4u l=4.3u b=0 ; 300 ohm, sets the source at 0.3 V

* vb1 reference
xm1r icg icg srep vss sg13_lv_nmos w=10u l=0.2u ng=2 ; M1/10 at icg = I1/10
xrbr srep vss vss rppd w=0.4u l=4.3u b=0 ; 10 Rb
xrf icg vb1 vss rhigh w=0.5u l=2u b=0 ; isolates the diode from the rf gate
xcb vb1 vss cap_cmim w=30u l=30u ; rf ground for the M1 gate, 1.35 pF
.ends
