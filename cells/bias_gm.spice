* bias_gm
.subckt bias_gm vdd vss icg ild iota iserv vb2 rega regb
.param icg=108u ild=58u iota=20u iserv=20u iv2=20u jv2=25 iunit=20u
.param fcg={floor(icg/iunit*48 + 0.5)} fld={floor(ild/iunit*48 + 0.5)}
.param fota={floor(iota/iunit*48 + 0.5)} fserv={floor(iserv/iunit*48 + 0.5)}
.param fv2={floor(iv2/iunit*48 + 0.5)}

* beta multiplier core
xmp1 x1 pb vdd vdd sg13_lv_pmos w=240u l=0.5u ng=48 ; mirror unit, 20 uA in weak inversion for the least headroom
xmp1c nc pc x1 vdd sg13_lv_pmos w=240u l=1u ng=48
xmp2 x2 pb vdd vdd sg13_lv_pmos w=240u l=0.5u ng=48
xmp2c pb pc x2 vdd sg13_lv_pmos w=240u l=1u ng=48
xrc pb pc vss rppd w=1u l=16u ; sets the cascode gate below pb, so every mirror unit sees a vsd of about 2 kT/q
xrn nc nb vss rppd w=0.5u l=14u ; sets the nmos cascode gate above nb, so xmn1 and xmn2 sit at about 0.15 V vds
xmn1c nb nc y1 vss sg13_lv_nmos w=10u l=1u ng=2 ; density of xmn1, so y1 sits near the drop across xrn
xmn1 y1 nb vss vss sg13_lv_nmos w=20u l=2u ng=4
xmn2c pc nc nd vss sg13_lv_nmos w=40u l=1u ng=8 ; k times xmn1c
xmn2 nd nb ns vss sg13_lv_nmos w=80u l=2u ng=16 ; k = 4 times xmn1
* gm of xmn1 = 1/r, 20 uA per branch at tt. three quarters of r is rsil, whose
* +3100 ppm/K lets the current rise less at 125 C than constant gm asks, so the
* load servo keeps its range at the hot corners
xr1 ns nr vss rppd w=1u l=3.225u
xr1s nr vss vss rsil w=1u l=364.3u

* start-up
xms1 st vss vdd vdd sg13_lv_pmos w=0.3u l=20u ; weak pull-up, under 1 uA at every corner
xms2 st nb vss vss sg13_lv_nmos w=4u l=1u ; overpowers xms1 once nb is live
xms3 pb st vss vss sg13_lv_nmos w=2u l=0.5u ; injector, off with st low
xrb nb vss vss rhigh w=0.5u l=100u ; 300 kohm, sinks the off-state leakage so the core needs xms3 below 125 C

* gate lines decoupled to vdd
xc1 vdd pb cap_cmim w=26u l=26u ; 1 pF, pb follows vdd on a fast ramp
xc2 vdd pc cap_cmim w=26u l=26u

* outputs
xmcg cg1 pb vdd vdd sg13_lv_pmos w={fcg*5u} l=0.5u ng={fcg}
xmcgc icg regb cg1 vdd sg13_lv_pmos w={fcg*5u} l=1u ng={fcg}
xmld ld1 pb vdd vdd sg13_lv_pmos w={fld*5u} l=0.5u ng={fld}
xmldc ild regb ld1 vdd sg13_lv_pmos w={fld*5u} l=1u ng={fld} ; on the regulated gate, so that ild is a fixed share of icg at every corner
xmota ota1 pb vdd vdd sg13_lv_pmos w={fota*5u} l=0.5u ng={fota}
xmotac iota pc ota1 vdd sg13_lv_pmos w={fota*5u} l=1u ng={fota}
xmsv sv1 pb vdd vdd sg13_lv_pmos w={fserv*5u} l=0.5u ng={fserv}
xmsvc iserv pc sv1 vdd sg13_lv_pmos w={fserv*5u} l=1u ng={fserv}

* icg cascode regulator
* icg sees only vdd less vb1, 0.13 V at ss_hot and 0.9 vdd, too little for a cascode in
* saturation, so an amplifier drives the cascode gate to hold xmcg at the vsd of xmp1.
* the pair is thick oxide so that its tail sits below the cascode gate at every corner.
* the loop leaves at rega and returns at regb, so a bench can break it there.
xmra ra x1 rt vss sg13_hv_nmos w=40u l=2u ng=4
xmrb rega cg1 rt vss sg13_hv_nmos w=40u l=2u ng=4
xmrl ra ra vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xmrm rega ra vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xmrt rt nb vss vss sg13_lv_nmos w=5u l=2u ng=1 ; a quarter of xmn1
xrgt regb pc vss rhigh w=0.5u l=366u b=0 ; 1 Mohm, holds the cascode gate at pc while the regulator tail is dead, so the operating point converges

* cs cascode gate
xmv2 v2d pb vdd vdd sg13_lv_pmos w={fv2*5u} l=0.5u ng={fv2} ; no cascode, since v2d comes within 0.1 V of vdd at ss_hot
xv2a v2d v2d v2m vss sg13_lv_nmos w={iv2/jv2} l=0.13u ; jv2 in A/m, about 1.6 times the density of M2c at tt, so its vgs follows M2c's with room for the vds of M2
xv2r v2m vss vss rppd w=0.5u l=20u ; sets the vds of M2
xrv2 v2d vb2 vss rhigh w=0.5u l=20u
xcv2 vb2 vss cap_cmim w=26u l=26u

* estimated wire loads
xw1 pb vss cparasitic c=5f
xw2 nb vss cparasitic c=5f
xw3 nc vss cparasitic c=5f
xw9 y1 vss cparasitic c=2f
xw10 regb vss cparasitic c=5f
xw11 cg1 vss cparasitic c=5f
xw4 pc vss cparasitic c=5f
xw5 st vss cparasitic c=2f
xw6 icg vss cparasitic c=20f
xw7 ild vss cparasitic c=20f
xw8 iota vss cparasitic c=20f
.ends
