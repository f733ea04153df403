* maglessbalun model card for corner ss_hot, fitted by scripts/model_bench.py to block runs of the extracted core
.model maglessbalun_ss_hot maglessbalun idd=0.00983089 vin=0.235137 rin=56.2086 cin=2.30497e-13 rser=245.125 cser=1.11111e-13 gp=0.0154369 taup=9.66548e-12 tzp=7.81432e-12 rp=254.767 cp=1.62748e-13 dropp=0.2491 gn=-0.0264306 taun=7.27539e-12 tzn=-1.93268e-12 rn=133.423 cn=2.36327e-13 dropn=0.26243 nflat=8.45121e-19 nrise=2.3446e-21 nfall=3.81116e-20 k3p=-0.0142063 k3n=-0.0655101
