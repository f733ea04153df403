* lna_core
.include cg_stage.spice
.include cs_stage.spice
.include triode_load.spice
.include replica_loop.spice

.subckt lna_core vdd vss rfin outp outn icg ild iota iserv vb2 loopa loopb srva srvb
xcg outp rfin vb1 icg vss vg1 cg_stage
xcs outn rfin loopa vb2 vss cs_stage
xload vdd vss outp outn repcg repcs ild iserv srva srvb triode_load
xrep vdd vss vb1 vb2 repcg repcs iota loopa loopb replica_loop

* cascode gate
xcvb vdd vb2 cap_cmim w=19u l=19u ; 0.55 pF to vdd, so vb2 carries about a quarter of the supply ripple and OUTN's supply gain falls to OUTP's

* phase trim on outp: the kit generator's smallest MIM, about 7 fF with its plates'
* edges. it delays outp by about 0.9 deg at 4 GHz at every corner for 0.15 dB of
* balance, so that the phase on the rc extraction at ss_hot_bcs, which stood within
* 0.2 deg of 190 and moves by 0.25 deg between extractions, keeps a margin
xct outp vss cap_cmim w=2u l=2u

* antenna diode on the M1 gate
* the xcg plates put 301 um2 of TopMetal1 on each um2 of M1 gate, against 200 without a
* diode (kit rule Ant.b). the generator's smallest, 0.45 um square, in the load array's
* well: about 0.2 fF on vg1, and reverse biased by vdd - vg1. the p+ diode, because the
* kit's n+ diode (dantenna) steps its reverse current at 3 n vt with a 0.7 us transit
* time, and ngspice transients stall as vg1 passes 78 mV on the way up
xda vg1 vdd dpantenna w=0.45u l=0.45u

.ends
