cd . && python3 benches/model_bench.py
