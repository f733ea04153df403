* maglessbalun model card for corner ff_cold, fitted by scripts/model_bench.py to block runs of the extracted core
.model maglessbalun_ff_cold maglessbalun idd=0.0111669 vin=0.214743 rin=41.1184 cin=2.62966e-13 rser=1e+06 cser=1e-16 gp=0.0197295 taup=1.34838e-11 tzp=1.01117e-11 rp=177.386 cp=1.61431e-13 dropp=0.183367 gn=-0.034556 taun=5.70031e-12 tzn=-2.04886e-12 rn=83.9207 cn=2.22636e-13 dropn=0.195584 nflat=4.15664e-19 nrise=1.02066e-21 nfall=5.78329e-21 k3p=-0.0416952 k3n=-0.181493
