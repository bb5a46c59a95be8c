import os
import sys

sys.path.insert(0, os.getcwd())
from varsel.isolation import isolation_db

print(f"isolation_db = {isolation_db(os.path.join(os.environ['SIGNOFF_DIR'], 'iso.txt')):.4f}")
