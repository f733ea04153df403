* maglessbalun model card for corner tt, fitted by scripts/model_bench.py to block runs of the extracted core
