import os
import sys

sys.path.insert(0, os.getcwd())
from varsel import measure, step_budget

folder = os.environ["SIGNOFF_DIR"]
high = measure.read_wrdata(os.path.join(folder, "budget_hg.txt"))
low = measure.read_wrdata(os.path.join(folder, "budget_lg.txt"))
for name, value in step_budget.figures(high, low).items():
    print(f"{name} = {value:.4f}")
