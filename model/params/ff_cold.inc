* maglessbalun model card for corner ff_cold, fitted by scripts/model_bench.py to block runs of the extracted core
.model maglessbalun_ff_cold maglessbalun idd=0.00912919 vin=0.171449 rin=45.397 cin=3.24311e-13 rser=153.865 cser=1.09396e-13 gp=0.0173077 taup=0 tzp=-7.39449e-13 rp=205.105 cp=1.58561e-13 dropp=0.162896 gn=-0.0299952 taun=7.13868e-12 tzn=-2.96443e-12 rn=98.0219 cn=2.16113e-13 dropn=0.184028 nflat=4.4143e-19 nrise=5.71545e-22 nfall=1.54592e-20 k3p=-0.0495813 k3n=-0.180474
