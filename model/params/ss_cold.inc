* maglessbalun model card for corner ss_cold, fitted by scripts/model_bench.py to block runs of the extracted core
.model maglessbalun_ss_cold maglessbalun idd=0.00689606 vin=0.159499 rin=54.7001 cin=3.33124e-13 rser=202.954 cser=1.5036e-13 gp=0.0151945 taup=0 tzp=-6.9305e-13 rp=314.024 cp=1.66033e-13 dropp=0.18188 gn=-0.0257687 taun=8.53837e-12 tzn=-3.21154e-12 rn=154.602 cn=2.25169e-13 dropn=0.200554 nflat=4.42911e-19 nrise=1.09473e-21 nfall=2.36161e-20 k3p=-0.0309198 k3n=-0.105503
