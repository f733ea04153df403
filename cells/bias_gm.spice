* bias_gm
.subckt bias_gm vdd vss icg ild iota iserv vb2
.param ncg=5 nld=5 nota=1

* beta multiplier core
xmp1 nc pb vdd vdd sg13_lv_pmos w=240u l=0.5u ng=48 ; mirror unit, same as the outputs
xmp2 pb pb vdd vdd sg13_lv_pmos w=240u l=0.5u ng=48 ; mirror unit, same as the outputs
xmn1c nc nc nb vss sg13_lv_nmos w=10u l=0.5u ng=2 ; sets xmn2 drain near xmn1 drain, cancelling drain-induced threshold shift
xmn1 nb nb vss vss sg13_lv_nmos w=20u l=2u ng=4 ; gm/id about 15 at tt, the density of the cg device
xmn2c pb nc nd vss sg13_lv_nmos w=40u l=0.5u ng=8 ; k times xmn1c
xmn2 nd nb ns vss sg13_lv_nmos w=80u l=2u ng=16 ; k = 4 times xmn1
xr1 ns vss vss rppd w=1u l=12.6u ; gm of xmn1 = 1/r, 20 uA per branch at tt

* start-up
xms1 st vss vdd vdd sg13_lv_pmos w=0.3u l=20u ; weak pull-up, under 1 uA at every corner
xms2 st nb vss vss sg13_lv_nmos w=4u l=1u ; overpowers xms1 once nb is live
xms3 pb st nc vss sg13_lv_nmos w=2u l=0.5u ; injector, off with st low and source on nc
xrb nb vss vss rhigh w=0.5u l=100u ; 300 kohm, sinks the off-state leakage so the core needs xms3 below 125 C

* pmos gate line decoupled to vdd
xc1 vdd pb cap_cmim w=26u l=26u ; 1 pF, pb follows vdd on a fast ramp

* outputs
xmcg icg pb vdd vdd sg13_lv_pmos w={ncg*240u} l=0.5u ng={ncg*48} ; weak inversion for vsd 0.15 V at ss_hot
xmota iota pb vdd vdd sg13_lv_pmos w={nota*240u} l=0.5u ng={nota*48} ; mirror unit
xmld ild pb vdd vdd sg13_lv_pmos w={nld*120u} l=0.5u ng={nld*24} ; half units
xmsv iserv pb vdd vdd sg13_lv_pmos w=240u l=0.5u ng=48
xmv2 vb2 pb vdd vdd sg13_lv_pmos w=240u l=0.5u ng=48
xv2a vb2 vb2 v2m vss sg13_lv_nmos w=4u l=0.13u
xv2b v2m v2m vss vss sg13_lv_nmos w=2u l=0.5u

* estimated wire loads
xw1 pb vss cparasitic c=5f
xw2 nb vss cparasitic c=5f
xw3 nc vss cparasitic c=5f
xw5 st vss cparasitic c=2f
xw6 icg vss cparasitic c=20f
xw7 ild vss cparasitic c=20f
xw8 iota vss cparasitic c=20f
.ends
