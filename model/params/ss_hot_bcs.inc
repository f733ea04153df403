* maglessbalun model card for corner ss_hot_bcs, fitted by scripts/model_bench.py to block runs of the extracted core
.model maglessbalun_ss_hot_bcs maglessbalun idd=0.0134245 vin=0.266669 rin=47.5998 cin=2.30169e-13 rser=223.331 cser=1.33897e-13 gp=0.0187262 taup=6.18007e-12 tzp=4.6233e-12 rp=230.196 cp=1.67748e-13 dropp=0.304866 gn=-0.0317206 taun=6.02765e-12 tzn=-1.7287e-12 rn=122.366 cn=2.40845e-13 dropn=0.320092 nflat=7.115e-19 nrise=1.18535e-21 nfall=3.99053e-20 k3p=-0.00839856 k3n=-0.0417873
