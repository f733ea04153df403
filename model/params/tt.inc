* maglessbalun model card for corner tt, fitted by scripts/model_bench.py to block runs of the extracted core
.model maglessbalun_tt maglessbalun idd=0.0104896 vin=0.220829 rin=47.9086 cin=3.26943e-13 rser=161.703 cser=1.58334e-13 gp=0.0180411 taup=0 tzp=-2.55197e-13 rp=236.711 cp=1.64056e-13 dropp=0.217101 gn=-0.0311439 taun=6.72167e-12 tzn=-2.71089e-12 rn=118.396 cn=2.25355e-13 dropn=0.242876 nflat=5.06242e-19 nrise=4.16126e-22 nfall=2.88981e-20 k3p=-0.0244534 k3n=-0.0906065
