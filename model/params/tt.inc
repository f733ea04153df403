* maglessbalun model card for corner tt, fitted by scripts/model_bench.py to block runs of the extracted core
.model maglessbalun_tt maglessbalun idd=0.0101979 vin=0.219003 rin=48.0708 cin=2.16022e-13 rser=156.242 cser=7.27243e-14 gp=0.017373 taup=1.16359e-11 tzp=9.12851e-12 rp=222.549 cp=1.61959e-13 dropp=0.215415 gn=-0.0306529 taun=6.3556e-12 tzn=-2.00979e-12 rn=110.661 cn=2.28318e-13 dropn=0.228253 nflat=5.70888e-19 nrise=1.38943e-21 nfall=1.58372e-20 k3p=-0.0235939 k3n=-0.102397
