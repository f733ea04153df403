* lna_core
.subckt lna_core vdd vss rfin outp outn icg ild iota loopa loopb
xcg outp rfin vb1 icg vss cg_stage
xcs outn rfin loopa vb1 vss cs_stage
xload vdd vss outp outn repcg repcs ild triode_load
xrep vdd vss vb1 repcg repcs iota loopa loopb replica_loop

* estimated wire loads
xwin rfin vss cparasitic c=20f ; input pin to both stages
xwop outp vss cparasitic c=15f
xwon outn vss cparasitic c=15f
xwvb vb1 vss cparasitic c=10f
.ends
