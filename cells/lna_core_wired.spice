* lna_core with the estimated wire loads, for schematic runs
* the drawn core carries its own wiring once extracted, so these loads stay out
* of the schematic that lvs reads. nets inside the stages are reached by their
* hierarchical names, and the instance lines must stay those of lna_core.spice
.include cg_stage.spice
.include cs_stage.spice
.include triode_load.spice
.include replica_loop.spice

.subckt lna_core vdd vss rfin outp outn icg ild iota iserv vb2 loopa loopb srva srvb
xcg outp rfin vb1 icg vss vg1 cg_stage
xcs outn rfin loopa vb2 vss cs_stage
xload vdd vss outp outn repcg repcs ild iserv srva srvb triode_load
xrep vdd vss vb1 vb2 repcg repcs iota loopa loopb replica_loop
xcvb vdd vb2 cap_cmim w=19u l=19u
xct outp vss cap_cmim w=2u l=2u
xda vg1 vdd dpantenna w=0.45u l=0.45u

* core nets
xwin rfin vss cparasitic c=20f ; input pin to both stages
xwop outp vss cparasitic c=15f
xwon outn vss cparasitic c=15f
xwvb vb1 vss cparasitic c=10f
xwv2 vb2 vss cparasitic c=10f

* cg stage
xwg1 vg1 vss cparasitic c=10f

* cs stage
xcbp xcs.g2 vss cparasitic c=31f ; cc bottom plate, which cap_cmim does not model
xwg2 xcs.g2 vss cparasitic c=10f

* load servo
xwg srvb vss cparasitic c=15f
xwa xload.sensea vss cparasitic c=6f
xwb xload.senseb vss cparasitic c=6f
xwt xload.tap vss cparasitic c=3f
xwf xload.first vss cparasitic c=3f
xws xload.starve vss cparasitic c=2f

* replica loop
xw1 repcg vss cparasitic c=10f
xw2 repcs vss cparasitic c=10f
xw3 loopa vss cparasitic c=10f
xw4 loopb vss cparasitic c=5f
xw5 xrep.mir vss cparasitic c=3f
xw9 xrep.amp vss cparasitic c=3f
xw6 xrep.tail vss cparasitic c=3f
xw7 xrep.cas vss cparasitic c=2f
xw8 xrep.srcg vss cparasitic c=3f
.ends
