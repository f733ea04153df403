* maglessbalun model card for corner ss_hot, fitted by scripts/model_bench.py to block runs of the extracted core
.model maglessbalun_ss_hot maglessbalun idd=0.0130451 vin=0.30654 rin=51.7128 cin=3.26239e-13 rser=122.052 cser=2.64992e-13 gp=0.0178567 taup=7.3879e-11 tzp=8.18694e-11 rp=251.941 cp=1.71127e-13 dropp=0.296258 gn=-0.0314841 taun=6.49181e-12 tzn=-2.59592e-12 rn=136.13 cn=2.40004e-13 dropn=0.330754 nflat=6.31828e-19 nrise=5.57161e-23 nfall=6.12755e-20 k3p=-0.00955449 k3n=-0.038607
