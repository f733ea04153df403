* cg_stage
.subckt cg_stage outp rfin vb1 icg vss
xm1 outp vg1 rfin vss sg13_lv_nmos w=100u l=0.2u ng=20 rfmode=1 ; gm1' about 14 mS at 1 mA, l=0.2u for output resistance
xrb rfin vss vss rppd w=4u l=4.3u b=0 ; 300 ohm, sets the source at 0.3 V

* vb1 reference
xm1r icg icg srep vss sg13_lv_nmos w=10u l=0.2u ng=2 ; M1/10 at icg = I1/10
xrbr srep vss vss rppd w=0.4u l=4.3u b=0 ; 10 Rb
xrf icg vb1 vss rhigh w=0.5u l=20u b=0 ; about 55 kohm, with xcb a 1 MHz filter against supply ripple from the icg mirror
xcb vb1 vss cap_cmim w=36u l=36u ; 2 pF, holds vb1 against the drain-gate coupling of M2c and the replicas

* M1 gate
xrg vb1 vg1 vss rhigh w=0.5u l=20u b=0 ; second filter section, so M1 sees only its own drain-gate coupling
xwg1 vg1 vss cparasitic c=5f ; gate wiring of M1
xcg vg1 vss cap_cmim w=52u l=52u ; 4 pF, rf ground for the M1 gate
.ends
