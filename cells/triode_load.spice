* triode_load
.subckt triode_load vdd vss outp outn repcg repcs ild iserv srva srvb

* main loads, twelve and thirty 2 um units (R2 = R1/2.5), one unit an instance
* the mismatch model draws one length error for each instance, so the arrays are
* built of single units, as they are drawn, for their errors to average
xl1 outp srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl1_2 outp srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl1_3 outp srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl1_4 outp srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl1_5 outp srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl1_6 outp srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl1_7 outp srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl1_8 outp srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl1_9 outp srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl1_10 outp srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl1_11 outp srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl1_12 outp srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_2 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_3 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_4 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_5 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_6 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_7 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_8 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_9 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_10 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_11 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_12 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_13 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_14 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_15 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_16 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_17 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_18 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_19 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_20 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_21 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_22 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_23 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_24 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_25 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_26 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_27 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_28 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_29 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2_30 outn srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* replica loads, twelve and thirty-one units, one unit an instance
* the replica ratio is 2.58 against the main 2.5, so the cs stage runs 3 percent
* above the load ratio. that centres the balance of the drawn core over the corners
xlr1 repcg srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr1_2 repcg srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr1_3 repcg srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr1_4 repcg srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr1_5 repcg srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr1_6 repcg srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr1_7 repcg srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr1_8 repcg srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr1_9 repcg srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr1_10 repcg srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr1_11 repcg srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr1_12 repcg srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_2 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_3 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_4 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_5 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_6 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_7 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_8 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_9 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_10 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_11 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_12 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_13 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_14 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_15 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_16 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_17 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_18 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_19 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_20 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_21 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_22 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_23 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_24 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_25 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_26 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_27 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_28 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_29 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_30 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_31 repcs srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlr2_spare vdd srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; a replica slot left idle, so the array keeps its pattern

* servo sense units at 0.6 and 1.4 times the load unit current
* four instances each, because the kit draws one length error per instance
* whatever its width, and that error sets the ratio that the servo holds
xua1 sensea srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xua2 sensea srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xua3 sensea srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xua4 sensea srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xub1 senseb srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xub2 senseb srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xub3 senseb srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xub4 senseb srvb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xid ild ild vss vss sg13_lv_nmos w=12u l=2u ng=3 ; three units; ild is a fixed share of icg, I1/21.7 at tt
xia sinka ild vss vss sg13_lv_nmos w=48u l=2u ng=12 ; four times ild
xib sinkb ild vss vss sg13_lv_nmos w=112u l=2u ng=28 ; four times 7/3 ild

* both cascodes take their gate from sensea, so the two sinks sit at one
* drain voltage and their ratio holds whatever the difference of the drops
xca sensea sensea sinka vss sg13_lv_nmos w=24u l=0.5u ng=12
xcb senseb sensea sinkb vss sg13_lv_nmos w=56u l=0.5u ng=28

* drop divider, tap at 5/18.3 of the drop of xub
* the drops are held at 3.66 to 1. with the sense units at 0.55 to 0.6 and
* 1.28 to 1.38 of the load unit current, R1 sits at Rinc/Rdc of 1.56 to 1.79
* over the corners. the wide spread of the two currents keeps the mismatch
* of the two units a small part of the difference of their drops
xr1 vdd d1 vss rhigh w=0.5u l=5u b=0
xr2 d1 d2 vss rhigh w=0.5u l=5u b=0
xr3 d2 d3 vss rhigh w=0.5u l=5u b=0
xr4 d3 d4 vss rhigh w=0.5u l=5u b=0
xr5 d4 tap vss rhigh w=0.5u l=5u b=0
xr6 tap d6 vss rhigh w=0.5u l=5u b=0
xr7 d6 d7 vss rhigh w=0.5u l=5u b=0
xr8 d7 d8 vss rhigh w=0.5u l=5u b=0
xr9 d8 d9 vss rhigh w=0.5u l=5u b=0
xr10 d9 d10 vss rhigh w=0.5u l=5u b=0
xr11 d10 d11 vss rhigh w=0.5u l=5u b=0
xr12 d11 d12 vss rhigh w=0.5u l=5u b=0
xr13 d12 d13 vss rhigh w=0.5u l=5u b=0
xr14 d13 d14 vss rhigh w=0.5u l=5u b=0
xr15 d14 d15 vss rhigh w=0.5u l=5u b=0
xr16 d15 d16 vss rhigh w=0.5u l=5u b=0
xr17 d16 d17 vss rhigh w=0.5u l=5u b=0
xr18 d17 senseb vss rhigh w=0.5u l=6.6u b=0 ; longer, so the tap makes up for the divider current drawn through senseb
xct vdd tap cap_cmim w=9.5u l=9.5u ; with xcs, keeps the divider ratio up to the loop's crossover
xcs tap senseb cap_cmim w=6u l=6u

* error amplifier, first stage
xtd iserv iserv vss vss sg13_lv_nmos w=32u l=0.5u ng=8
xtail tail iserv vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ; wide, so its vdsat stays under the tail level at ss_hot and 0.99 V
xin1 mirror sensea tail vss sg13_lv_nmos w=2u l=2.5u ; long and narrow, so the pair drains clear the tail under the mirror
xin2 first tap tail vss sg13_lv_nmos w=2u l=2.5u
xmp1 mirror mirror vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; low overdrive leaves the pair its drain headroom
xmp2 first mirror vdd vdd sg13_lv_pmos w=32u l=2u ng=8

* second stage, reaching vss
xdrive srva first vdd vdd sg13_lv_pmos w=64u l=2u ng=16
xsink srva iserv vss vss sg13_lv_nmos w=32u l=0.5u ng=8
xrz first zero vss rhigh w=0.5u l=6u b=0 ; its zero offsets the pole of the 2.4 pF gate line
xcc zero srva cap_cmim w=26u l=26u ; 1 pF miller

* start-up
* with the gate line high the sense units starve and the tap wins the pair.
* xclamp turns the second stage off once sensea falls, and xstarve pulls the
* line down once either sense node falls; below the supply where the bias
* runs, the weak pulls hold the line at vss.
* both units starve on a slow ramp at ss_cold, and senseb then stays high
* because its cascode takes its gate from sensea, so xsensea watches sensea too
xclamp first sensea vdd vdd sg13_lv_pmos w=8u l=0.25u ng=2 ; must outrun the tail with sensea part way down on a slow supply ramp
xsense starve senseb either vss sg13_lv_nmos w=0.5u l=1u
xsensea either sensea vss vss sg13_lv_nmos w=0.5u l=1u
xstarve srva starve vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; must overpower xdrive fully on, down to 0.7 V at ss_cold
xps starve vss vdd vdd sg13_lv_pmos w=0.15u l=20u ; about 0.1 uA, so starve rises only with a sense node under about 0.25 V
xpf first vss vdd vdd sg13_lv_pmos w=0.15u l=20u
xpm mirror vss vdd vdd sg13_lv_pmos w=0.15u l=20u ; balances xpf
xpd srva vdd vss vss sg13_lv_nmos w=0.15u l=20u

* gate line
xcg srvb vdd cap_cmim w=28.3u l=28.3u ; 2.4 pF in two units, the gate line follows vdd
xcg_2 srvb vdd cap_cmim w=28.3u l=28.3u
.ends
