* maglessbalun model card for corner ss_cold, fitted by scripts/model_bench.py to block runs of the extracted core
.model maglessbalun_ss_cold maglessbalun idd=0.00789921 vin=0.186387 rin=51.2764 cin=2.18213e-13 rser=168.49 cser=7.18544e-14 gp=0.0163356 taup=1.28012e-11 tzp=1.00012e-11 rp=267.901 cp=1.62415e-13 dropp=0.196543 gn=-0.0282695 taun=7.17652e-12 tzn=-2.11014e-12 rn=133.481 cn=2.28941e-13 dropn=0.205146 nflat=4.48313e-19 nrise=1.46529e-21 nfall=1.19821e-20 k3p=-0.0247625 k3n=-0.107418
