* lna_core
.include cg_stage.spice
.include cs_stage.spice
.include triode_load.spice
.include replica_loop.spice

.subckt lna_core vdd vss rfin outp outn icg ild iota iserv vb2 loopa loopb srva srvb
xcg outp rfin vb1 icg vss cg_stage
xcs outn rfin loopa vb2 vss cs_stage
xload vdd vss outp outn repcg repcs ild iserv srva srvb triode_load
xrep vdd vss vb1 vb2 repcg repcs iota loopa loopb replica_loop

* cascode gate
xcvb vdd vb2 cap_cmim w=19u l=19u ; 0.55 pF to vdd, so vb2 carries about a quarter of the supply ripple and OUTN's supply gain falls to OUTP's

.ends
